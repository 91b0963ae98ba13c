#!/usr/bin/env tclsh
# tests/spec_table.tcl ?spec.tcl? ?brief.md?
# Checks the specification table against the customer's brief:
#  - every line of the brief's "Specification:" list has exactly one row, and no row is extra;
#  - each row's brief_limit is the figure written in the brief's line;
#  - a project limit that differs from the brief's carries a reason;
#  - fields are complete and conditions use only the 27 PVT points.
# Prints one line per problem and "spec_table: PASS|FAIL"; exits 1 on any problem.

set here [file dirname [file normalize [info script]]]
set specfile [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$here/../spec/spec.tcl"}]
set brief    [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$here/../../shared/brief/customer_brief.md"}]

set bad 0
proc problem {msg} { global bad; incr bad; puts "spec_table: $msg" }

if {![file readable $brief]} { puts "spec_table: cannot read the brief $brief"; exit 1 }
if {[catch {source $specfile} err]} { puts "spec_table: cannot source $specfile: $err"; exit 1 }

# the brief's specification lines: "> - text" after "Specification:" up to the first non-list line
set f [open $brief]; set lines [split [read $f] \n]; close $f
set blines {}; set on 0
foreach l $lines {
  set t [string trim [regsub {^>\s?} $l {}]]
  if {$t eq "Specification:"} { set on 1; continue }
  if {$on} {
    if {[regexp {^- (.*)$} $t -> item]} { lappend blines [string trim $item] } elseif {$t ne ""} { break }
  }
}
if {[llength $blines] == 0} { problem "no specification lines found in the brief"; }

set required {id brief figure bench cond kind brief_limit limit unit reason note}
set ids {}
foreach r $SPEC {
  foreach k $required { if {![dict exists $r $k]} { problem "row [expr {[dict exists $r id] ? [dict get $r id] : "?"}] lacks field $k" } }
  if {![dict exists $r id]} continue
  set id [dict get $r id]
  if {$id in $ids} { problem "duplicate row $id" }
  lappend ids $id
  foreach k {kind cond brief limit brief_limit reason note} { if {![dict exists $r $k]} { continue } }
  set kind [dict get $r kind]
  if {$kind ni {min max range}} { problem "row $id: kind '$kind' is not min, max or range" }
  foreach c [dict get $r cond] {
    lassign $c p t v
    if {$c eq {- - -}} continue
    if {$p ne "*" && $p ni $SPEC_PROCESSES} { problem "row $id: process '$p' is not a spec corner" }
    if {$t ne "*" && $t ni $SPEC_TEMPS} { problem "row $id: temperature '$t' is not a spec corner" }
    if {$v ne "*" && $v ni $SPEC_VDDS} { problem "row $id: VDD '$v' is not a spec corner" }
  }
  # the brief's line for this row
  set bl [dict get $r brief]
  set hit [lsearch -exact $blines $bl]
  if {$hit < 0} { problem "row $id: its brief line '$bl' is not in the brief"; continue }
  # the brief's figure, read from the brief's own text
  if {$kind eq "range"} {
    if {![regexp {([0-9.]+)\s*V\s*\+-\s*([0-9.]+)\s*%} $bl -> vn pc]} { problem "row $id: no 'V +-%' figure in '$bl'"; continue }
    set want [list [format %.2f [expr {$vn*(1-$pc/100.0)}]] [format %.2f [expr {$vn*(1+$pc/100.0)}]]]
    set have [lmap x [dict get $r brief_limit] {format %.2f $x}]
  } else {
    if {![regexp {at (?:most|least) ([0-9.]+)|^([0-9.]+)} $bl -> a b]} { problem "row $id: no figure in '$bl'"; continue }
    set want [expr {$a ne "" ? $a : $b}]
    set have [dict get $r brief_limit]
    if {![string is double -strict $have]} { problem "row $id: brief_limit '$have' is not a number"; continue }
  }
  if {$kind ne "range" && $want != $have} { problem "row $id: brief_limit $have differs from the brief's figure $want" }
  if {$kind eq "range" && $want ne $have} { problem "row $id: brief_limit {$have} differs from the brief's {$want}" }
  set lim [dict get $r limit]
  if {$lim ne [dict get $r brief_limit] && [string trim [dict get $r reason]] eq ""} {
    problem "row $id: limit $lim differs from the brief's [dict get $r brief_limit] without a reason"
  }
  if {[string trim [dict get $r note]] eq ""} { problem "row $id: empty note" }
}
foreach bl $blines {
  set n 0
  foreach r $SPEC { if {[dict exists $r brief] && [dict get $r brief] eq $bl} { incr n } }
  if {$n != 1} { problem "brief line '$bl' has $n rows (want 1)" }
}
if {[llength $SPEC] != [llength $blines]} { problem "[llength $SPEC] rows for [llength $blines] brief lines" }
puts "spec_table: [llength $SPEC] rows, [llength $blines] brief lines"
puts "spec_table: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
