#!/usr/bin/env tclsh
# tests/t_rtl.tcl -- controller unit tests (run from the repo root: tclsh tests/t_rtl.tcl)
#   1. tests/pattern.tcl accepts tests/cases/pattern_*.txt and rejects every
#      tests/cases/bad_pattern_*.txt with one "pattern: FILE:LINE: ..." line holding its "# expect:" text
#   2. verilator --lint-only -Wall on rtl/rf_ctrl.v (WORDS 32 and 64)
#   3. Icarus: tb_rf_ctrl and tb_rf_pattern (WORDS 32 and 64) must print their PASS line
#      and no FAIL/ERROR line
#   4. planted faults (tests/cases/rf_predec_fault_swap.v overlay, tb FAULT_* defines) must FAIL
#      with the expected message; the affected addresses/reads are reported
# Builds go to build/rtl/. Last line "t_rtl: PASS" or "t_rtl: FAIL"; exit 0/1.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set B build/rtl
file mkdir $B
set t0 [clock milliseconds]
set nfail 0
source [file join [file dirname [info script]] result.tcl]
proc run {args} {   ;# -> {rc output}
  set rc [catch {exec {*}$args 2>@1} out]
  regsub {\n?child process exited abnormally$} $out "" out
  return [list $rc $out]
}

# ---- 1. pattern files
foreach f [lsort [glob tests/cases/pattern_*.txt]] {
  lassign [run tclsh tests/pattern.tcl check $f] rc out
  result [expr {$rc == 0}] "pattern accepted: $f"
}
foreach f [lsort [glob tests/cases/bad_pattern_*.txt]] {
  set fh [open $f]; regexp -line {^# expect: (.*)$} [read $fh] -> exp; close $fh
  lassign [run tclsh tests/pattern.tcl check $f] rc out
  set ok [expr {$rc != 0 && [llength [split $out \n]] == 1 && [string match "pattern: $f:*" $out]
                && [info exists exp] && [string first $exp $out] >= 0}]
  result $ok "pattern rejected: $out"
  unset -nocomplain exp
}
set hex $B/pattern_proof.hex
lassign [run tclsh tests/pattern.tcl hex tests/cases/pattern_proof.txt $hex] rc out
result [expr {$rc == 0}] "pattern_proof.txt -> $hex"

# ---- 2. lint
foreach w {32 64} {
  lassign [run verilator --lint-only -Wall -Irtl -Mdir $B/obj_dir -GWORDS=$w --top-module rf_ctrl rtl/rf_ctrl.v] rc out
  result [expr {$rc == 0}] "verilator --lint-only -Wall rf_ctrl WORDS=$w"
  if {$rc} { puts $out }
}

# ---- 3./4. Icarus runs: name tb params extra-args plusargs expect(PASS|text that a FAIL run must print)
set ivl {iverilog -g2012 -Wall -Wno-timescale -Irtl}
set swap {-DRF_PREDEC_EXTERNAL tests/cases/rf_predec_fault_swap.v}
set runs [list \
  ctrl32       tb_rf_ctrl    32 {}                   {}          PASS \
  ctrl64       tb_rf_ctrl    64 {}                   {}          PASS \
  pattern32    tb_rf_pattern 32 {}                   +vec=$hex   PASS \
  pattern64    tb_rf_pattern 64 {}                   +vec=$hex   PASS \
  ctrl_swap    tb_rf_ctrl    32 $swap                {}          "bad r0 addresses: 1 6 9 14 17 22 25 30" \
  ctrl64_swap  tb_rf_ctrl    64 $swap                {}          "bad r0 addresses: 1 6 9 14 17 22 25 30 33 38 41 46 49 54 57 62" \
  ctrl_nogate  tb_rf_ctrl    32 -DFAULT_NOGATE       {}          "w disabled but" \
  ctrl_latch   tb_rf_ctrl    32 -DFAULT_LATCH        {}          "changed while clk low or a phase clock high" \
  ctrl_overlap tb_rf_ctrl    32 -DFAULT_OVERLAP      {}          "phase clock high while clk high" \
  pattern_swap tb_rf_pattern 32 $swap                +vec=$hex   "port 0 word 1: read xx expected aa" ]
foreach {name tb w extra plus expect} $runs {
  set src [list rtl/tb/$tb.v rtl/rf_ctrl.v]   ;# rf_ctrl.v includes rf_predec.v unless -DRF_PREDEC_EXTERNAL
  lassign [run {*}$ivl -P$tb.WORDS=$w {*}$extra -o $B/$name.vvp {*}$src] rc out
  if {$rc} { result 0 "$name: iverilog failed"; puts $out; continue }
  lassign [run vvp -n $B/$name.vvp {*}$plus] rc out
  set fh [open $B/$name.log w]; puts $fh $out; close $fh
  set passed [expr {[regexp -line "^$tb: PASS\$" $out] && ![regexp -line {^(FAIL|ERROR)} $out]}]
  if {$expect eq "PASS"} {
    result $passed "$name: [lindex [regexp -all -inline -line "^$tb: .*\$" $out] 0]  (log $B/$name.log)"
  } else {
    set caught [expr {!$passed && [regexp -line "^$tb: FAIL" $out] && [string first $expect $out] >= 0}]
    result $caught "$name (planted fault) must FAIL: [expr {$caught ? "failed as expected" : "NOT caught"}]"
    foreach l [split $out \n] {
      if {[regexp "^$tb: bad|^FAIL cycle" $l]} { puts "       $l" }
    }
  }
}
puts "t_rtl: [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s, $nfail failed"
puts [expr {$nfail ? "t_rtl: FAIL" : "t_rtl: PASS"}]
exit [expr {$nfail ? 1 : 0}]
