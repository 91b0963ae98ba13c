#!/usr/bin/env tclsh
# tests/summary.tcl RESDIR NAME... : one line per test, then "N passed, N failed".
# A test without a result file counts as failed (it did not run to the end).
set resdir [lindex $argv 0]
set pass 0; set fail 0; set total 0.0
foreach n [lrange $argv 1 end] {
  set r "$resdir/$n.res"
  if {[file readable $r]} {
    set f [open $r]; lassign [read $f] st dt; close $f
  } else { set st FAIL; set dt - }
  if {$st eq "PASS"} { incr pass } else { incr fail; puts "failed: $n (log: $resdir/$n.log)" }
}
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
