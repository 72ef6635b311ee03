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
C {iopin.sym} -300 -320 0 0 {name=p_RST lab=RST}
C {iopin.sym} -300 -300 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -300 -280 0 0 {name=p_OUTB lab=OUTB}
C {bbics_fe.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=PW}
C {lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=NW}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=OUTB}
C {bbics_latch.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 320 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -40 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -20 0 0 {name=l9 sig_type=std_logic lab=PW}
C {lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=NW}
C {lab_pin.sym} 320 20 0 0 {name=l11 sig_type=std_logic lab=RST}
C {lab_pin.sym} 320 40 0 0 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 60 0 0 {name=l13 sig_type=std_logic lab=OUTB}
