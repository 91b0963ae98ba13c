#!/usr/bin/env tclsh
# tests/t_spec_faults.tcl : the spec-table check must fail on each planted fault.
# Each fault is a copy of spec/spec.tcl in build/ with one change; the source is never edited.
set root [file normalize [file dirname [info script]]/..]
cd $root
set brief $env(SHARED)/brief/customer_brief.md
set f [open spec/spec.tcl]; set src [read $f]; close $f
file mkdir build/tests/spec_faults
# name  {regexp  replacement}
set faults {
  row_missing      {{\{id ugnm brief.*?\}\}\n} {}}
  limit_no_reason  {{brief_limit 600 limit 600} {brief_limit 600 limit 700}}
  brief_wrong      {{brief_limit 250 limit 250} {brief_limit 200 limit 200}}
  bad_corner       {{cond \{\{ff 110 \*\}\} kind max} {cond {{ff 125 *}} kind max}}
}
set bad 0
# the clean table must pass
if {[catch {exec tclsh tests/spec_table.tcl spec/spec.tcl $brief} out]} { puts "FAIL: clean table fails:\n$out"; exit 1 }
foreach {name sub} $faults {
  lassign $sub re rep
  set n [regsub $re $src $rep mod]
  if {$n != 1} { puts "FAIL: fault $name could not be planted"; incr bad; continue }
  set p build/tests/spec_faults/$name.tcl
  set f [open $p w]; puts -nonewline $f $mod; close $f
  set rc [catch {exec tclsh tests/spec_table.tcl $p $brief} out]
  puts [format "%-16s %s" $name [expr {$rc ? "caught" : "MISSED"}]]
  if {!$rc} { incr bad }
}
exit [expr {$bad ? 1 : 0}]
