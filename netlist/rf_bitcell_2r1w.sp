* rf_bitcell_2r1w -- 2-read / 1-write register-file bitcell, 11 devices (SKY130, logic rules)
*  latch      : two cross-coupled inverters, nfet_01v8 pull-downs, pfet_01v8_hvt pull-ups
*               (hvt: a standard pfet off in standby leaks ~120x more at ff/110 C)
*  write port : single write bitline WBL. Q side: pass nfet WBL -> Q (gate WWL).
*               QB side: matched WWL nfet in series with a WBL-gated nfet, pulls QB low when WBL = 1.
*  read port 0: select nfet_01v8 (RS0) over data nfet_01v8_lvt gated by Q  -> LBL0 falls when Q = 1
*  read port 1: select nfet_01v8 (RS1) over data nfet_01v8_lvt gated by QB -> LBL1 falls when Q = 0
.subckt rf_bitcell_2r1w WBL WWL RS0 RS1 LBL0 LBL1 VPWR VGND
XPU1 QB Q VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD1 QB Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPU2 Q QB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD2 Q QB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWP WBL WWL Q VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XWS1 QB WWL WS VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWS2 WS WBL VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR0S LBL0 RS0 R0 VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XR0D R0 Q VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XR1S LBL1 RS1 R1 VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XR1D R1 QB VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends rf_bitcell_2r1w
