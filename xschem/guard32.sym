v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 1320 {}
L 4 60 1320 -60 1320 {}
L 4 -60 1320 -60 -80 {}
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
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=inout}
T {CLK} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D0 dir=inout}
T {D0} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=D1 dir=inout}
T {D1} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=D2 dir=inout}
T {D2} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=D3 dir=inout}
T {D3} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=D4 dir=inout}
T {D4} -55 114 0 0 0.2 0.2 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=D5 dir=inout}
T {D5} -55 134 0 0 0.2 0.2 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=D6 dir=inout}
T {D6} -55 154 0 0 0.2 0.2 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=D7 dir=inout}
T {D7} -55 174 0 0 0.2 0.2 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=D8 dir=inout}
T {D8} -55 194 0 0 0.2 0.2 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=D9 dir=inout}
T {D9} -55 214 0 0 0.2 0.2 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=D10 dir=inout}
T {D10} -55 234 0 0 0.2 0.2 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=D11 dir=inout}
T {D11} -55 254 0 0 0.2 0.2 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=D12 dir=inout}
T {D12} -55 274 0 0 0.2 0.2 {}
L 7 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=D13 dir=inout}
T {D13} -55 294 0 0 0.2 0.2 {}
L 7 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=D14 dir=inout}
T {D14} -55 314 0 0 0.2 0.2 {}
L 7 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=D15 dir=inout}
T {D15} -55 334 0 0 0.2 0.2 {}
L 7 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=D16 dir=inout}
T {D16} -55 354 0 0 0.2 0.2 {}
L 7 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=D17 dir=inout}
T {D17} -55 374 0 0 0.2 0.2 {}
L 7 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=D18 dir=inout}
T {D18} -55 394 0 0 0.2 0.2 {}
L 7 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=D19 dir=inout}
T {D19} -55 414 0 0 0.2 0.2 {}
L 7 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=D20 dir=inout}
T {D20} -55 434 0 0 0.2 0.2 {}
L 7 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=D21 dir=inout}
T {D21} -55 454 0 0 0.2 0.2 {}
L 7 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=D22 dir=inout}
T {D22} -55 474 0 0 0.2 0.2 {}
L 7 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=D23 dir=inout}
T {D23} -55 494 0 0 0.2 0.2 {}
L 7 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=D24 dir=inout}
T {D24} -55 514 0 0 0.2 0.2 {}
L 7 -80 540 -60 540 {}
B 5 -82.5 537.5 -77.5 542.5 {name=D25 dir=inout}
T {D25} -55 534 0 0 0.2 0.2 {}
L 7 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=D26 dir=inout}
T {D26} -55 554 0 0 0.2 0.2 {}
L 7 -80 580 -60 580 {}
B 5 -82.5 577.5 -77.5 582.5 {name=D27 dir=inout}
T {D27} -55 574 0 0 0.2 0.2 {}
L 7 -80 600 -60 600 {}
B 5 -82.5 597.5 -77.5 602.5 {name=D28 dir=inout}
T {D28} -55 594 0 0 0.2 0.2 {}
L 7 -80 620 -60 620 {}
B 5 -82.5 617.5 -77.5 622.5 {name=D29 dir=inout}
T {D29} -55 614 0 0 0.2 0.2 {}
L 7 -80 640 -60 640 {}
B 5 -82.5 637.5 -77.5 642.5 {name=D30 dir=inout}
T {D30} -55 634 0 0 0.2 0.2 {}
L 7 -80 660 -60 660 {}
B 5 -82.5 657.5 -77.5 662.5 {name=D31 dir=inout}
T {D31} -55 654 0 0 0.2 0.2 {}
L 7 -80 680 -60 680 {}
B 5 -82.5 677.5 -77.5 682.5 {name=Q0 dir=inout}
T {Q0} -55 674 0 0 0.2 0.2 {}
L 7 -80 700 -60 700 {}
B 5 -82.5 697.5 -77.5 702.5 {name=Q1 dir=inout}
T {Q1} -55 694 0 0 0.2 0.2 {}
L 7 -80 720 -60 720 {}
B 5 -82.5 717.5 -77.5 722.5 {name=Q2 dir=inout}
T {Q2} -55 714 0 0 0.2 0.2 {}
L 7 -80 740 -60 740 {}
B 5 -82.5 737.5 -77.5 742.5 {name=Q3 dir=inout}
T {Q3} -55 734 0 0 0.2 0.2 {}
L 7 -80 760 -60 760 {}
B 5 -82.5 757.5 -77.5 762.5 {name=Q4 dir=inout}
T {Q4} -55 754 0 0 0.2 0.2 {}
L 7 -80 780 -60 780 {}
B 5 -82.5 777.5 -77.5 782.5 {name=Q5 dir=inout}
T {Q5} -55 774 0 0 0.2 0.2 {}
L 7 -80 800 -60 800 {}
B 5 -82.5 797.5 -77.5 802.5 {name=Q6 dir=inout}
T {Q6} -55 794 0 0 0.2 0.2 {}
L 7 -80 820 -60 820 {}
B 5 -82.5 817.5 -77.5 822.5 {name=Q7 dir=inout}
T {Q7} -55 814 0 0 0.2 0.2 {}
L 7 -80 840 -60 840 {}
B 5 -82.5 837.5 -77.5 842.5 {name=Q8 dir=inout}
T {Q8} -55 834 0 0 0.2 0.2 {}
L 7 -80 860 -60 860 {}
B 5 -82.5 857.5 -77.5 862.5 {name=Q9 dir=inout}
T {Q9} -55 854 0 0 0.2 0.2 {}
L 7 -80 880 -60 880 {}
B 5 -82.5 877.5 -77.5 882.5 {name=Q10 dir=inout}
T {Q10} -55 874 0 0 0.2 0.2 {}
L 7 -80 900 -60 900 {}
B 5 -82.5 897.5 -77.5 902.5 {name=Q11 dir=inout}
T {Q11} -55 894 0 0 0.2 0.2 {}
L 7 -80 920 -60 920 {}
B 5 -82.5 917.5 -77.5 922.5 {name=Q12 dir=inout}
T {Q12} -55 914 0 0 0.2 0.2 {}
L 7 -80 940 -60 940 {}
B 5 -82.5 937.5 -77.5 942.5 {name=Q13 dir=inout}
T {Q13} -55 934 0 0 0.2 0.2 {}
L 7 -80 960 -60 960 {}
B 5 -82.5 957.5 -77.5 962.5 {name=Q14 dir=inout}
T {Q14} -55 954 0 0 0.2 0.2 {}
L 7 -80 980 -60 980 {}
B 5 -82.5 977.5 -77.5 982.5 {name=Q15 dir=inout}
T {Q15} -55 974 0 0 0.2 0.2 {}
L 7 -80 1000 -60 1000 {}
B 5 -82.5 997.5 -77.5 1002.5 {name=Q16 dir=inout}
T {Q16} -55 994 0 0 0.2 0.2 {}
L 7 -80 1020 -60 1020 {}
B 5 -82.5 1017.5 -77.5 1022.5 {name=Q17 dir=inout}
T {Q17} -55 1014 0 0 0.2 0.2 {}
L 7 -80 1040 -60 1040 {}
B 5 -82.5 1037.5 -77.5 1042.5 {name=Q18 dir=inout}
T {Q18} -55 1034 0 0 0.2 0.2 {}
L 7 -80 1060 -60 1060 {}
B 5 -82.5 1057.5 -77.5 1062.5 {name=Q19 dir=inout}
T {Q19} -55 1054 0 0 0.2 0.2 {}
L 7 -80 1080 -60 1080 {}
B 5 -82.5 1077.5 -77.5 1082.5 {name=Q20 dir=inout}
T {Q20} -55 1074 0 0 0.2 0.2 {}
L 7 -80 1100 -60 1100 {}
B 5 -82.5 1097.5 -77.5 1102.5 {name=Q21 dir=inout}
T {Q21} -55 1094 0 0 0.2 0.2 {}
L 7 -80 1120 -60 1120 {}
B 5 -82.5 1117.5 -77.5 1122.5 {name=Q22 dir=inout}
T {Q22} -55 1114 0 0 0.2 0.2 {}
L 7 -80 1140 -60 1140 {}
B 5 -82.5 1137.5 -77.5 1142.5 {name=Q23 dir=inout}
T {Q23} -55 1134 0 0 0.2 0.2 {}
L 7 -80 1160 -60 1160 {}
B 5 -82.5 1157.5 -77.5 1162.5 {name=Q24 dir=inout}
T {Q24} -55 1154 0 0 0.2 0.2 {}
L 7 -80 1180 -60 1180 {}
B 5 -82.5 1177.5 -77.5 1182.5 {name=Q25 dir=inout}
T {Q25} -55 1174 0 0 0.2 0.2 {}
L 7 -80 1200 -60 1200 {}
B 5 -82.5 1197.5 -77.5 1202.5 {name=Q26 dir=inout}
T {Q26} -55 1194 0 0 0.2 0.2 {}
L 7 -80 1220 -60 1220 {}
B 5 -82.5 1217.5 -77.5 1222.5 {name=Q27 dir=inout}
T {Q27} -55 1214 0 0 0.2 0.2 {}
L 7 -80 1240 -60 1240 {}
B 5 -82.5 1237.5 -77.5 1242.5 {name=Q28 dir=inout}
T {Q28} -55 1234 0 0 0.2 0.2 {}
L 7 -80 1260 -60 1260 {}
B 5 -82.5 1257.5 -77.5 1262.5 {name=Q29 dir=inout}
T {Q29} -55 1254 0 0 0.2 0.2 {}
L 7 -80 1280 -60 1280 {}
B 5 -82.5 1277.5 -77.5 1282.5 {name=Q30 dir=inout}
T {Q30} -55 1274 0 0 0.2 0.2 {}
L 7 -80 1300 -60 1300 {}
B 5 -82.5 1297.5 -77.5 1302.5 {name=Q31 dir=inout}
T {Q31} -55 1294 0 0 0.2 0.2 {}
T {@symname} -55 -100 0 0 0.3 0.3 {}
T {@name} -55 1325 0 0 0.2 0.2 {}
