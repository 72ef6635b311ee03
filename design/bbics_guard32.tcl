# placeholder copied from design/bbics.tcl until bin/terbik size --region guard32 writes the sizes of bbics_guard32
# refined in 2 rounds to 64.2 uA on PW and 62.6 uA on NW at tt (schematic, 60 ns)
set target_ua 63.0
set loads_pf {pw 1 nw 0.2}
set sizes {
    mn2 {w 0.380 l 0.580 nf 1}
    mp2 {w 1.180 l 0.500 nf 1}
    mn1 {w 0.760 l 0.500 nf 1}
    mp0 {w 8.960 l 0.500 nf 2}
    mna {w 0.150 l 1.000 nf 1}
    mpa {w 3.000 l 0.250 nf 1}
    mnb {w 2.000 l 0.500 nf 1}
    mpb {w 0.150 l 1.000 nf 1}
    mnd {w 0.150 l 1.000 nf 1}
    mpd {w 0.600 l 0.500 nf 1}
    mn0 {w 4.000 l 0.130 nf 1}
    mp1 {w 4.000 l 0.130 nf 1}
    mnr {w 0.300 l 0.130 nf 1}
    mpr {w 0.600 l 0.130 nf 1}
}
