set target_ua 63.0
set loads_pf {pw 1 nw 0.2}
set sizes {
    mn2 {w 0.340 l 0.510 nf 1}
    mp2 {w 1.140 l 0.500 nf 1}
    mn1 {w 0.760 l 0.500 nf 1}
    mp0 {w 8.960 l 0.500 nf 2}
    mna {w 0.150 l 1.000 nf 1}
    mpa {w 0.600 l 0.500 nf 1}
    mnb {w 0.150 l 0.500 nf 1}
    mpb {w 0.150 l 1.000 nf 1}
    mnd {w 0.150 l 1.000 nf 1}
    mpd {w 0.600 l 0.500 nf 1}
    mn0 {w 0.500 l 0.130 nf 1}
    mp1 {w 1.000 l 0.130 nf 1}
    mnr {w 0.300 l 0.130 nf 1}
    mpr {w 0.600 l 0.130 nf 1}
}
