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
C {iopin.sym} -300 -320 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -300 -300 0 0 {name=p_OUTB lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=0.510u w=0.400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=PW}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.500u w=3.920u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PW}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=PW}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.530u w=0.810u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=NW}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP0 l=0.500u w=8.960u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=NW}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=NW}
