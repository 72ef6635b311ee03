v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bbics.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=PW}
C {lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=NW}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=RST}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -80 60 0 0 {name=l7 sig_type=std_logic lab=OUTB}
C {vsource.sym} 300 300 0 0 {name=vdd value="\{vdd\}"}
C {lab_pin.sym} 300 270 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 330 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} 450 300 0 0 {name=vss value=0}
C {lab_pin.sym} 450 270 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 330 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 600 300 0 0 {name=vrst value="pwl(0 0 \{trst\} 0 \{trst+0.1n\} \{vdd\} \{trst+20n\} \{vdd\} \{trst+20.1n\} 0)"}
C {lab_pin.sym} 600 270 0 0 {name=l12 sig_type=std_logic lab=RST}
C {lab_pin.sym} 600 330 0 0 {name=l13 sig_type=std_logic lab=0}
C {capa.sym} 750 300 0 0 {name=cpw value=1p m=1}
C {lab_pin.sym} 750 270 0 0 {name=l14 sig_type=std_logic lab=PW}
C {lab_pin.sym} 750 330 0 0 {name=l15 sig_type=std_logic lab=0}
C {capa.sym} 900 300 0 0 {name=cnw value=0.2p m=1}
C {lab_pin.sym} 900 270 0 0 {name=l16 sig_type=std_logic lab=NW}
C {lab_pin.sym} 900 330 0 0 {name=l17 sig_type=std_logic lab=0}
C {capa.sym} 1050 300 0 0 {name=cout value=10f m=1}
C {lab_pin.sym} 1050 270 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1050 330 0 0 {name=l19 sig_type=std_logic lab=0}
C {isource.sym} 1200 300 0 0 {name=iout value="pulse(0 \{iout\} 5n 100p 100p 60n 1)"}
C {lab_pin.sym} 1200 270 0 0 {name=l20 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1200 330 0 0 {name=l21 sig_type=std_logic lab=PW}
C {isource.sym} 1350 300 0 0 {name=ioutb value="pulse(0 \{ioutb\} 5n 100p 100p 60n 1)"}
C {lab_pin.sym} 1350 270 0 0 {name=l22 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1350 330 0 0 {name=l23 sig_type=std_logic lab=OUTB}
C {sg13g2_pr/isolbox.sym} 1500 300 0 0 {name=box1 model=isolbox l=26.730u w=18.520u spiceprefix=X}
C {lab_pin.sym} 1500 240 0 0 {name=l24 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1500 300 0 0 {name=l25 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1500 360 0 0 {name=l26 sig_type=std_logic lab=0}
C {code_shown.sym} 0 500 0 0 {name=control only_toplevel=false value=".nodeset v(pw)=0 v(nw)=\{vdd\} v(out)=\{vdd\} v(outb)=0
.param ipw=0 inw=0 iout=0 ioutb=0 trst=1
.control
set lowest = 10
foreach amplitude 10u 30u 100u 300u 1m 5m
  foreach source iout ioutb
    alterparam $source = $amplitude
    reset
    tran 1n 166n
    meas tran hit_v find v(out) at=165.2n
    if hit_v < $lowest
      set lowest = $&hit_v
    end
    alterparam $source = 0
  end
end
echo out_hit_v = $lowest
alterparam trst=5n
reset
tran 0.1n 66n
meas tran out_reset_v find v(out) at=65.2n
.endc"}
