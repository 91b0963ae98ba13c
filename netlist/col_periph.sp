* col_periph: one bit column's periphery strip of rf32x8_2r1w (hand-written for the layout cell
* `colstrip`, layout/periph.tcl). It is the periphery of rf_col_ckp (netlist/rf_col.sp) without the
* 32 bitcells: LBL0A/LBL1A are the local bitlines of words 0-15 (upper array), LBL0B/LBL1B those of
* words 16-31 (lower array), WBL the write bitline of all 32 cells. Leaf subckts: netlist/lbl_periph.sp
* (lbl_ckp), netlist/read_path.sp (nand_merge, gbl, rdlatch, outdrv), netlist/drivers.sp (wdrv).
* Port 0's output driver takes Z0, port 1's takes Y1 (as in rf_col_ckp).

.subckt col_periph LBL0A LBL1A LBL0B LBL1B WBL CK0 CKB0 CKD0 CK1 CKB1 CKD1 WD DOUT0 DOUT1 VPWR VGND
XWD WD WBL VPWR VGND wdrv
XL0A LBL0A CK0 CKD0 M0 VPWR VGND lbl_ckp
XL0B LBL0B CK0 CKD0 M0 VPWR VGND lbl_ckp
XN0 LBL0A LBL0B M0 VPWR VGND nand_merge
XG0 M0 GBL0 GB0 CK0 VPWR VGND gbl
XR0 GB0 Y0 Z0 CK0 CKB0 VPWR VGND rdlatch
XO0 Z0 DOUT0 VPWR VGND outdrv
XL1A LBL1A CK1 CKD1 M1 VPWR VGND lbl_ckp
XL1B LBL1B CK1 CKD1 M1 VPWR VGND lbl_ckp
XN1 LBL1A LBL1B M1 VPWR VGND nand_merge
XG1 M1 GBL1 GB1 CK1 VPWR VGND gbl
XR1 GB1 Y1 Z1 CK1 CKB1 VPWR VGND rdlatch
XO1 Y1 DOUT1 VPWR VGND outdrv
.ends col_periph
