v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p_PW lab=PW}
C {iopin.sym} -300 -340 0 0 {name=p_NW lab=NW}
C {iopin.sym} -300 -320 0 0 {name=p_CLK lab=CLK}
C {iopin.sym} -300 -300 0 0 {name=p_D lab=D}
C {iopin.sym} -300 -280 0 0 {name=p_Q lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCB l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPCB l=0.130u w=0.450u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNCI l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPCI l=0.130u w=0.450u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNTM l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=M}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPTM l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=M}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNM l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=MB}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPM l=0.130u w=0.450u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 250 0 0 {name=l30 sig_type=std_logic lab=M}
C {lab_pin.sym} 220 280 0 0 {name=l31 sig_type=std_logic lab=MB}
C {lab_pin.sym} 220 250 0 0 {name=l32 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNFM1 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l33 sig_type=std_logic lab=M}
C {lab_pin.sym} 380 250 0 0 {name=l34 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 420 280 0 0 {name=l35 sig_type=std_logic lab=MFN}
C {lab_pin.sym} 420 250 0 0 {name=l36 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNFM2 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l37 sig_type=std_logic lab=MFN}
C {lab_pin.sym} 580 250 0 0 {name=l38 sig_type=std_logic lab=MB}
C {lab_pin.sym} 620 280 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 250 0 0 {name=l40 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPFM1 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l41 sig_type=std_logic lab=MFP}
C {lab_pin.sym} 780 250 0 0 {name=l42 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 820 280 0 0 {name=l43 sig_type=std_logic lab=M}
C {lab_pin.sym} 820 250 0 0 {name=l44 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPFM2 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l46 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1020 280 0 0 {name=l47 sig_type=std_logic lab=MFP}
C {lab_pin.sym} 1020 250 0 0 {name=l48 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNTS l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 20 530 0 0 {name=l51 sig_type=std_logic lab=MB}
C {lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPTS l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l53 sig_type=std_logic lab=MB}
C {lab_pin.sym} 180 500 0 0 {name=l54 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 530 0 0 {name=l55 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 500 0 0 {name=l56 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNS l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l57 sig_type=std_logic lab=SB}
C {lab_pin.sym} 380 500 0 0 {name=l58 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l60 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPS l=0.130u w=0.450u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l62 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 530 0 0 {name=l63 sig_type=std_logic lab=SB}
C {lab_pin.sym} 620 500 0 0 {name=l64 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNFS1 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l65 sig_type=std_logic lab=S}
C {lab_pin.sym} 780 500 0 0 {name=l66 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 820 530 0 0 {name=l67 sig_type=std_logic lab=SFN}
C {lab_pin.sym} 820 500 0 0 {name=l68 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MNFS2 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l69 sig_type=std_logic lab=SFN}
C {lab_pin.sym} 980 500 0 0 {name=l70 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1020 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l72 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPFS1 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l73 sig_type=std_logic lab=SFP}
C {lab_pin.sym} -20 750 0 0 {name=l74 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 20 780 0 0 {name=l75 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 750 0 0 {name=l76 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=MPFS2 l=0.130u w=0.150u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 750 0 0 {name=l78 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 780 0 0 {name=l79 sig_type=std_logic lab=SFP}
C {lab_pin.sym} 220 750 0 0 {name=l80 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNQ l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 750 0 0 {name=l82 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 780 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 750 0 0 {name=l84 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MPQ l=0.130u w=0.450u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 750 0 0 {name=l86 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 780 0 0 {name=l87 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 750 0 0 {name=l88 sig_type=std_logic lab=NW}
