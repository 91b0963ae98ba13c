#!/usr/bin/env tclsh
# tests/t_hand.tcl : the hand analysis runs from a cold cache in under 2 minutes and regenerates
# reports/hand_analysis.md byte for byte.
set root [file normalize [file dirname [info script]]/..]
cd $root
set dir build/tests/hand_cold
file delete -force $dir
set t0 [clock milliseconds]
if {[catch {exec tclsh analysis/hand.tcl $dir $dir/hand_analysis.md 2>@1} out]} { puts "FAIL: hand analysis failed:\n$out"; exit 1 }
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
puts $out
puts "hand analysis from a cold cache: $dt s"
set bad 0
if {$dt > 120} { puts "FAIL: took more than 120 s"; incr bad }
set f [open $dir/hand_analysis.md]; set new [read $f]; close $f
set f [open reports/hand_analysis.md]; set old [read $f]; close $f
if {$new ne $old} {
  puts "FAIL: regenerated report differs from reports/hand_analysis.md:"
  catch {exec diff reports/hand_analysis.md $dir/hand_analysis.md} d; puts [string range $d 0 3000]
  incr bad
}
# the report must carry every section
foreach sec {"LBL capacitance" "pull-down leakage" "Keeper sizing" "T_MAX, the delay element" "timing budget" "Read energy" "Standby leakage" "Bitcell and macro area" "First-milestone decision"} {
  if {[string first $sec $new] < 0} { puts "FAIL: section '$sec' missing"; incr bad }
}
exit [expr {$bad ? 1 : 0}]
