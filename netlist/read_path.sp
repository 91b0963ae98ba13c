* Read path after the LBLs, one bit of one read port.

* two-way static NAND merge: M = NAND(LBL_A, LBL_B); M rises when either LBL falls.
* M also drives the keeper gates of both LBLs.
.subckt nand_merge LBLA LBLB M VPWR VGND
XP1 M LBLA VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XP2 M LBLB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
XN1 M LBLA MN VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 MN LBLB VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends nand_merge

* dynamic global bitline, one-way for 32 words: precharged high while CK is low, pulled low by the
* NAND-merge output M during evaluation; hvt keeper fed back through the GBL inverter (GB = not GBL).
* Footed: the NAND output falls only after the LBLs have been precharged again, so without the clocked
* foot the precharge device would fight the pull-down at the start of every precharge (crowbar).
.subckt gbl M GBL GB CK VPWR VGND
XPRE GBL CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD GBL M GF VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XFT GF CK VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XKP GBL GB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XIP GB GBL VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XIN GB GBL VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gbl

* output latch: transparent while CK is high (evaluate), holds while CK is low (precharge).
* D -> transmission gate -> Y; Z = not Y; clocked inverter Z -> Y closes the loop while CK is low.
* Y and Z are both brought out; the output driver takes the node that gives Q on the pin.
* CKB is the port's inverted clock from the clock buffer (shared by the eight latches).
.subckt rdlatch D Y Z CK CKB VPWR VGND
XTN D CK Y VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP D CKB Y VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XZP Z Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XZN Z Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP1 FP Z VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFP2 Y CK FP VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFN2 Y CKB FN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN1 FN Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends rdlatch

* output driver (inverter) to the macro pin
.subckt outdrv A Y VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends outdrv
