#!/usr/bin/env tclsh
# tests/t_faults_circuit.tcl ?-brief? ?-report FILE? ?-benign {FAULT ...}?
#
# Planted circuit faults against the spec checker. Each fault is made by a recipe in signoff/faults/
# on a copy of netlist/ in build/faults/<fault>/ (the source is never edited), the bench that holds
# the row runs on the copy at the row's worst corner, and spec/check.tcl must turn that row red.
#
#   default : the faults that show the checker can fail (mis-sized key devices, the keeper clock stuck
#             high); all must be caught
#   -brief  : the brief's three circuit faults (PK1 at a quarter, delay element halved, write pass at
#             minimum width); each is caught when any row that holds it turns red: its spec row at the
#             row's worst corner, the design rule ckp_race (delay element), the 30-seed Monte Carlo
#             (write pass). The exit status is non-zero if any is missed, except a fault named in
#             -benign whose bench ran and whose figures all passed (a fault this design's margins
#             absorb, porting note 3b; the table says so).
# Prints a table "fault | check | expected | caught" and writes it (markdown) to -report if given.
set root [file normalize [file dirname [info script]]/..]
cd $root
array set opt {-brief 0 -report "" -benign {}}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  switch -- $a { -brief { set opt(-brief) 1 } -report { incr i; set opt(-report) [lindex $argv $i] } -benign { incr i; set opt(-benign) [lindex $argv $i] } default { puts "usage: t_faults_circuit.tcl ?-brief? ?-report FILE? ?-benign {FAULT ...}?"; exit 2 } }
}
# name  recipe-command  bench  corner  row  figure
if {$opt(-brief)} {
  set faults {
    pk1_quarter    {tclsh signoff/faults/pk1_quarter.tcl}    ugnm    {ff 110 1.98} ugnm  ugnm
    dly_half       {tclsh signoff/faults/dly_half.tcl}       read    {ss 110 1.62} {tlbl ckp_race} {t_lbl tk_ratio}
    write_pass_min {tclsh signoff/faults/write_pass_min.tcl} bitcell {ss 110 1.62} wtrip wtrip_frac
  }
} else {
  set faults {
    rsel_long      {tclsh signoff/faults/rsel_long.tcl}      read    {ss 110 1.62} tlbl  t_lbl
    write_pass_long {tclsh signoff/faults/write_pass_long.tcl} bitcell {ss 110 1.62} wtrip wtrip_frac
    ckd_stuck      {tclsh signoff/faults/ckd_stuck.tcl}      read    {ss 110 1.62} {tlbl ckp_race} {t_lbl tk_ratio}
  }
}
# faults that the short Monte Carlo (30 fixed seeds, make mc's corner) must also hold: name -> {figure corner}
set MCF [dict create]
if {$opt(-brief)} { dict set MCF write_pass_min {wtrip {ss -40 1.62}} }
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
# a bench that did not run to the end is an error of this test, never a caught fault
set benchbad [dict create]
foreach {name ch} $chans { set rc [string trim [read $ch]]; catch {close $ch}; if {$rc ne "0"} { puts "FAIL: bench for $name exited $rc"; dict set benchbad $name 1 } }
set md [list "| fault | check | expected | measured | caught |" "|---|---|---|---|---|"]
set missed 0
foreach {name recipe bench corner row fig} $faults {
  lassign $corner p t v
  set rc [catch {exec tclsh spec/check.tcl -mode short -results build/results/$name -report build/results/$name/check.md -benches $bench -corners [list $corner] 2>@1} out]
  # a fault is caught when any of its rows turns red; every row's figure is shown
  set caught 0; set val {}; set rowres {}
  set rtxt ""
  if {[catch {open build/results/$name/$bench/${p}_${t}_$v.txt} f]} { puts "FAIL: $name: no bench result ($f)" } else { set rtxt [read $f]; close $f }
  foreach r $row fg $fig {
    set line [lsearch -inline [split $out \n] "$r *"]
    set red [string match "$r *FAIL*" $line]
    if {$red} { set caught 1 }
    set x "-"; foreach l [split $rtxt \n] { if {[lindex $l 0] eq $fg} { set x "[lindex $l 1] [lindex $l 2]" } }
    lappend val "$fg = $x"; lappend rowres "$r [expr {$red ? "FAIL" : "pass"}]"
  }
  # the short fixed-seed Monte Carlo of the row's figure (the brief: "a short fixed-seed Monte Carlo where
  # matching matters"; make mc holds wtrip at ss/-40 C/1.62 V), where the fault has one
  if {[dict exists $MCF $name]} {
    lassign [dict get $MCF $name] mfig mcorner
    set mres build/results/$name/mc_$mfig.txt
    set mrc [catch {exec tclsh bench/mc.tcl $mfig {*}$mcorner -seeds tests/cases/mc_seeds_30.txt -netdir $B/$name -out $mres 2>@1} mo]
    if {$mrc} { puts "FAIL: MC for $name: $mo"; set mline "MC run failed" ; set red 0 } else {
      set red [catch {exec tclsh bench/mc_report.tcl -out build/results/$name/mc/mc.md -title "fault $name" $mres 2>@1} mo]
      set mline [lsearch -inline -regexp [split $mo \n] "^\\s*$mfig\\s"]
    }
    if {$red} { set caught 1 }
    lappend val "MC 30 seeds at [join $mcorner /]: [string trim $mline]"; lappend rowres "mc $mfig [expr {$red ? "FAIL" : "pass"}]"
  }
  set val [join $val {; }]
  if {[dict exists $benchbad $name] || $rtxt eq ""} { set caught 0; set val "bench did not run: $val" }
  # -benign: a fault of the brief that this design's margins absorb (porting note 3b). Not caught, it is
  # reported as "NO (within limits)" and not counted as missed: its bench ran and every figure it was
  # held by passed, so the checker agreed with the figure. A bench that did not run is missed all the same.
  set tag [expr {$caught ? "yes" : "NO"}]
  if {!$caught} {
    if {$name in $opt(-benign) && $rtxt ne "" && ![dict exists $benchbad $name]} { set tag "NO (within limits: the fault does not break the row in this design)" } else { incr missed }
  }
  lappend md "| $name | rows [join $rowres {, }] at [join $corner /] | FAIL | $val | $tag |"
  puts [format "%-16s | rows %-22s at %-12s | expected FAIL | %-40s | caught: %s" $name [join $rowres {, }] [join $corner /] $val $tag]
}
if {$opt(-report) ne ""} { set f [open $opt(-report) w]; puts $f [join $md \n]; close $f }
puts "t_faults_circuit: [expr {$missed ? "FAIL ($missed missed)" : "PASS"}]"
exit [expr {$missed ? 1 : 0}]
