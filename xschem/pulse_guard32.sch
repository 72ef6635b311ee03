v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bbics_guard32.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=PW}
C {lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=NW}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=RST}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -80 60 0 0 {name=l7 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -80 80 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 100 0 0 {name=l9 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 120 0 0 {name=l10 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 140 0 0 {name=l11 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 160 0 0 {name=l12 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 180 0 0 {name=l13 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 200 0 0 {name=l14 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 220 0 0 {name=l15 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 240 0 0 {name=l16 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 260 0 0 {name=l17 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 280 0 0 {name=l18 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 300 0 0 {name=l19 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 320 0 0 {name=l20 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 340 0 0 {name=l21 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 360 0 0 {name=l22 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 380 0 0 {name=l23 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 400 0 0 {name=l24 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 420 0 0 {name=l25 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 440 0 0 {name=l26 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 460 0 0 {name=l27 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 480 0 0 {name=l28 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 500 0 0 {name=l29 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 520 0 0 {name=l30 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 540 0 0 {name=l31 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 560 0 0 {name=l32 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 580 0 0 {name=l33 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 600 0 0 {name=l34 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 620 0 0 {name=l35 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 640 0 0 {name=l36 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 660 0 0 {name=l37 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 680 0 0 {name=l38 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 700 0 0 {name=l39 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 720 0 0 {name=l40 sig_type=std_logic lab=DATA}
C {lab_pin.sym} -80 740 0 0 {name=l41 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -80 760 0 0 {name=l42 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -80 780 0 0 {name=l43 sig_type=std_logic lab=Q2}
C {lab_pin.sym} -80 800 0 0 {name=l44 sig_type=std_logic lab=Q3}
C {lab_pin.sym} -80 820 0 0 {name=l45 sig_type=std_logic lab=Q4}
C {lab_pin.sym} -80 840 0 0 {name=l46 sig_type=std_logic lab=Q5}
C {lab_pin.sym} -80 860 0 0 {name=l47 sig_type=std_logic lab=Q6}
C {lab_pin.sym} -80 880 0 0 {name=l48 sig_type=std_logic lab=Q7}
C {lab_pin.sym} -80 900 0 0 {name=l49 sig_type=std_logic lab=Q8}
C {lab_pin.sym} -80 920 0 0 {name=l50 sig_type=std_logic lab=Q9}
C {lab_pin.sym} -80 940 0 0 {name=l51 sig_type=std_logic lab=Q10}
C {lab_pin.sym} -80 960 0 0 {name=l52 sig_type=std_logic lab=Q11}
C {lab_pin.sym} -80 980 0 0 {name=l53 sig_type=std_logic lab=Q12}
C {lab_pin.sym} -80 1000 0 0 {name=l54 sig_type=std_logic lab=Q13}
C {lab_pin.sym} -80 1020 0 0 {name=l55 sig_type=std_logic lab=Q14}
C {lab_pin.sym} -80 1040 0 0 {name=l56 sig_type=std_logic lab=Q15}
C {lab_pin.sym} -80 1060 0 0 {name=l57 sig_type=std_logic lab=Q16}
C {lab_pin.sym} -80 1080 0 0 {name=l58 sig_type=std_logic lab=Q17}
C {lab_pin.sym} -80 1100 0 0 {name=l59 sig_type=std_logic lab=Q18}
C {lab_pin.sym} -80 1120 0 0 {name=l60 sig_type=std_logic lab=Q19}
C {lab_pin.sym} -80 1140 0 0 {name=l61 sig_type=std_logic lab=Q20}
C {lab_pin.sym} -80 1160 0 0 {name=l62 sig_type=std_logic lab=Q21}
C {lab_pin.sym} -80 1180 0 0 {name=l63 sig_type=std_logic lab=Q22}
C {lab_pin.sym} -80 1200 0 0 {name=l64 sig_type=std_logic lab=Q23}
C {lab_pin.sym} -80 1220 0 0 {name=l65 sig_type=std_logic lab=Q24}
C {lab_pin.sym} -80 1240 0 0 {name=l66 sig_type=std_logic lab=Q25}
C {lab_pin.sym} -80 1260 0 0 {name=l67 sig_type=std_logic lab=Q26}
C {lab_pin.sym} -80 1280 0 0 {name=l68 sig_type=std_logic lab=Q27}
C {lab_pin.sym} -80 1300 0 0 {name=l69 sig_type=std_logic lab=Q28}
C {lab_pin.sym} -80 1320 0 0 {name=l70 sig_type=std_logic lab=Q29}
C {lab_pin.sym} -80 1340 0 0 {name=l71 sig_type=std_logic lab=Q30}
C {lab_pin.sym} -80 1360 0 0 {name=l72 sig_type=std_logic lab=Q31}
C {vsource.sym} 300 300 0 0 {name=vdd value="\{vdd\}"}
C {lab_pin.sym} 300 270 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 330 0 0 {name=l74 sig_type=std_logic lab=0}
C {vsource.sym} 450 300 0 0 {name=vss value=0}
C {lab_pin.sym} 450 270 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 330 0 0 {name=l76 sig_type=std_logic lab=0}
C {vsource.sym} 600 300 0 0 {name=vrst value="pulse(\{vdd\} 0 5n 100p 100p 1 2)"}
C {lab_pin.sym} 600 270 0 0 {name=l77 sig_type=std_logic lab=RST}
C {lab_pin.sym} 600 330 0 0 {name=l78 sig_type=std_logic lab=0}
C {isource.sym} 750 300 0 0 {name=ipw value="dc 0 ac \{apw\} pulse(0 \{ipw\} \{tpw\} 100p 100p 60n 1)"}
C {lab_pin.sym} 750 270 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 330 0 0 {name=l80 sig_type=std_logic lab=PW}
C {isource.sym} 900 300 0 0 {name=inw value="dc 0 ac \{anw\} pulse(0 \{inw\} 25n 100p 100p 60n 1)"}
C {lab_pin.sym} 900 270 0 0 {name=l81 sig_type=std_logic lab=NW}
C {lab_pin.sym} 900 330 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 300 0 0 {name=cout value=10f m=1}
C {lab_pin.sym} 1050 270 0 0 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1050 330 0 0 {name=l84 sig_type=std_logic lab=0}
C {isource.sym} 1200 300 0 0 {name=ij value="pulse(0 \{ij\} 25n 100p 100p 60n 1)"}
C {lab_pin.sym} 1200 270 0 0 {name=l85 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1200 330 0 0 {name=l86 sig_type=std_logic lab=PW}
C {vsource.sym} 1350 300 0 0 {name=vclk value="pulse(0 \{act*vdd\} 2.5n 100p 100p 4.9n 10n)"}
C {lab_pin.sym} 1350 270 0 0 {name=l87 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1350 330 0 0 {name=l88 sig_type=std_logic lab=0}
C {vsource.sym} 1500 300 0 0 {name=vdata value="pulse(0 \{act*vdd\} 7.5n 100p 100p 9.9n 20n)"}
C {lab_pin.sym} 1500 270 0 0 {name=l89 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 1500 330 0 0 {name=l90 sig_type=std_logic lab=0}
C {sg13g2_pr/isolbox.sym} 1650 300 0 0 {name=box1 model=isolbox l=26.760u w=19.720u spiceprefix=X}
C {lab_pin.sym} 1650 240 0 0 {name=l91 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1650 300 0 0 {name=l92 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1650 360 0 0 {name=l93 sig_type=std_logic lab=0}
C {sg13g2_pr/isolbox.sym} 1800 300 0 0 {name=box2 model=isolbox l=118.240u w=44.480u spiceprefix=X}
C {lab_pin.sym} 1800 240 0 0 {name=l94 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1800 300 0 0 {name=l95 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1800 360 0 0 {name=l96 sig_type=std_logic lab=0}
C {code_shown.sym} 0 500 0 0 {name=control only_toplevel=false value=".nodeset v(pw)=0 v(nw)=\{vdd\} v(out)=0 v(outb)=\{vdd\}
.option klu
.param ipw=0 inw=0 ij=0 apw=0 anw=0 act=0 tpw=25n
.control
alterparam apw=1
reset
ac lin 1 1meg 1meg
let c_pw_pf = imag(1 / v(pw)) / (2 * pi * 1e6) * 1e12
print c_pw_pf
alterparam apw=0
alterparam anw=1
reset
ac lin 1 1meg 1meg
let c_nw_pf = imag(-1 / v(nw)) / (2 * pi * 1e6) * 1e12
print c_nw_pf
alterparam anw=0
alterparam ipw=200u
reset
tran 0.1n 186n
meas tran out_pw200_v find v(out) at=185.2n
alterparam ipw=0
alterparam inw=200u
reset
tran 0.1n 186n
meas tran out_nw200_v find v(out) at=185.2n
alterparam inw=0
alterparam ipw=20u
reset
tran 1n 286n
meas tran peak_pw20_v max v(out) from=25n to=285.2n
alterparam ipw=0
alterparam inw=20u
reset
tran 1n 286n
meas tran peak_nw20_v max v(out) from=25n to=285.2n
alterparam inw=0
reset
tran 0.1n 20n
meas tran peak_edge_v max v(out) from=5.2n to=20n
set peak_edge = $&peak_edge_v
reset
tran 1n 505.2n
meas tran peak_rest_v max v(out) from=20n to=505.2n
let peak_reset_v = peak_rest_v
if $peak_edge > peak_rest_v
  let peak_reset_v = $peak_edge
end
print peak_reset_v
alterparam ipw=1m
reset
tran 0.1n 55n
let since_onset_ns = time * 1e9 - 25
meas tran t_pw1m_ns find since_onset_ns when v(out)=0.9 rise=1 from=25n
alterparam ipw=0
alterparam inw=1m
reset
tran 0.1n 55n
let since_onset_ns = time * 1e9 - 25
meas tran t_nw1m_ns find since_onset_ns when v(out)=0.9 rise=1 from=25n
alterparam inw=0
alterparam ij=1m
reset
tran 0.1n 55n
let since_onset_ns = time * 1e9 - 25
meas tran t_j1m_ns find since_onset_ns when v(out)=0.9 rise=1 from=25n
alterparam ij=0
alterparam act=1
alterparam ipw=20u
alterparam tpw=200n
reset
tran 1n 461n
meas tran peak_act20_v max v(out) from=200n to=460.2n
alterparam tpw=25n
alterparam ipw=0
alterparam act=0
.endc"}
