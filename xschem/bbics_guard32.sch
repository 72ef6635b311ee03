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
C {iopin.sym} -300 -80 0 0 {name=p_D8 lab=D8}
C {iopin.sym} -300 -60 0 0 {name=p_D9 lab=D9}
C {iopin.sym} -300 -40 0 0 {name=p_D10 lab=D10}
C {iopin.sym} -300 -20 0 0 {name=p_D11 lab=D11}
C {iopin.sym} -300 0 0 0 {name=p_D12 lab=D12}
C {iopin.sym} -300 20 0 0 {name=p_D13 lab=D13}
C {iopin.sym} -300 40 0 0 {name=p_D14 lab=D14}
C {iopin.sym} -300 60 0 0 {name=p_D15 lab=D15}
C {iopin.sym} -300 80 0 0 {name=p_D16 lab=D16}
C {iopin.sym} -300 100 0 0 {name=p_D17 lab=D17}
C {iopin.sym} -300 120 0 0 {name=p_D18 lab=D18}
C {iopin.sym} -300 140 0 0 {name=p_D19 lab=D19}
C {iopin.sym} -300 160 0 0 {name=p_D20 lab=D20}
C {iopin.sym} -300 180 0 0 {name=p_D21 lab=D21}
C {iopin.sym} -300 200 0 0 {name=p_D22 lab=D22}
C {iopin.sym} -300 220 0 0 {name=p_D23 lab=D23}
C {iopin.sym} -300 240 0 0 {name=p_D24 lab=D24}
C {iopin.sym} -300 260 0 0 {name=p_D25 lab=D25}
C {iopin.sym} -300 280 0 0 {name=p_D26 lab=D26}
C {iopin.sym} -300 300 0 0 {name=p_D27 lab=D27}
C {iopin.sym} -300 320 0 0 {name=p_D28 lab=D28}
C {iopin.sym} -300 340 0 0 {name=p_D29 lab=D29}
C {iopin.sym} -300 360 0 0 {name=p_D30 lab=D30}
C {iopin.sym} -300 380 0 0 {name=p_D31 lab=D31}
C {iopin.sym} -300 400 0 0 {name=p_Q0 lab=Q0}
C {iopin.sym} -300 420 0 0 {name=p_Q1 lab=Q1}
C {iopin.sym} -300 440 0 0 {name=p_Q2 lab=Q2}
C {iopin.sym} -300 460 0 0 {name=p_Q3 lab=Q3}
C {iopin.sym} -300 480 0 0 {name=p_Q4 lab=Q4}
C {iopin.sym} -300 500 0 0 {name=p_Q5 lab=Q5}
C {iopin.sym} -300 520 0 0 {name=p_Q6 lab=Q6}
C {iopin.sym} -300 540 0 0 {name=p_Q7 lab=Q7}
C {iopin.sym} -300 560 0 0 {name=p_Q8 lab=Q8}
C {iopin.sym} -300 580 0 0 {name=p_Q9 lab=Q9}
C {iopin.sym} -300 600 0 0 {name=p_Q10 lab=Q10}
C {iopin.sym} -300 620 0 0 {name=p_Q11 lab=Q11}
C {iopin.sym} -300 640 0 0 {name=p_Q12 lab=Q12}
C {iopin.sym} -300 660 0 0 {name=p_Q13 lab=Q13}
C {iopin.sym} -300 680 0 0 {name=p_Q14 lab=Q14}
C {iopin.sym} -300 700 0 0 {name=p_Q15 lab=Q15}
C {iopin.sym} -300 720 0 0 {name=p_Q16 lab=Q16}
C {iopin.sym} -300 740 0 0 {name=p_Q17 lab=Q17}
C {iopin.sym} -300 760 0 0 {name=p_Q18 lab=Q18}
C {iopin.sym} -300 780 0 0 {name=p_Q19 lab=Q19}
C {iopin.sym} -300 800 0 0 {name=p_Q20 lab=Q20}
C {iopin.sym} -300 820 0 0 {name=p_Q21 lab=Q21}
C {iopin.sym} -300 840 0 0 {name=p_Q22 lab=Q22}
C {iopin.sym} -300 860 0 0 {name=p_Q23 lab=Q23}
C {iopin.sym} -300 880 0 0 {name=p_Q24 lab=Q24}
C {iopin.sym} -300 900 0 0 {name=p_Q25 lab=Q25}
C {iopin.sym} -300 920 0 0 {name=p_Q26 lab=Q26}
C {iopin.sym} -300 940 0 0 {name=p_Q27 lab=Q27}
C {iopin.sym} -300 960 0 0 {name=p_Q28 lab=Q28}
C {iopin.sym} -300 980 0 0 {name=p_Q29 lab=Q29}
C {iopin.sym} -300 1000 0 0 {name=p_Q30 lab=Q30}
C {iopin.sym} -300 1020 0 0 {name=p_Q31 lab=Q31}
C {bbics_fe_guard32.sym} 0 0 0 0 {name=x1}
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
C {guard32.sym} 800 0 0 0 {name=x3}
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
C {lab_pin.sym} 720 200 0 0 {name=l27 sig_type=std_logic lab=D8}
C {lab_pin.sym} 720 220 0 0 {name=l28 sig_type=std_logic lab=D9}
C {lab_pin.sym} 720 240 0 0 {name=l29 sig_type=std_logic lab=D10}
C {lab_pin.sym} 720 260 0 0 {name=l30 sig_type=std_logic lab=D11}
C {lab_pin.sym} 720 280 0 0 {name=l31 sig_type=std_logic lab=D12}
C {lab_pin.sym} 720 300 0 0 {name=l32 sig_type=std_logic lab=D13}
C {lab_pin.sym} 720 320 0 0 {name=l33 sig_type=std_logic lab=D14}
C {lab_pin.sym} 720 340 0 0 {name=l34 sig_type=std_logic lab=D15}
C {lab_pin.sym} 720 360 0 0 {name=l35 sig_type=std_logic lab=D16}
C {lab_pin.sym} 720 380 0 0 {name=l36 sig_type=std_logic lab=D17}
C {lab_pin.sym} 720 400 0 0 {name=l37 sig_type=std_logic lab=D18}
C {lab_pin.sym} 720 420 0 0 {name=l38 sig_type=std_logic lab=D19}
C {lab_pin.sym} 720 440 0 0 {name=l39 sig_type=std_logic lab=D20}
C {lab_pin.sym} 720 460 0 0 {name=l40 sig_type=std_logic lab=D21}
C {lab_pin.sym} 720 480 0 0 {name=l41 sig_type=std_logic lab=D22}
C {lab_pin.sym} 720 500 0 0 {name=l42 sig_type=std_logic lab=D23}
C {lab_pin.sym} 720 520 0 0 {name=l43 sig_type=std_logic lab=D24}
C {lab_pin.sym} 720 540 0 0 {name=l44 sig_type=std_logic lab=D25}
C {lab_pin.sym} 720 560 0 0 {name=l45 sig_type=std_logic lab=D26}
C {lab_pin.sym} 720 580 0 0 {name=l46 sig_type=std_logic lab=D27}
C {lab_pin.sym} 720 600 0 0 {name=l47 sig_type=std_logic lab=D28}
C {lab_pin.sym} 720 620 0 0 {name=l48 sig_type=std_logic lab=D29}
C {lab_pin.sym} 720 640 0 0 {name=l49 sig_type=std_logic lab=D30}
C {lab_pin.sym} 720 660 0 0 {name=l50 sig_type=std_logic lab=D31}
C {lab_pin.sym} 720 680 0 0 {name=l51 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 720 700 0 0 {name=l52 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 720 720 0 0 {name=l53 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 720 740 0 0 {name=l54 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 720 760 0 0 {name=l55 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 720 780 0 0 {name=l56 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 720 800 0 0 {name=l57 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 720 820 0 0 {name=l58 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 720 840 0 0 {name=l59 sig_type=std_logic lab=Q8}
C {lab_pin.sym} 720 860 0 0 {name=l60 sig_type=std_logic lab=Q9}
C {lab_pin.sym} 720 880 0 0 {name=l61 sig_type=std_logic lab=Q10}
C {lab_pin.sym} 720 900 0 0 {name=l62 sig_type=std_logic lab=Q11}
C {lab_pin.sym} 720 920 0 0 {name=l63 sig_type=std_logic lab=Q12}
C {lab_pin.sym} 720 940 0 0 {name=l64 sig_type=std_logic lab=Q13}
C {lab_pin.sym} 720 960 0 0 {name=l65 sig_type=std_logic lab=Q14}
C {lab_pin.sym} 720 980 0 0 {name=l66 sig_type=std_logic lab=Q15}
C {lab_pin.sym} 720 1000 0 0 {name=l67 sig_type=std_logic lab=Q16}
C {lab_pin.sym} 720 1020 0 0 {name=l68 sig_type=std_logic lab=Q17}
C {lab_pin.sym} 720 1040 0 0 {name=l69 sig_type=std_logic lab=Q18}
C {lab_pin.sym} 720 1060 0 0 {name=l70 sig_type=std_logic lab=Q19}
C {lab_pin.sym} 720 1080 0 0 {name=l71 sig_type=std_logic lab=Q20}
C {lab_pin.sym} 720 1100 0 0 {name=l72 sig_type=std_logic lab=Q21}
C {lab_pin.sym} 720 1120 0 0 {name=l73 sig_type=std_logic lab=Q22}
C {lab_pin.sym} 720 1140 0 0 {name=l74 sig_type=std_logic lab=Q23}
C {lab_pin.sym} 720 1160 0 0 {name=l75 sig_type=std_logic lab=Q24}
C {lab_pin.sym} 720 1180 0 0 {name=l76 sig_type=std_logic lab=Q25}
C {lab_pin.sym} 720 1200 0 0 {name=l77 sig_type=std_logic lab=Q26}
C {lab_pin.sym} 720 1220 0 0 {name=l78 sig_type=std_logic lab=Q27}
C {lab_pin.sym} 720 1240 0 0 {name=l79 sig_type=std_logic lab=Q28}
C {lab_pin.sym} 720 1260 0 0 {name=l80 sig_type=std_logic lab=Q29}
C {lab_pin.sym} 720 1280 0 0 {name=l81 sig_type=std_logic lab=Q30}
C {lab_pin.sym} 720 1300 0 0 {name=l82 sig_type=std_logic lab=Q31}
