v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p_RD lab=RD}
C {iopin.sym} -300 -340 0 0 {name=p_PRE lab=PRE}
C {iopin.sym} -300 -320 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -300 -300 0 0 {name=p_OUTB lab=OUTB}
C {iopin.sym} -300 -280 0 0 {name=p_BIT lab=BIT}
C {iopin.sym} -300 -260 0 0 {name=p_BITN lab=BITN}
C {iopin.sym} -300 -240 0 0 {name=p_REF lab=REF}
C {iopin.sym} -300 -220 0 0 {name=p_REFN lab=REFN}
C {iopin.sym} -300 -200 0 0 {name=p_FLAG lab=FLAG}
C {iopin.sym} -300 -180 0 0 {name=p_FLAGB lab=FLAGB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC1 l=0.500u w=2.000u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPC2 l=0.500u w=2.000u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPA l=0.500u w=1.000u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB l=0.500u w=1.000u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNA l=0.500u w=2.000u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNB l=0.500u w=2.000u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=ROFF w=2.000e-6 l=0.925e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l25 sig_type=std_logic lab=BITN}
C {lab_pin.sym} 0 280 0 0 {name=l26 sig_type=std_logic lab=BITD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNRD1 l=0.500u w=1.410u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l27 sig_type=std_logic lab=BITD}
C {lab_pin.sym} 180 250 0 0 {name=l28 sig_type=std_logic lab=RD}
C {lab_pin.sym} 220 280 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNRD2 l=0.500u w=1.820u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l31 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 380 250 0 0 {name=l32 sig_type=std_logic lab=RD}
C {lab_pin.sym} 420 280 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPF l=0.130u w=0.450u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 250 0 0 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 280 0 0 {name=l37 sig_type=std_logic lab=FLAG}
C {lab_pin.sym} 620 250 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNF l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l39 sig_type=std_logic lab=FLAG}
C {lab_pin.sym} 780 250 0 0 {name=l40 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 280 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPFB l=0.130u w=0.450u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l44 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1020 280 0 0 {name=l45 sig_type=std_logic lab=FLAGB}
C {lab_pin.sym} 1020 250 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNFB l=0.130u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l47 sig_type=std_logic lab=FLAGB}
C {lab_pin.sym} -20 500 0 0 {name=l48 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 530 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l50 sig_type=std_logic lab=VSS}
