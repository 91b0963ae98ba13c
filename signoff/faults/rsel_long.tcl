# Planted fault: a mis-sized key device, the read select of every cell drawn at six times its length
# (L 0.15 -> 0.9 um): the read stack weakens and the LBL evaluation must fail its limit.
#   tclsh signoff/faults/rsel_long.tcl SRC_NETLIST_DIR DST_DIR
source [file join [file dirname [info script]] lib.tcl]
fault::recipe $argv rf_bitcell_2r1w.sp rf_bitcell_2r1w/XR0S l *6
