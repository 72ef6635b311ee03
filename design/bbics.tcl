# Placeholder sizes until `terbik size` writes this file.
set target_ua 63.0
set sizes {
    mn2 {w 0.30 l 0.50 nf 1}
    mp2 {w 1.00 l 0.50 nf 1}
    mn1 {w 0.50 l 0.50 nf 1}
    mp0 {w 1.00 l 0.50 nf 1}
    mna {w 0.30 l 0.50 nf 1}
    mpa {w 0.30 l 0.50 nf 1}
    mnb {w 0.30 l 0.50 nf 1}
    mpb {w 0.30 l 0.50 nf 1}
    mnd {w 0.30 l 0.50 nf 1}
    mpd {w 0.30 l 0.50 nf 1}
    mn0 {w 0.50 l 0.13 nf 1}
    mp1 {w 0.50 l 0.13 nf 1}
    mnr {w 0.30 l 0.13 nf 1}
    mpr {w 0.60 l 0.13 nf 1}
}
