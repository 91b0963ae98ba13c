#!/usr/bin/env tclsh
# tests/runtest.tcl RESDIR NAME CMD...
# Runs one test command through sh, logs its output to RESDIR/NAME.log and writes
# RESDIR/NAME.res ("PASS|FAIL seconds"). Always exits 0 so that make goes on with the
# other tests; tests/summary.tcl turns the results into the exit status.
lassign $argv resdir name
set cmd [join [lrange $argv 2 end] " "]
file mkdir $resdir
set log "$resdir/$name.log"
set t0 [clock milliseconds]
set rc [catch {exec sh -c $cmd >& $log} err]
set dt [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
set st [expr {$rc ? "FAIL" : "PASS"}]
set f [open "$resdir/$name.res" w]; puts $f "$st $dt"; close $f
puts [format "%-4s %-28s %7ss  (log: %s)" $st $name $dt $log]
if {$rc} {
  set f [open $log]; set txt [split [string trimright [read $f]] \n]; close $f
  foreach l [lrange $txt end-9 end] { puts "     | $l" }
}
exit 0
