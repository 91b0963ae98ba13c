* Local-bitline periphery (one LBL of 16 cells): precharge and keepers. The 16 cells are the
* bitcells' read stacks on LBL. CK is the internal read clock (high = evaluate, low = precharge).
* KG is the NAND-merge output (the keepers' feedback). Keepers are pfet_01v8_hvt, one length.

* standard keeper PK0
.subckt lbl_pk0 LBL CK KG VPWR VGND
XPRE LBL CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPK0 LBL KG VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.55
.ends lbl_pk0

* conditional keeper: PK1 fixed, PK2 on after T_keeper only if LBL is still high.
* CKD is the delayed clock from the delay element; K2 = NAND(LBL, CKD) drives PK2.
* W(PK1) + W(PK2) = W(PK0); lambda = W(PK1)/W(PK2) = 0.42/0.42 (reports/hand_analysis.md, section 4)
.subckt lbl_ckp LBL CK CKD KG VPWR VGND
XPRE LBL CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPK1 LBL KG VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
XPK2 LBL K2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.55
XKNP1 K2 LBL VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKNP2 K2 CKD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKNN1 K2 LBL KN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKNN2 KN CKD VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lbl_ckp
