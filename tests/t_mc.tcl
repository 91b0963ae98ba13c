#!/usr/bin/env tclsh
# tests/t_mc.tcl : the mismatch Monte Carlo (bench/mc.tcl, bench/mc_report.tcl).
#  (1) repeatability: seeds 7 8 9 7 over 2 jobs (seed 7 runs first in one ngspice session and second
#      in the other): both seed-7 samples are identical to the digit (value and parts), seeds 8 and
#      9 differ from 7. Figures snm and wtrip (ss -40 1.62).
#  (2) the MC decks are the benches' circuits: with -mm 0 (no mismatch) the snm and wtrip samples
#      equal bench/bitcell.tcl's snm_hold and wtrip_frac at the same corner.
#  (3) a planted fault fails the MC check: signoff/faults/write_pass_min.tcl (bitcell write pass XWP
#      cut from w 0.63 to 0.42). Nominally (-mm 0) it still meets the wtrip limit, but the 30-seed
#      wtrip MC must fail bench/mc_report.tcl (exit 1), while the same MC on the real netlist passes.
# Last line: t_mc: PASS|FAIL
set root [file normalize [file dirname [info script]]/..]
cd $root
set bad 0
proc fail {msg} { global bad; puts "FAIL: $msg"; incr bad }
proc readres {file} {
  set d {}
  set f [open $file]
  foreach l [split [read $f] \n] {
    if {[lindex $l 0] eq "sample"} { dict lappend d samples [lrange $l 1 2] }
    if {[lindex $l 0] eq "detail"} { dict lappend d detail.[lindex $l 1] [lrange $l 2 3] }
    if {[lindex $l 0] in {mean sigma m3s nfail n}} { dict set d [lindex $l 0] [lindex $l 1] }
  }
  close $f
  return $d
}
set tmp $root/build/tests/t_mc
file delete -force $tmp; file mkdir $tmp
set corner {ss -40 1.62}

# ---- (1) same seed twice -> same figure; another seed -> another figure
set f [open $tmp/seeds_rep.txt w]; puts $f "# repeat test\n7\n8\n9\n7"; close $f
foreach fig {snm wtrip} {
  if {[catch {exec tclsh bench/mc.tcl $fig {*}$corner -seeds $tmp/seeds_rep.txt -jobs 2 -out $tmp/rep_$fig.txt 2>@1} o]} {
    fail "$fig repeat run failed: $o"; continue
  }
  set d [readres $tmp/rep_$fig.txt]
  set s [dict get $d samples]
  puts "$fig samples: $s"
  lassign $s a b c e
  if {[lindex $a 0] != 7 || [lindex $e 0] != 7} { fail "$fig: sample order not that of the seeds file: $s"; continue }
  if {![string is double -strict [lindex $a 1]]} { fail "$fig: seed 7 not measured: $a" }
  if {[lindex $a 1] ne [lindex $e 1]} { fail "$fig: seed 7 gave [lindex $a 1] and [lindex $e 1]" }
  foreach x [list $b $c] { if {[lindex $x 1] eq [lindex $a 1]} { fail "$fig: seed [lindex $x 0] gave the same value as seed 7 ([lindex $a 1])" } }
  set d7 [dict get $d detail.7]
  set n7 [llength $d7]
  if {$n7 != 4 || [lrange $d7 0 1] ne [lrange $d7 2 3]} { fail "$fig: seed 7 parts differ between its two runs: $d7" }
}

# ---- (2) -mm 0 equals the nominal bench
if {[catch {exec tclsh bench/bitcell.tcl {*}$corner -out $tmp/bitcell_nom.txt 2>@1} o]} { fail "bitcell bench failed: $o" }
set nom {}
if {[file exists $tmp/bitcell_nom.txt]} {
  set f [open $tmp/bitcell_nom.txt]; foreach l [split [read $f] \n] { if {[llength $l] >= 2} { dict set nom [lindex $l 0] [lindex $l 1] } }; close $f
}
set f [open $tmp/seeds_one.txt w]; puts $f 1; close $f
foreach {fig key fmt} {snm snm_hold %.1f wtrip wtrip_frac %.3f} {
  if {[catch {exec tclsh bench/mc.tcl $fig {*}$corner -seeds $tmp/seeds_one.txt -mm 0 -out $tmp/nomm_$fig.txt 2>@1} o]} { fail "$fig -mm 0 failed: $o"; continue }
  set v [lindex [lindex [dict get [readres $tmp/nomm_$fig.txt] samples] 0] 1]
  set b [expr {[dict exists $nom $key] ? [dict get $nom $key] : "?"}]
  puts "$fig without mismatch: $v (bench/bitcell.tcl $key $b)"
  if {![string is double -strict $v] || ![string is double -strict $b] || [format $fmt $v] != $b} { fail "$fig -mm 0 sample $v does not equal the bench's $key $b" }
}

# ---- (3) planted fault: write pass cut to minimum width
set fd $tmp/fault_write_pass_min
if {[catch {exec tclsh signoff/faults/write_pass_min.tcl netlist $fd 2>@1} o]} {
  fail "fault recipe write_pass_min refused or failed: $o"
} else {
  puts $o
  set seeds tests/cases/mc_seeds_30.txt
  # nominal: the fault alone does not break the limit (it is a mismatch failure)
  if {[catch {exec tclsh bench/mc.tcl wtrip {*}$corner -seeds $tmp/seeds_one.txt -mm 0 -netdir $fd -out $tmp/fault_nomm.txt 2>@1} o]} { fail "fault -mm 0 run failed: $o" }
  set fn [lindex [lindex [dict get [readres $tmp/fault_nomm.txt] samples] 0] 1]
  puts "fault, no mismatch: wtrip_frac $fn"
  foreach {tag nd want} [list good netlist 0 fault $fd 1] {
    if {[catch {exec tclsh bench/mc.tcl wtrip {*}$corner -seeds $seeds -netdir $nd -out $tmp/wtrip_$tag.txt 2>@1} o]} { fail "$tag wtrip MC failed: $o"; continue }
    set rc [catch {exec tclsh bench/mc_report.tcl -out $tmp/report_$tag/mc.md -title "t_mc $tag" $tmp/wtrip_$tag.txt 2>@1} o]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    puts "$tag: [lindex [split $o \n] 0] (mc_report exit $code)"
    if {$code != $want} { fail "$tag: mc_report exit $code, expected $want" }
  }
  if {[string is double -strict $fn] && $fn < 0.2} { puts "note: the fault already fails without mismatch ($fn)" }
}

puts "t_mc: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
