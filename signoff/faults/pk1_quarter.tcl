# Planted fault (brief): the fixed keeper PK1 shrunk to a quarter. PK1 is at the minimum width
# (0.42 um), so a quarter of its strength is made with four times its length (W/L / 4).
#   tclsh signoff/faults/pk1_quarter.tcl SRC_NETLIST_DIR DST_DIR
source [file join [file dirname [info script]] lib.tcl]
fault::recipe $argv lbl_periph.sp lbl_ckp/XPK1 l *4
