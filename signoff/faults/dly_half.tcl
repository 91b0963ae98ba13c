# Planted fault (brief): the delay element halved, so PK2 turns on early and fights the evaluation.
# The six-inverter chain is replaced by its first three stages and one minimum inverter (an odd
# count would invert the delayed clock): overlay signoff/faults/dly_half.sp.
#   tclsh signoff/faults/dly_half.tcl SRC_NETLIST_DIR DST_DIR
source [file join [file dirname [info script]] lib.tcl]
if {[llength $argv] != 2} { puts stderr "usage: tclsh [info script] SRC_NETLIST_DIR DST_DIR"; exit 2 }
if {[catch {fault::replace_subckt {*}$argv drivers.sp dly [file join [file dirname [info script]] dly_half.sp]} err]} { puts stderr $err; exit 2 }
