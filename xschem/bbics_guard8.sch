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
C {iopin.sym} -300 -260 0 0 {name=p_CLK lab=CLK}
C {iopin.sym} -300 -240 0 0 {name=p_D0 lab=D0}
C {iopin.sym} -300 -220 0 0 {name=p_D1 lab=D1}
C {iopin.sym} -300 -200 0 0 {name=p_D2 lab=D2}
C {iopin.sym} -300 -180 0 0 {name=p_D3 lab=D3}
C {iopin.sym} -300 -160 0 0 {name=p_D4 lab=D4}
C {iopin.sym} -300 -140 0 0 {name=p_D5 lab=D5}
C {iopin.sym} -300 -120 0 0 {name=p_D6 lab=D6}
C {iopin.sym} -300 -100 0 0 {name=p_D7 lab=D7}
C {iopin.sym} -300 -80 0 0 {name=p_Q0 lab=Q0}
C {iopin.sym} -300 -60 0 0 {name=p_Q1 lab=Q1}
C {iopin.sym} -300 -40 0 0 {name=p_Q2 lab=Q2}
C {iopin.sym} -300 -20 0 0 {name=p_Q3 lab=Q3}
C {iopin.sym} -300 0 0 0 {name=p_Q4 lab=Q4}
C {iopin.sym} -300 20 0 0 {name=p_Q5 lab=Q5}
C {iopin.sym} -300 40 0 0 {name=p_Q6 lab=Q6}
C {iopin.sym} -300 60 0 0 {name=p_Q7 lab=Q7}
C {bbics_fe_guard8.sym} 0 0 0 0 {name=x1}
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
C {guard8.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 720 -60 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -40 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -20 0 0 {name=l16 sig_type=std_logic lab=PW}
C {lab_pin.sym} 720 0 0 0 {name=l17 sig_type=std_logic lab=NW}
C {lab_pin.sym} 720 20 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 40 0 0 {name=l19 sig_type=std_logic lab=D0}
C {lab_pin.sym} 720 60 0 0 {name=l20 sig_type=std_logic lab=D1}
C {lab_pin.sym} 720 80 0 0 {name=l21 sig_type=std_logic lab=D2}
C {lab_pin.sym} 720 100 0 0 {name=l22 sig_type=std_logic lab=D3}
C {lab_pin.sym} 720 120 0 0 {name=l23 sig_type=std_logic lab=D4}
C {lab_pin.sym} 720 140 0 0 {name=l24 sig_type=std_logic lab=D5}
C {lab_pin.sym} 720 160 0 0 {name=l25 sig_type=std_logic lab=D6}
C {lab_pin.sym} 720 180 0 0 {name=l26 sig_type=std_logic lab=D7}
C {lab_pin.sym} 720 200 0 0 {name=l27 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 720 220 0 0 {name=l28 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 720 240 0 0 {name=l29 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 720 260 0 0 {name=l30 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 720 280 0 0 {name=l31 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 720 300 0 0 {name=l32 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 720 320 0 0 {name=l33 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 720 340 0 0 {name=l34 sig_type=std_logic lab=Q7}
