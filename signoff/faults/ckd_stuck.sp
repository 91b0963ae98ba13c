* planted fault overlay: the keeper clock stuck high (its input to each keeper NAND tied to VPWR, as a
* short of the CKD line to the supply would do). The keeper NAND becomes an inverter of the LBL: PK2 is on
* whenever its LBL is high, from the start of every evaluation, and fights the discharge. The design rule
* ckp_race must catch it (PK2's gate never falls after the clock: T_keeper cannot be measured).
.subckt lbl_ckp LBL CK CKD KG VPWR VGND
XPRE LBL CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPK1 LBL KG VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
XPK2 LBL K2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
XKNP1 K2 LBL VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKNP2 K2 VPWR VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKNN1 K2 LBL KN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKNN2 KN VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lbl_ckp
