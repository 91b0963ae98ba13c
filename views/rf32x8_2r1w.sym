v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -180 -20 180 -20 {}
L 4 -180 1100 180 1100 {}
L 4 -180 -20 -180 1100 {}
L 4 180 -20 180 1100 {}
L 4 -200 0 -180 0 {}
T {RCLK0} -175 -6 0 0 0.2 0.2 {}
L 4 -200 20 -180 20 {}
T {RCLK1} -175 14 0 0 0.2 0.2 {}
L 4 -200 60 -180 60 {}
T {WCLK} -175 54 0 0 0.2 0.2 {}
L 4 -200 100 -180 100 {}
T {R0_PA0} -175 94 0 0 0.2 0.2 {}
L 4 -200 120 -180 120 {}
T {R0_PA1} -175 114 0 0 0.2 0.2 {}
L 4 -200 140 -180 140 {}
T {R0_PA2} -175 134 0 0 0.2 0.2 {}
L 4 -200 160 -180 160 {}
T {R0_PA3} -175 154 0 0 0.2 0.2 {}
L 4 -200 200 -180 200 {}
T {R0_PB0} -175 194 0 0 0.2 0.2 {}
L 4 -200 220 -180 220 {}
T {R0_PB1} -175 214 0 0 0.2 0.2 {}
L 4 -200 240 -180 240 {}
T {R0_PB2} -175 234 0 0 0.2 0.2 {}
L 4 -200 260 -180 260 {}
T {R0_PB3} -175 254 0 0 0.2 0.2 {}
L 4 -200 280 -180 280 {}
T {R0_PB4} -175 274 0 0 0.2 0.2 {}
L 4 -200 300 -180 300 {}
T {R0_PB5} -175 294 0 0 0.2 0.2 {}
L 4 -200 320 -180 320 {}
T {R0_PB6} -175 314 0 0 0.2 0.2 {}
L 4 -200 340 -180 340 {}
T {R0_PB7} -175 334 0 0 0.2 0.2 {}
L 4 -200 380 -180 380 {}
T {R1_PA0} -175 374 0 0 0.2 0.2 {}
L 4 -200 400 -180 400 {}
T {R1_PA1} -175 394 0 0 0.2 0.2 {}
L 4 -200 420 -180 420 {}
T {R1_PA2} -175 414 0 0 0.2 0.2 {}
L 4 -200 440 -180 440 {}
T {R1_PA3} -175 434 0 0 0.2 0.2 {}
L 4 -200 480 -180 480 {}
T {R1_PB0} -175 474 0 0 0.2 0.2 {}
L 4 -200 500 -180 500 {}
T {R1_PB1} -175 494 0 0 0.2 0.2 {}
L 4 -200 520 -180 520 {}
T {R1_PB2} -175 514 0 0 0.2 0.2 {}
L 4 -200 540 -180 540 {}
T {R1_PB3} -175 534 0 0 0.2 0.2 {}
L 4 -200 560 -180 560 {}
T {R1_PB4} -175 554 0 0 0.2 0.2 {}
L 4 -200 580 -180 580 {}
T {R1_PB5} -175 574 0 0 0.2 0.2 {}
L 4 -200 600 -180 600 {}
T {R1_PB6} -175 594 0 0 0.2 0.2 {}
L 4 -200 620 -180 620 {}
T {R1_PB7} -175 614 0 0 0.2 0.2 {}
L 4 -200 660 -180 660 {}
T {W_PA0} -175 654 0 0 0.2 0.2 {}
L 4 -200 680 -180 680 {}
T {W_PA1} -175 674 0 0 0.2 0.2 {}
L 4 -200 700 -180 700 {}
T {W_PA2} -175 694 0 0 0.2 0.2 {}
L 4 -200 720 -180 720 {}
T {W_PA3} -175 714 0 0 0.2 0.2 {}
L 4 -200 760 -180 760 {}
T {W_PB0} -175 754 0 0 0.2 0.2 {}
L 4 -200 780 -180 780 {}
T {W_PB1} -175 774 0 0 0.2 0.2 {}
L 4 -200 800 -180 800 {}
T {W_PB2} -175 794 0 0 0.2 0.2 {}
L 4 -200 820 -180 820 {}
T {W_PB3} -175 814 0 0 0.2 0.2 {}
L 4 -200 840 -180 840 {}
T {W_PB4} -175 834 0 0 0.2 0.2 {}
L 4 -200 860 -180 860 {}
T {W_PB5} -175 854 0 0 0.2 0.2 {}
L 4 -200 880 -180 880 {}
T {W_PB6} -175 874 0 0 0.2 0.2 {}
L 4 -200 900 -180 900 {}
T {W_PB7} -175 894 0 0 0.2 0.2 {}
L 4 -200 940 -180 940 {}
T {WD0} -175 934 0 0 0.2 0.2 {}
L 4 -200 960 -180 960 {}
T {WD1} -175 954 0 0 0.2 0.2 {}
L 4 -200 980 -180 980 {}
T {WD2} -175 974 0 0 0.2 0.2 {}
L 4 -200 1000 -180 1000 {}
T {WD3} -175 994 0 0 0.2 0.2 {}
L 4 -200 1020 -180 1020 {}
T {WD4} -175 1014 0 0 0.2 0.2 {}
L 4 -200 1040 -180 1040 {}
T {WD5} -175 1034 0 0 0.2 0.2 {}
L 4 -200 1060 -180 1060 {}
T {WD6} -175 1054 0 0 0.2 0.2 {}
L 4 -200 1080 -180 1080 {}
T {WD7} -175 1074 0 0 0.2 0.2 {}
L 4 180 0 200 0 {}
T {DOUT0_0} 175 -6 0 1 0.2 0.2 {}
L 4 180 20 200 20 {}
T {DOUT0_1} 175 14 0 1 0.2 0.2 {}
L 4 180 40 200 40 {}
T {DOUT0_2} 175 34 0 1 0.2 0.2 {}
L 4 180 60 200 60 {}
T {DOUT0_3} 175 54 0 1 0.2 0.2 {}
L 4 180 80 200 80 {}
T {DOUT0_4} 175 74 0 1 0.2 0.2 {}
L 4 180 100 200 100 {}
T {DOUT0_5} 175 94 0 1 0.2 0.2 {}
L 4 180 120 200 120 {}
T {DOUT0_6} 175 114 0 1 0.2 0.2 {}
L 4 180 140 200 140 {}
T {DOUT0_7} 175 134 0 1 0.2 0.2 {}
L 4 180 180 200 180 {}
T {DOUT1_0} 175 174 0 1 0.2 0.2 {}
L 4 180 200 200 200 {}
T {DOUT1_1} 175 194 0 1 0.2 0.2 {}
L 4 180 220 200 220 {}
T {DOUT1_2} 175 214 0 1 0.2 0.2 {}
L 4 180 240 200 240 {}
T {DOUT1_3} 175 234 0 1 0.2 0.2 {}
L 4 180 260 200 260 {}
T {DOUT1_4} 175 254 0 1 0.2 0.2 {}
L 4 180 280 200 280 {}
T {DOUT1_5} 175 274 0 1 0.2 0.2 {}
L 4 180 300 200 300 {}
T {DOUT1_6} 175 294 0 1 0.2 0.2 {}
L 4 180 320 200 320 {}
T {DOUT1_7} 175 314 0 1 0.2 0.2 {}
L 7 0 -40 0 -20 {}
T {VPWR} 5 -18 0 0 0.2 0.2 {}
L 7 0 1100 0 1120 {}
T {VGND} 5 1084 0 0 0.2 0.2 {}
B 5 -202.5 -2.5 -197.5 2.5 {name=RCLK0 dir=in}
B 5 -202.5 17.5 -197.5 22.5 {name=RCLK1 dir=in}
B 5 -202.5 57.5 -197.5 62.5 {name=WCLK dir=in}
B 5 -202.5 97.5 -197.5 102.5 {name=R0_PA0 dir=in}
B 5 -202.5 117.5 -197.5 122.5 {name=R0_PA1 dir=in}
B 5 -202.5 137.5 -197.5 142.5 {name=R0_PA2 dir=in}
B 5 -202.5 157.5 -197.5 162.5 {name=R0_PA3 dir=in}
B 5 -202.5 197.5 -197.5 202.5 {name=R0_PB0 dir=in}
B 5 -202.5 217.5 -197.5 222.5 {name=R0_PB1 dir=in}
B 5 -202.5 237.5 -197.5 242.5 {name=R0_PB2 dir=in}
B 5 -202.5 257.5 -197.5 262.5 {name=R0_PB3 dir=in}
B 5 -202.5 277.5 -197.5 282.5 {name=R0_PB4 dir=in}
B 5 -202.5 297.5 -197.5 302.5 {name=R0_PB5 dir=in}
B 5 -202.5 317.5 -197.5 322.5 {name=R0_PB6 dir=in}
B 5 -202.5 337.5 -197.5 342.5 {name=R0_PB7 dir=in}
B 5 -202.5 377.5 -197.5 382.5 {name=R1_PA0 dir=in}
B 5 -202.5 397.5 -197.5 402.5 {name=R1_PA1 dir=in}
B 5 -202.5 417.5 -197.5 422.5 {name=R1_PA2 dir=in}
B 5 -202.5 437.5 -197.5 442.5 {name=R1_PA3 dir=in}
B 5 -202.5 477.5 -197.5 482.5 {name=R1_PB0 dir=in}
B 5 -202.5 497.5 -197.5 502.5 {name=R1_PB1 dir=in}
B 5 -202.5 517.5 -197.5 522.5 {name=R1_PB2 dir=in}
B 5 -202.5 537.5 -197.5 542.5 {name=R1_PB3 dir=in}
B 5 -202.5 557.5 -197.5 562.5 {name=R1_PB4 dir=in}
B 5 -202.5 577.5 -197.5 582.5 {name=R1_PB5 dir=in}
B 5 -202.5 597.5 -197.5 602.5 {name=R1_PB6 dir=in}
B 5 -202.5 617.5 -197.5 622.5 {name=R1_PB7 dir=in}
B 5 -202.5 657.5 -197.5 662.5 {name=W_PA0 dir=in}
B 5 -202.5 677.5 -197.5 682.5 {name=W_PA1 dir=in}
B 5 -202.5 697.5 -197.5 702.5 {name=W_PA2 dir=in}
B 5 -202.5 717.5 -197.5 722.5 {name=W_PA3 dir=in}
B 5 -202.5 757.5 -197.5 762.5 {name=W_PB0 dir=in}
B 5 -202.5 777.5 -197.5 782.5 {name=W_PB1 dir=in}
B 5 -202.5 797.5 -197.5 802.5 {name=W_PB2 dir=in}
B 5 -202.5 817.5 -197.5 822.5 {name=W_PB3 dir=in}
B 5 -202.5 837.5 -197.5 842.5 {name=W_PB4 dir=in}
B 5 -202.5 857.5 -197.5 862.5 {name=W_PB5 dir=in}
B 5 -202.5 877.5 -197.5 882.5 {name=W_PB6 dir=in}
B 5 -202.5 897.5 -197.5 902.5 {name=W_PB7 dir=in}
B 5 -202.5 937.5 -197.5 942.5 {name=WD0 dir=in}
B 5 -202.5 957.5 -197.5 962.5 {name=WD1 dir=in}
B 5 -202.5 977.5 -197.5 982.5 {name=WD2 dir=in}
B 5 -202.5 997.5 -197.5 1002.5 {name=WD3 dir=in}
B 5 -202.5 1017.5 -197.5 1022.5 {name=WD4 dir=in}
B 5 -202.5 1037.5 -197.5 1042.5 {name=WD5 dir=in}
B 5 -202.5 1057.5 -197.5 1062.5 {name=WD6 dir=in}
B 5 -202.5 1077.5 -197.5 1082.5 {name=WD7 dir=in}
B 5 197.5 -2.5 202.5 2.5 {name=DOUT0_0 dir=out}
B 5 197.5 17.5 202.5 22.5 {name=DOUT0_1 dir=out}
B 5 197.5 37.5 202.5 42.5 {name=DOUT0_2 dir=out}
B 5 197.5 57.5 202.5 62.5 {name=DOUT0_3 dir=out}
B 5 197.5 77.5 202.5 82.5 {name=DOUT0_4 dir=out}
B 5 197.5 97.5 202.5 102.5 {name=DOUT0_5 dir=out}
B 5 197.5 117.5 202.5 122.5 {name=DOUT0_6 dir=out}
B 5 197.5 137.5 202.5 142.5 {name=DOUT0_7 dir=out}
B 5 197.5 177.5 202.5 182.5 {name=DOUT1_0 dir=out}
B 5 197.5 197.5 202.5 202.5 {name=DOUT1_1 dir=out}
B 5 197.5 217.5 202.5 222.5 {name=DOUT1_2 dir=out}
B 5 197.5 237.5 202.5 242.5 {name=DOUT1_3 dir=out}
B 5 197.5 257.5 202.5 262.5 {name=DOUT1_4 dir=out}
B 5 197.5 277.5 202.5 282.5 {name=DOUT1_5 dir=out}
B 5 197.5 297.5 202.5 302.5 {name=DOUT1_6 dir=out}
B 5 197.5 317.5 202.5 322.5 {name=DOUT1_7 dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VPWR dir=inout}
B 5 -2.5 1117.5 2.5 1122.5 {name=VGND dir=inout}
T {@symname} -60 520 0 0 0.3 0.3 {}
T {@name} -20 550 0 0 0.3 0.3 {}
