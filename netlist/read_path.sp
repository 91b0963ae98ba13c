* Read path after the LBLs, one bit of one read port.

* two-way static NAND merge: M = NAND(LBL_A, LBL_B); M rises when either LBL falls.
* M also drives the keeper gates of both LBLs.
.subckt nand_merge LBLA LBLB M VPWR VGND
XP1 M LBLA VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XP2 M LBLB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XN1 M LBLA MN VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 MN LBLB VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends nand_merge

* dynamic global bitline, one-way for 32 words, with its hold latch. It is precharged by a pulse at the
* start of each evaluation (PREN low from the rising read clock until the accessed LBL half's precharge
* clock has risen: drivers.sp gblpre), then pulled low by the NAND-merge output M. Through the following
* precharge phase, and in standby, GBL holds its value: the pfet keeper (gate GB) holds a 1, the nfet
* keeper (gate GB) a 0. GBL and GB therefore carry the read data until the next evaluation, and no output
* latch is needed. The pull-down and the nfet keeper each have a foot clocked by PREN: during the pulse
* neither can fight the precharge, even with slow edges at the end of the pulse (by design M is still low
* then: gblpre). The precharge device is off in standby (clock parked low), so it is an hvt pfet.
.subckt gbl M GBL GB PREN VPWR VGND
XPRE GBL PREN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPD GBL M KN VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XFT KN PREN VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XKN GBL GB KN2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN2 KN2 PREN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP GBL GB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
XIP GB GBL VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XIN GB GBL VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gbl

* output driver (inverter) to the macro pin: port 0 takes GBL (DOUT = not GBL = Q), port 1 takes GB
* (port 1 senses QB: DOUT = GBL = Q)
.subckt outdrv A Y VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends outdrv
