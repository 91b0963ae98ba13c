* Drivers of the macro. Every pfet that is off in standby is pfet_01v8_hvt.

* clock buffer per port: pin -> two inverters -> internal clock CK (in phase with the pin); the first
* stage's output CKB (inverted clock) also serves the output latches
.subckt ckbuf A CK CKN VPWR VGND
XP1 CKN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=4.2 l=0.15
XN1 CKN A VGND VGND sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
XP2 CK CKN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=16.8 l=0.15
XN2 CK CKN VGND VGND sky130_fd_pr__nfet_01v8 w=8.4 l=0.15
.ends ckbuf

* row driver: final decode of the predecoded lines with the port clock, RS = PA & PB & CK
* (NAND3 + inverter), drives the 8 cells of a row
.subckt rowdrv PA PB CK RS VPWR VGND
XP1 RSN PA VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 RSN PB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 RSN CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 RSN PA N1 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 N1 PB N2 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN3 N2 CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XIP RS RSN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
XIN RS RSN VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends rowdrv

* write driver per column: WD -> two inverters -> WBL (WBL follows WD; WD is low when not writing)
.subckt wdrv WD WBL VPWR VGND
XP1 WDN WD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN1 WDN WD VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 WBL WDN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
XN2 WBL WDN VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends wdrv

* delay element: 6 inverters, in phase with the clock; CKD -> the 16 keeper NANDs of the port.
* Five L = 0.25 stages (standard pfet: they track the LBL path over the corners, the hvt pfet does not)
* and the CKD driver (L = 0.18: 7 nA/um off at FF, 110 C), sized for the CKD load: a minimum L = 0.25
* last stage took ~0.6 ns into it at SS and put T_keeper at 2 T_MAX instead of the design point.
* Stage count and sizes from the T_keeper/T_MAX bench (bench/read.tcl tk_ratio, reports/spec_check.md).
.subckt dly A Y VPWR VGND
XP1 D1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN1 D1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2 D2 D1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN2 D2 D1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP3 D3 D2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN3 D3 D2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP4 D4 D3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN4 D4 D3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP5 D5 D4 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN5 D5 D4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP6 Y D5 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.18
XN6 Y D5 VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
.ends dly
