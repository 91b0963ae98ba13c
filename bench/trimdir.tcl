#!/usr/bin/env tclsh
# bench/trimdir.tcl OUTDIR
# The schematic netlist folder of the trimmed 16-word macro rf16x8_2r1w (the pattern test's and the
# co-simulation's array: 8 words above and 8 below the periphery strip, PA0..PA1): netlist/'s leaf
# files, with rf_col.sp and the macro written by bench/gen_col.tcl / bench/gen_macro.tcl -words 16.
# Written to OUTDIR.tmp and renamed, so a failure leaves no half-written folder.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: tclsh bench/trimdir.tcl OUTDIR"; exit 2 }
set out [file normalize $out]
set tmp $out.tmp
file delete -force $tmp; file mkdir $tmp
foreach f [glob $root/netlist/*.sp] {
  if {[file tail $f] in {rf_col.sp rf32x8_2r1w.sp lbl16.sp}} continue
  file copy $f $tmp/
}
exec tclsh $root/bench/gen_col.tcl $tmp/rf_col.sp -words 16
exec tclsh $root/bench/gen_macro.tcl $tmp/rf16x8_2r1w.sp -words 16
file delete -force $out
file rename $tmp $out
