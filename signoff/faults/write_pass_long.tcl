# Planted fault: a mis-sized key device, the write pass XWP drawn at six times its length
# (L 0.15 -> 0.9 um): the write trip must fail its limit at ss/110 C/1.62 V.
#   tclsh signoff/faults/write_pass_long.tcl SRC_NETLIST_DIR DST_DIR
source [file join [file dirname [info script]] lib.tcl]
fault::recipe $argv rf_bitcell_2r1w.sp rf_bitcell_2r1w/XWP l *6
