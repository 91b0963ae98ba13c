# Planted fault: write pass device XWP of the bitcell cut to minimum width (w = 0.42 um).
#   tclsh signoff/faults/write_pass_min.tcl SRC_NETLIST_DIR DST_DIR     (exit 0 done, 2 refused)
# The cell carries XWP w=0.63 (write margin under mismatch at ss/110 C/1.62 V); this recipe cuts
# it back to the minimum 0.42 um.
# Nominal wtrip_frac at ss/110 C/1.62 V: 0.317 with 0.63, 0.246 with 0.42 (bench/bitcell.tcl).
source [file join [file dirname [info script]] lib.tcl]
fault::recipe $argv rf_bitcell_2r1w.sp rf_bitcell_2r1w/XWP w 0.42
