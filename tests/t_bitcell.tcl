#!/usr/bin/env tclsh
# tests/t_bitcell.tcl : bench/bitcell.tcl at tt 27 1.80 prints every figure numeric and in a sane
# range; it refuses (exit 2) an unknown corner, a folder without the cell, and a cell without a latch.
set root [file normalize [file dirname [info script]]/..]
cd $root
set bad 0
proc fail {msg} { global bad; puts "FAIL: $msg"; incr bad }

set rc [catch {exec tclsh bench/bitcell.tcl tt 27 1.80 2>@1} out]
puts $out
if {$rc} { fail "bench exited with an error" }
set need {snm_hold snm_lobe_a snm_lobe_b wtrip0_frac wtrip1_frac wtrip_frac wtrip0_v wtrip1_v write_ok}
set got {}
foreach l [split $out \n] { if {[llength $l] >= 2} { dict set got [lindex $l 0] [lindex $l 1] } }
foreach k $need {
  if {![dict exists $got $k]} { fail "figure $k missing"; continue }
  if {![string is double -strict [dict get $got $k]]} { fail "figure $k is not numeric: [dict get $got $k]" }
}
proc range {k lo hi} {
  global got
  if {[dict exists $got $k] && [string is double -strict [dict get $got $k]]} {
    set v [dict get $got $k]
    if {$v < $lo || $v > $hi} { fail "$k = $v outside \[$lo, $hi\]" }
  }
}
range snm_hold 50 900
range snm_lobe_a 50 900
range snm_lobe_b 50 900
foreach k {wtrip0_frac wtrip1_frac wtrip_frac} { range $k 0 1 }
range wtrip0_v 0 1.8
range wtrip1_v 0 1.8
range write_ok 1 1

# refusals, all before any simulation
set tmp build/tests/t_bitcell; file delete -force $tmp; file mkdir $tmp/empty $tmp/nolatch
foreach {args what} [list {xx 27 1.80} "unknown corner" [list tt 27 1.80 -netdir $tmp/empty] "missing cell netlist"] {
  set rc [catch {exec tclsh bench/bitcell.tcl {*}$args 2>@1} o]
  if {!$rc || [lindex $::errorCode 0] ne "CHILDSTATUS" || [lindex $::errorCode 2] != 2} { fail "$what: expected exit 2, got: $o" }
}
foreach f [glob netlist/*.sp] { file copy -force $f $tmp/nolatch }
set f [open netlist/rf_bitcell_2r1w.sp]; set t [read $f]; close $f
set f [open $tmp/nolatch/rf_bitcell_2r1w.sp w]; puts $f [regsub -all {\mQB\M} $t QX]; close $f
set rc [catch {exec tclsh bench/bitcell.tcl tt 27 1.80 -netdir $tmp/nolatch 2>@1} o]
if {!$rc || [lindex $::errorCode 2] != 2 || ![string match *QB* $o]} { fail "cell without QB: expected exit 2 naming QB, got: $o" }

puts "t_bitcell: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
