* col_periph: one bit column's periphery strip of rf32x8_2r1w (hand-written for the layout cell
* `colstrip`, layout/periph.tcl). It is the periphery of rf_col_ckp (netlist/rf_col.sp) without the
* 32 bitcells: LBL0A/LBL1A are the local bitlines of words 0-15 (upper array), LBL0B/LBL1B those of
* words 16-31 (lower array), WBL the write bitline of all 32 cells. Leaf subckts: netlist/lbl_periph.sp
* (lbl_ckp), netlist/read_path.sp (nand_merge, gbl, outdrv), netlist/drivers.sp (wdrv).
* Port 0's output driver takes GBL0, port 1's takes GB1 (as in rf_col_ckp).
* Clocks per read port p: PRENp (GBL precharge pulse), PCKpA/PCKpB (precharge of the upper / lower LBL),
* CKDpA/CKDpB (their delayed clocks: the keeper NANDs of that LBL).

.subckt col_periph LBL0A LBL1A LBL0B LBL1B WBL PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B WD DOUT0 DOUT1 VPWR VGND
XWD WD WBL VPWR VGND wdrv
XL0A LBL0A PCK0A CKD0A M0 VPWR VGND lbl_ckp
XL0B LBL0B PCK0B CKD0B M0 VPWR VGND lbl_ckp
XN0 LBL0A LBL0B M0 VPWR VGND nand_merge
XG0 M0 GBL0 GB0 PREN0 VPWR VGND gbl
XO0 GBL0 DOUT0 VPWR VGND outdrv
XL1A LBL1A PCK1A CKD1A M1 VPWR VGND lbl_ckp
XL1B LBL1B PCK1B CKD1B M1 VPWR VGND lbl_ckp
XN1 LBL1A LBL1B M1 VPWR VGND nand_merge
XG1 M1 GBL1 GB1 PREN1 VPWR VGND gbl
XO1 GB1 DOUT1 VPWR VGND outdrv
.ends col_periph
