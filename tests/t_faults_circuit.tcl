#!/usr/bin/env tclsh
# tests/t_faults_circuit.tcl ?-brief? ?-report FILE?
#
# Planted circuit faults against the spec checker. Each fault is made by a recipe in signoff/faults/
# on a copy of netlist/ in build/faults/<fault>/ (the source is never edited), the bench that holds
# the row runs on the copy at the row's worst corner, and spec/check.tcl must turn that row red.
#
#   default : the faults that show the checker can fail (mis-sized key devices); all must be caught
#   -brief  : the brief's three circuit faults (PK1 at a quarter, delay element halved, write pass at
#             minimum width); the table says for each whether the nominal spec check catches it, with
#             the figure it measured. The exit status is non-zero if any is missed.
# Prints a table "fault | check | expected | caught" and writes it (markdown) to -report if given.
set root [file normalize [file dirname [info script]]/..]
cd $root
array set opt {-brief 0 -report ""}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  switch -- $a { -brief { set opt(-brief) 1 } -report { incr i; set opt(-report) [lindex $argv $i] } default { puts "usage: t_faults_circuit.tcl ?-brief? ?-report FILE?"; exit 2 } }
}
# name  recipe-command  bench  corner  row  figure
if {$opt(-brief)} {
  set faults {
    pk1_quarter    {tclsh signoff/faults/pk1_quarter.tcl}    ugnm    {ff 110 1.98} ugnm  ugnm
    dly_half       {tclsh signoff/faults/dly_half.tcl}       read    {ss 110 1.62} tlbl  t_lbl
    write_pass_min {tclsh signoff/faults/write_pass_min.tcl} bitcell {ss 110 1.62} wtrip wtrip_frac
  }
} else {
  set faults {
    rsel_long      {tclsh signoff/faults/rsel_long.tcl}      read    {ss 110 1.62} tlbl  t_lbl
    write_pass_long {tclsh signoff/faults/write_pass_long.tcl} bitcell {ss 110 1.62} wtrip wtrip_frac
  }
}
set B build/faults
file mkdir $B
# make the fault folders, then run the benches in parallel
set chans {}
foreach {name recipe bench corner row fig} $faults {
  file delete -force $B/$name build/results/$name
  if {[catch {exec {*}$recipe netlist $B/$name 2>@1} out]} { puts "FAIL: recipe $name: $out"; exit 1 }
  puts $out
  lassign $corner p t v
  set res build/results/$name/$bench/${p}_${t}_$v.txt
  file mkdir [file dirname $res]
  set cmd "tclsh bench/$bench.tcl $p $t $v -netdir $B/$name -out $res"
  if {$bench eq "read"} { append cmd " -variants ckp" }
  lappend chans $name [open "|sh -c {$cmd > $res.log 2>&1; echo \$?}" r]
}
foreach {name ch} $chans { set rc [string trim [read $ch]]; catch {close $ch}; if {$rc ne "0"} { puts "FAIL: bench for $name exited $rc" } }
set md [list "| fault | check | expected | measured | caught |" "|---|---|---|---|---|"]
set missed 0
foreach {name recipe bench corner row fig} $faults {
  lassign $corner p t v
  set rc [catch {exec tclsh spec/check.tcl -mode short -results build/results/$name -report build/results/$name/check.md -benches $bench -corners [list $corner] 2>@1} out]
  set line [lsearch -inline [split $out \n] "$row *"]
  set caught [expr {[string match "$row *FAIL*" $line]}]
  set val "-"
  set f [open build/results/$name/$bench/${p}_${t}_$v.txt]; foreach l [split [read $f] \n] { if {[lindex $l 0] eq $fig} { set val "[lindex $l 1] [lindex $l 2]" } }; close $f
  if {!$caught} { incr missed }
  lappend md "| $name | spec row $row at [join $corner /] | FAIL | $fig = $val | [expr {$caught ? "yes" : "NO"}] |"
  puts [format "%-16s | spec row %-5s at %-12s | expected FAIL | %-22s | caught: %s" $name $row [join $corner /] "$fig = $val" [expr {$caught ? "yes" : "NO"}]]
}
if {$opt(-report) ne ""} { set f [open $opt(-report) w]; puts $f [join $md \n]; close $f }
puts "t_faults_circuit: [expr {$missed ? "FAIL ($missed missed)" : "PASS"}]"
exit [expr {$missed ? 1 : 0}]
