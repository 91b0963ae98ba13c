#!/usr/bin/env tclsh
# tests/t_bench_guards.tcl : the benches' own guards, each shown to fire on a planted fault (copies in
# build/tests/t_bench_guards/, never an edit of a source):
#   1. a killed ngspice (a fake ngspice on PATH that sends itself SIGKILL): the bench stops with exit 2
#      and a "was killed" line, and writes no result file (make would otherwise keep FAIL figures)
#   2. leakage bench, cells that cannot hold their state (netlist copy whose bitcell pull-down XPD2 is
#      gated by VPWR: Q is pulled low whatever it stores): i_standby is FAIL, with the "did not hold" line
#   3. leakage bench, a supply current that has not settled at 400 ns (netlist copy plus a file that hangs
#      a 2 Mohm / 100 fF branch on the column supply): i_standby is FAIL, with the "not settled" line
# The unfaulted leakage bench (numeric i_standby at tt and ff/110/1.98) is held by spec_short.
set root [file normalize [file dirname [info script]]/..]
cd $root
source tests/result.tcl
set nfail 0
set T [file normalize build/tests/t_bench_guards]
file delete -force $T; file mkdir $T

# run a bench; returns {exit-code output}
proc bench {args} {
  set rc [catch {exec {*}$args 2>@1} out]
  set code [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1) : 0}]
  regsub {\n?child process exited abnormally$} $out {} out
  return [list $code $out]
}
proc fig {out name} {
  foreach l [split $out \n] { if {[lindex $l 0] eq $name && [llength $l] == 3} { return [lindex $l 1] } }
  return ""
}

# ---- 1. killed ngspice
file mkdir $T/fakebin
set f [open $T/fakebin/ngspice w]; puts $f "#!/bin/sh\nkill -9 \$\$"; close $f
file attributes $T/fakebin/ngspice -permissions 0755
set env(PATH) "$T/fakebin:$env(PATH)"
lassign [bench tclsh bench/leakage.tcl tt 27 1.80 -out $T/killed.txt] code out
set env(PATH) [join [lrange [split $env(PATH) :] 1 end] :]
result [expr {$code == 2 && [string match "*was killed*" $out] && ![file exists $T/killed.txt] && ![file exists $T/killed.txt.tmp]}] \
  "killed ngspice: exit $code, no result file written: [lindex [split [string trim $out] \n] end]"

# ---- netlist copies
proc netcopy {dir} {
  file mkdir $dir
  foreach f [glob netlist/*.sp] { file copy -force $f $dir }
}
# 2. cells that cannot hold: the Q-side pull-down gated by VPWR
netcopy $T/nohold
set fn $T/nohold/rf_bitcell_2r1w.sp
set f [open $fn]; set t [read $f]; close $f
set n [regsub -line {^(XPD2 Q) QB (VGND VGND .*)$} $t {\1 VPWR \2} t]
set f [open $fn w]; puts -nonewline $f $t; close $f
if {[result [expr {$n == 1}] "fault copy: bitcell XPD2 gate QB -> VPWR ($n line)"]} {
  lassign [bench tclsh bench/leakage.tcl tt 27 1.80 -netdir $T/nohold] code out
  result [expr {$code == 0 && [fig $out i_standby] eq "FAIL" && [string match "*did not hold their set state*" $out]}] \
    "cells that cannot hold their state -> i_standby [fig $out i_standby]"
}
# 3. a current still decaying at 400 ns (tau = 200 ns) on the column supply
netcopy $T/unsettled
set f [open $T/unsettled/zz_unsettled.sp w]
puts $f "* planted fault (tests/t_bench_guards.tcl): a slow RC branch on the column supply of bench/leakage.tcl"
puts $f "RFLT_UNS VDDCOL NFLT_UNS 2Meg\nCFLT_UNS NFLT_UNS 0 100f"
close $f
lassign [bench tclsh bench/leakage.tcl tt 27 1.80 -netdir $T/unsettled] code out
result [expr {$code == 0 && [fig $out i_standby] eq "FAIL" && [string match "*has not settled*" $out]}] \
  "supply current not settled at 400 ns -> i_standby [fig $out i_standby], i_settle_err [fig $out i_settle_err]"

puts "t_bench_guards: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}]"
exit [expr {$nfail ? 1 : 0}]
