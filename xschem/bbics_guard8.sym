v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 420 {}
L 4 60 420 -60 420 {}
L 4 -60 420 -60 -80 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
T {VDD} -55 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
T {VSS} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PW dir=inout}
T {PW} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=NW dir=inout}
T {NW} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=inout}
T {RST} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=OUT dir=inout}
T {OUT} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=OUTB dir=inout}
T {OUTB} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=CLK dir=inout}
T {CLK} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=D0 dir=inout}
T {D0} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=D1 dir=inout}
T {D1} -55 114 0 0 0.2 0.2 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=D2 dir=inout}
T {D2} -55 134 0 0 0.2 0.2 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=D3 dir=inout}
T {D3} -55 154 0 0 0.2 0.2 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=D4 dir=inout}
T {D4} -55 174 0 0 0.2 0.2 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=D5 dir=inout}
T {D5} -55 194 0 0 0.2 0.2 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=D6 dir=inout}
T {D6} -55 214 0 0 0.2 0.2 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=D7 dir=inout}
T {D7} -55 234 0 0 0.2 0.2 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=Q0 dir=inout}
T {Q0} -55 254 0 0 0.2 0.2 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=Q1 dir=inout}
T {Q1} -55 274 0 0 0.2 0.2 {}
L 7 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=Q2 dir=inout}
T {Q2} -55 294 0 0 0.2 0.2 {}
L 7 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=Q3 dir=inout}
T {Q3} -55 314 0 0 0.2 0.2 {}
L 7 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=Q4 dir=inout}
T {Q4} -55 334 0 0 0.2 0.2 {}
L 7 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=Q5 dir=inout}
T {Q5} -55 354 0 0 0.2 0.2 {}
L 7 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=Q6 dir=inout}
T {Q6} -55 374 0 0 0.2 0.2 {}
L 7 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=Q7 dir=inout}
T {Q7} -55 394 0 0 0.2 0.2 {}
T {@symname} -55 -100 0 0 0.3 0.3 {}
T {@name} -55 425 0 0 0.2 0.2 {}
