# Planted fault (brief): the delay element halved, so PK2 turns on early and fights the evaluation.
# The three L = 0.25 stages are cut to the first one, followed by the CKD driver (two stages, so the
# delayed clock keeps its polarity): overlay signoff/faults/dly_half.sp.
#   tclsh signoff/faults/dly_half.tcl SRC_NETLIST_DIR DST_DIR
source [file join [file dirname [info script]] lib.tcl]
if {[llength $argv] != 2} { puts stderr "usage: tclsh [info script] SRC_NETLIST_DIR DST_DIR"; exit 2 }
if {[catch {fault::replace_subckt {*}$argv drivers.sp dly [file join [file dirname [info script]] dly_half.sp]} err]} { puts stderr $err; exit 2 }
