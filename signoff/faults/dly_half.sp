* planted fault overlay: the delay element halved. The first three of the six L = 0.25 inverters are
* kept and one minimum inverter restores the polarity, so the chain has about half its delay.
.subckt dly A Y VPWR VGND
XP1 D1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN1 D1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2 D2 D1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN2 D2 D1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP3 D3 D2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN3 D3 D2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP4 Y D3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN4 Y D3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends dly
