* planted fault overlay: the delay element halved. Of the three L = 0.25 inverters that set the delay,
* one is kept, then the CKD driver as in netlist/drivers.sp (two stages: the polarity is kept); the
* element has about half its delay.
.subckt dly A Y VPWR VGND
XP1 D1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN1 D1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP4 Y D1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.18
XN4 Y D1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
.ends dly
