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
C {iopin.sym} -300 -300 0 0 {name=p_D0 lab=D0}
C {iopin.sym} -300 -280 0 0 {name=p_D1 lab=D1}
C {iopin.sym} -300 -260 0 0 {name=p_D2 lab=D2}
C {iopin.sym} -300 -240 0 0 {name=p_D3 lab=D3}
C {iopin.sym} -300 -220 0 0 {name=p_D4 lab=D4}
C {iopin.sym} -300 -200 0 0 {name=p_D5 lab=D5}
C {iopin.sym} -300 -180 0 0 {name=p_D6 lab=D6}
C {iopin.sym} -300 -160 0 0 {name=p_D7 lab=D7}
C {iopin.sym} -300 -140 0 0 {name=p_D8 lab=D8}
C {iopin.sym} -300 -120 0 0 {name=p_D9 lab=D9}
C {iopin.sym} -300 -100 0 0 {name=p_D10 lab=D10}
C {iopin.sym} -300 -80 0 0 {name=p_D11 lab=D11}
C {iopin.sym} -300 -60 0 0 {name=p_D12 lab=D12}
C {iopin.sym} -300 -40 0 0 {name=p_D13 lab=D13}
C {iopin.sym} -300 -20 0 0 {name=p_D14 lab=D14}
C {iopin.sym} -300 0 0 0 {name=p_D15 lab=D15}
C {iopin.sym} -300 20 0 0 {name=p_D16 lab=D16}
C {iopin.sym} -300 40 0 0 {name=p_D17 lab=D17}
C {iopin.sym} -300 60 0 0 {name=p_D18 lab=D18}
C {iopin.sym} -300 80 0 0 {name=p_D19 lab=D19}
C {iopin.sym} -300 100 0 0 {name=p_D20 lab=D20}
C {iopin.sym} -300 120 0 0 {name=p_D21 lab=D21}
C {iopin.sym} -300 140 0 0 {name=p_D22 lab=D22}
C {iopin.sym} -300 160 0 0 {name=p_D23 lab=D23}
C {iopin.sym} -300 180 0 0 {name=p_D24 lab=D24}
C {iopin.sym} -300 200 0 0 {name=p_D25 lab=D25}
C {iopin.sym} -300 220 0 0 {name=p_D26 lab=D26}
C {iopin.sym} -300 240 0 0 {name=p_D27 lab=D27}
C {iopin.sym} -300 260 0 0 {name=p_D28 lab=D28}
C {iopin.sym} -300 280 0 0 {name=p_D29 lab=D29}
C {iopin.sym} -300 300 0 0 {name=p_D30 lab=D30}
C {iopin.sym} -300 320 0 0 {name=p_D31 lab=D31}
C {iopin.sym} -300 340 0 0 {name=p_Q0 lab=Q0}
C {iopin.sym} -300 360 0 0 {name=p_Q1 lab=Q1}
C {iopin.sym} -300 380 0 0 {name=p_Q2 lab=Q2}
C {iopin.sym} -300 400 0 0 {name=p_Q3 lab=Q3}
C {iopin.sym} -300 420 0 0 {name=p_Q4 lab=Q4}
C {iopin.sym} -300 440 0 0 {name=p_Q5 lab=Q5}
C {iopin.sym} -300 460 0 0 {name=p_Q6 lab=Q6}
C {iopin.sym} -300 480 0 0 {name=p_Q7 lab=Q7}
C {iopin.sym} -300 500 0 0 {name=p_Q8 lab=Q8}
C {iopin.sym} -300 520 0 0 {name=p_Q9 lab=Q9}
C {iopin.sym} -300 540 0 0 {name=p_Q10 lab=Q10}
C {iopin.sym} -300 560 0 0 {name=p_Q11 lab=Q11}
C {iopin.sym} -300 580 0 0 {name=p_Q12 lab=Q12}
C {iopin.sym} -300 600 0 0 {name=p_Q13 lab=Q13}
C {iopin.sym} -300 620 0 0 {name=p_Q14 lab=Q14}
C {iopin.sym} -300 640 0 0 {name=p_Q15 lab=Q15}
C {iopin.sym} -300 660 0 0 {name=p_Q16 lab=Q16}
C {iopin.sym} -300 680 0 0 {name=p_Q17 lab=Q17}
C {iopin.sym} -300 700 0 0 {name=p_Q18 lab=Q18}
C {iopin.sym} -300 720 0 0 {name=p_Q19 lab=Q19}
C {iopin.sym} -300 740 0 0 {name=p_Q20 lab=Q20}
C {iopin.sym} -300 760 0 0 {name=p_Q21 lab=Q21}
C {iopin.sym} -300 780 0 0 {name=p_Q22 lab=Q22}
C {iopin.sym} -300 800 0 0 {name=p_Q23 lab=Q23}
C {iopin.sym} -300 820 0 0 {name=p_Q24 lab=Q24}
C {iopin.sym} -300 840 0 0 {name=p_Q25 lab=Q25}
C {iopin.sym} -300 860 0 0 {name=p_Q26 lab=Q26}
C {iopin.sym} -300 880 0 0 {name=p_Q27 lab=Q27}
C {iopin.sym} -300 900 0 0 {name=p_Q28 lab=Q28}
C {iopin.sym} -300 920 0 0 {name=p_Q29 lab=Q29}
C {iopin.sym} -300 940 0 0 {name=p_Q30 lab=Q30}
C {iopin.sym} -300 960 0 0 {name=p_Q31 lab=Q31}
C {dff.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -80 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=PW}
C {lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=NW}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=D0}
C {lab_pin.sym} -80 60 0 0 {name=l7 sig_type=std_logic lab=Q0}
C {dff.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 320 -60 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -40 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -20 0 0 {name=l10 sig_type=std_logic lab=PW}
C {lab_pin.sym} 320 0 0 0 {name=l11 sig_type=std_logic lab=NW}
C {lab_pin.sym} 320 20 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 40 0 0 {name=l13 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 60 0 0 {name=l14 sig_type=std_logic lab=Q1}
C {dff.sym} 800 0 0 0 {name=x2}
C {lab_pin.sym} 720 -60 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -40 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -20 0 0 {name=l17 sig_type=std_logic lab=PW}
C {lab_pin.sym} 720 0 0 0 {name=l18 sig_type=std_logic lab=NW}
C {lab_pin.sym} 720 20 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 40 0 0 {name=l20 sig_type=std_logic lab=D2}
C {lab_pin.sym} 720 60 0 0 {name=l21 sig_type=std_logic lab=Q2}
C {dff.sym} 1200 0 0 0 {name=x3}
C {lab_pin.sym} 1120 -60 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -20 0 0 {name=l24 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1120 0 0 0 {name=l25 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1120 20 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1120 40 0 0 {name=l27 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1120 60 0 0 {name=l28 sig_type=std_logic lab=Q3}
C {dff.sym} 1600 0 0 0 {name=x4}
C {lab_pin.sym} 1520 -60 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -40 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -20 0 0 {name=l31 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1520 0 0 0 {name=l32 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1520 20 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 40 0 0 {name=l34 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1520 60 0 0 {name=l35 sig_type=std_logic lab=Q4}
C {dff.sym} 2000 0 0 0 {name=x5}
C {lab_pin.sym} 1920 -60 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -40 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -20 0 0 {name=l38 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1920 0 0 0 {name=l39 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1920 20 0 0 {name=l40 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1920 40 0 0 {name=l41 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1920 60 0 0 {name=l42 sig_type=std_logic lab=Q5}
C {dff.sym} 2400 0 0 0 {name=x6}
C {lab_pin.sym} 2320 -60 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -40 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -20 0 0 {name=l45 sig_type=std_logic lab=PW}
C {lab_pin.sym} 2320 0 0 0 {name=l46 sig_type=std_logic lab=NW}
C {lab_pin.sym} 2320 20 0 0 {name=l47 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2320 40 0 0 {name=l48 sig_type=std_logic lab=D6}
C {lab_pin.sym} 2320 60 0 0 {name=l49 sig_type=std_logic lab=Q6}
C {dff.sym} 2800 0 0 0 {name=x7}
C {lab_pin.sym} 2720 -60 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -40 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -20 0 0 {name=l52 sig_type=std_logic lab=PW}
C {lab_pin.sym} 2720 0 0 0 {name=l53 sig_type=std_logic lab=NW}
C {lab_pin.sym} 2720 20 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2720 40 0 0 {name=l55 sig_type=std_logic lab=D7}
C {lab_pin.sym} 2720 60 0 0 {name=l56 sig_type=std_logic lab=Q7}
C {dff.sym} 3200 0 0 0 {name=x8}
C {lab_pin.sym} 3120 -60 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 -40 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -20 0 0 {name=l59 sig_type=std_logic lab=PW}
C {lab_pin.sym} 3120 0 0 0 {name=l60 sig_type=std_logic lab=NW}
C {lab_pin.sym} 3120 20 0 0 {name=l61 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3120 40 0 0 {name=l62 sig_type=std_logic lab=D8}
C {lab_pin.sym} 3120 60 0 0 {name=l63 sig_type=std_logic lab=Q8}
C {dff.sym} 3600 0 0 0 {name=x9}
C {lab_pin.sym} 3520 -60 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 -40 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 -20 0 0 {name=l66 sig_type=std_logic lab=PW}
C {lab_pin.sym} 3520 0 0 0 {name=l67 sig_type=std_logic lab=NW}
C {lab_pin.sym} 3520 20 0 0 {name=l68 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3520 40 0 0 {name=l69 sig_type=std_logic lab=D9}
C {lab_pin.sym} 3520 60 0 0 {name=l70 sig_type=std_logic lab=Q9}
C {dff.sym} 4000 0 0 0 {name=x10}
C {lab_pin.sym} 3920 -60 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 -40 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 -20 0 0 {name=l73 sig_type=std_logic lab=PW}
C {lab_pin.sym} 3920 0 0 0 {name=l74 sig_type=std_logic lab=NW}
C {lab_pin.sym} 3920 20 0 0 {name=l75 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3920 40 0 0 {name=l76 sig_type=std_logic lab=D10}
C {lab_pin.sym} 3920 60 0 0 {name=l77 sig_type=std_logic lab=Q10}
C {dff.sym} 4400 0 0 0 {name=x11}
C {lab_pin.sym} 4320 -60 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 -40 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 -20 0 0 {name=l80 sig_type=std_logic lab=PW}
C {lab_pin.sym} 4320 0 0 0 {name=l81 sig_type=std_logic lab=NW}
C {lab_pin.sym} 4320 20 0 0 {name=l82 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 4320 40 0 0 {name=l83 sig_type=std_logic lab=D11}
C {lab_pin.sym} 4320 60 0 0 {name=l84 sig_type=std_logic lab=Q11}
C {dff.sym} 4800 0 0 0 {name=x12}
C {lab_pin.sym} 4720 -60 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 -40 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 -20 0 0 {name=l87 sig_type=std_logic lab=PW}
C {lab_pin.sym} 4720 0 0 0 {name=l88 sig_type=std_logic lab=NW}
C {lab_pin.sym} 4720 20 0 0 {name=l89 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 4720 40 0 0 {name=l90 sig_type=std_logic lab=D12}
C {lab_pin.sym} 4720 60 0 0 {name=l91 sig_type=std_logic lab=Q12}
C {dff.sym} 5200 0 0 0 {name=x13}
C {lab_pin.sym} 5120 -60 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 -40 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120 -20 0 0 {name=l94 sig_type=std_logic lab=PW}
C {lab_pin.sym} 5120 0 0 0 {name=l95 sig_type=std_logic lab=NW}
C {lab_pin.sym} 5120 20 0 0 {name=l96 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 5120 40 0 0 {name=l97 sig_type=std_logic lab=D13}
C {lab_pin.sym} 5120 60 0 0 {name=l98 sig_type=std_logic lab=Q13}
C {dff.sym} 5600 0 0 0 {name=x14}
C {lab_pin.sym} 5520 -60 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5520 -40 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 -20 0 0 {name=l101 sig_type=std_logic lab=PW}
C {lab_pin.sym} 5520 0 0 0 {name=l102 sig_type=std_logic lab=NW}
C {lab_pin.sym} 5520 20 0 0 {name=l103 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 5520 40 0 0 {name=l104 sig_type=std_logic lab=D14}
C {lab_pin.sym} 5520 60 0 0 {name=l105 sig_type=std_logic lab=Q14}
C {dff.sym} 6000 0 0 0 {name=x15}
C {lab_pin.sym} 5920 -60 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5920 -40 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5920 -20 0 0 {name=l108 sig_type=std_logic lab=PW}
C {lab_pin.sym} 5920 0 0 0 {name=l109 sig_type=std_logic lab=NW}
C {lab_pin.sym} 5920 20 0 0 {name=l110 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 5920 40 0 0 {name=l111 sig_type=std_logic lab=D15}
C {lab_pin.sym} 5920 60 0 0 {name=l112 sig_type=std_logic lab=Q15}
C {dff.sym} 6400 0 0 0 {name=x16}
C {lab_pin.sym} 6320 -60 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6320 -40 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 -20 0 0 {name=l115 sig_type=std_logic lab=PW}
C {lab_pin.sym} 6320 0 0 0 {name=l116 sig_type=std_logic lab=NW}
C {lab_pin.sym} 6320 20 0 0 {name=l117 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 6320 40 0 0 {name=l118 sig_type=std_logic lab=D16}
C {lab_pin.sym} 6320 60 0 0 {name=l119 sig_type=std_logic lab=Q16}
C {dff.sym} 6800 0 0 0 {name=x17}
C {lab_pin.sym} 6720 -60 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 -40 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6720 -20 0 0 {name=l122 sig_type=std_logic lab=PW}
C {lab_pin.sym} 6720 0 0 0 {name=l123 sig_type=std_logic lab=NW}
C {lab_pin.sym} 6720 20 0 0 {name=l124 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 6720 40 0 0 {name=l125 sig_type=std_logic lab=D17}
C {lab_pin.sym} 6720 60 0 0 {name=l126 sig_type=std_logic lab=Q17}
C {dff.sym} 7200 0 0 0 {name=x18}
C {lab_pin.sym} 7120 -60 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7120 -40 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7120 -20 0 0 {name=l129 sig_type=std_logic lab=PW}
C {lab_pin.sym} 7120 0 0 0 {name=l130 sig_type=std_logic lab=NW}
C {lab_pin.sym} 7120 20 0 0 {name=l131 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 7120 40 0 0 {name=l132 sig_type=std_logic lab=D18}
C {lab_pin.sym} 7120 60 0 0 {name=l133 sig_type=std_logic lab=Q18}
C {dff.sym} 7600 0 0 0 {name=x19}
C {lab_pin.sym} 7520 -60 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7520 -40 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7520 -20 0 0 {name=l136 sig_type=std_logic lab=PW}
C {lab_pin.sym} 7520 0 0 0 {name=l137 sig_type=std_logic lab=NW}
C {lab_pin.sym} 7520 20 0 0 {name=l138 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 7520 40 0 0 {name=l139 sig_type=std_logic lab=D19}
C {lab_pin.sym} 7520 60 0 0 {name=l140 sig_type=std_logic lab=Q19}
C {dff.sym} 8000 0 0 0 {name=x20}
C {lab_pin.sym} 7920 -60 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7920 -40 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7920 -20 0 0 {name=l143 sig_type=std_logic lab=PW}
C {lab_pin.sym} 7920 0 0 0 {name=l144 sig_type=std_logic lab=NW}
C {lab_pin.sym} 7920 20 0 0 {name=l145 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 7920 40 0 0 {name=l146 sig_type=std_logic lab=D20}
C {lab_pin.sym} 7920 60 0 0 {name=l147 sig_type=std_logic lab=Q20}
C {dff.sym} 8400 0 0 0 {name=x21}
C {lab_pin.sym} 8320 -60 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8320 -40 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8320 -20 0 0 {name=l150 sig_type=std_logic lab=PW}
C {lab_pin.sym} 8320 0 0 0 {name=l151 sig_type=std_logic lab=NW}
C {lab_pin.sym} 8320 20 0 0 {name=l152 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 8320 40 0 0 {name=l153 sig_type=std_logic lab=D21}
C {lab_pin.sym} 8320 60 0 0 {name=l154 sig_type=std_logic lab=Q21}
C {dff.sym} 8800 0 0 0 {name=x22}
C {lab_pin.sym} 8720 -60 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8720 -40 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8720 -20 0 0 {name=l157 sig_type=std_logic lab=PW}
C {lab_pin.sym} 8720 0 0 0 {name=l158 sig_type=std_logic lab=NW}
C {lab_pin.sym} 8720 20 0 0 {name=l159 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 8720 40 0 0 {name=l160 sig_type=std_logic lab=D22}
C {lab_pin.sym} 8720 60 0 0 {name=l161 sig_type=std_logic lab=Q22}
C {dff.sym} 9200 0 0 0 {name=x23}
C {lab_pin.sym} 9120 -60 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9120 -40 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9120 -20 0 0 {name=l164 sig_type=std_logic lab=PW}
C {lab_pin.sym} 9120 0 0 0 {name=l165 sig_type=std_logic lab=NW}
C {lab_pin.sym} 9120 20 0 0 {name=l166 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 9120 40 0 0 {name=l167 sig_type=std_logic lab=D23}
C {lab_pin.sym} 9120 60 0 0 {name=l168 sig_type=std_logic lab=Q23}
C {dff.sym} 9600 0 0 0 {name=x24}
C {lab_pin.sym} 9520 -60 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9520 -40 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9520 -20 0 0 {name=l171 sig_type=std_logic lab=PW}
C {lab_pin.sym} 9520 0 0 0 {name=l172 sig_type=std_logic lab=NW}
C {lab_pin.sym} 9520 20 0 0 {name=l173 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 9520 40 0 0 {name=l174 sig_type=std_logic lab=D24}
C {lab_pin.sym} 9520 60 0 0 {name=l175 sig_type=std_logic lab=Q24}
C {dff.sym} 10000 0 0 0 {name=x25}
C {lab_pin.sym} 9920 -60 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9920 -40 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9920 -20 0 0 {name=l178 sig_type=std_logic lab=PW}
C {lab_pin.sym} 9920 0 0 0 {name=l179 sig_type=std_logic lab=NW}
C {lab_pin.sym} 9920 20 0 0 {name=l180 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 9920 40 0 0 {name=l181 sig_type=std_logic lab=D25}
C {lab_pin.sym} 9920 60 0 0 {name=l182 sig_type=std_logic lab=Q25}
C {dff.sym} 10400 0 0 0 {name=x26}
C {lab_pin.sym} 10320 -60 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10320 -40 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10320 -20 0 0 {name=l185 sig_type=std_logic lab=PW}
C {lab_pin.sym} 10320 0 0 0 {name=l186 sig_type=std_logic lab=NW}
C {lab_pin.sym} 10320 20 0 0 {name=l187 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 10320 40 0 0 {name=l188 sig_type=std_logic lab=D26}
C {lab_pin.sym} 10320 60 0 0 {name=l189 sig_type=std_logic lab=Q26}
C {dff.sym} 10800 0 0 0 {name=x27}
C {lab_pin.sym} 10720 -60 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10720 -40 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10720 -20 0 0 {name=l192 sig_type=std_logic lab=PW}
C {lab_pin.sym} 10720 0 0 0 {name=l193 sig_type=std_logic lab=NW}
C {lab_pin.sym} 10720 20 0 0 {name=l194 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 10720 40 0 0 {name=l195 sig_type=std_logic lab=D27}
C {lab_pin.sym} 10720 60 0 0 {name=l196 sig_type=std_logic lab=Q27}
C {dff.sym} 11200 0 0 0 {name=x28}
C {lab_pin.sym} 11120 -60 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11120 -40 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11120 -20 0 0 {name=l199 sig_type=std_logic lab=PW}
C {lab_pin.sym} 11120 0 0 0 {name=l200 sig_type=std_logic lab=NW}
C {lab_pin.sym} 11120 20 0 0 {name=l201 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 11120 40 0 0 {name=l202 sig_type=std_logic lab=D28}
C {lab_pin.sym} 11120 60 0 0 {name=l203 sig_type=std_logic lab=Q28}
C {dff.sym} 11600 0 0 0 {name=x29}
C {lab_pin.sym} 11520 -60 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11520 -40 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11520 -20 0 0 {name=l206 sig_type=std_logic lab=PW}
C {lab_pin.sym} 11520 0 0 0 {name=l207 sig_type=std_logic lab=NW}
C {lab_pin.sym} 11520 20 0 0 {name=l208 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 11520 40 0 0 {name=l209 sig_type=std_logic lab=D29}
C {lab_pin.sym} 11520 60 0 0 {name=l210 sig_type=std_logic lab=Q29}
C {dff.sym} 12000 0 0 0 {name=x30}
C {lab_pin.sym} 11920 -60 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11920 -40 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11920 -20 0 0 {name=l213 sig_type=std_logic lab=PW}
C {lab_pin.sym} 11920 0 0 0 {name=l214 sig_type=std_logic lab=NW}
C {lab_pin.sym} 11920 20 0 0 {name=l215 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 11920 40 0 0 {name=l216 sig_type=std_logic lab=D30}
C {lab_pin.sym} 11920 60 0 0 {name=l217 sig_type=std_logic lab=Q30}
C {dff.sym} 12400 0 0 0 {name=x31}
C {lab_pin.sym} 12320 -60 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12320 -40 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12320 -20 0 0 {name=l220 sig_type=std_logic lab=PW}
C {lab_pin.sym} 12320 0 0 0 {name=l221 sig_type=std_logic lab=NW}
C {lab_pin.sym} 12320 20 0 0 {name=l222 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 12320 40 0 0 {name=l223 sig_type=std_logic lab=D31}
C {lab_pin.sym} 12320 60 0 0 {name=l224 sig_type=std_logic lab=Q31}
