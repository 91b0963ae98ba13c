#!/usr/bin/env tclsh
# tests/t_faults.tcl RESDIR ?-report FILE? ?-noplant?
#
# The planted-fault table of the brief and of issue 9: one row per planted fault, the check that must
# catch it, and whether it did. The faults themselves are applied (each on a copy in build/, never on
# a source) and checked by the tests that own the check, so that make test runs each fault once:
#   faults_brief    tests/t_faults_circuit.tcl -brief   brief faults 1-3 (spec rows, design rule, MC)
#   faults_circuit  tests/t_faults_circuit.tcl          mis-sized key devices against the spec checker
#   layout_macro    tests/t_layout_macro.tcl            LBL-GBL short, read-select open, PK1 mis-sized (LVS)
#   layout_lbl16    tests/t_layout_lbl16.tcl            keeper-to-LBL spacing cut (Magic and KLayout DRC)
#   layout_bitcell  tests/t_layout_bitcell.tcl          bitcell spacing cuts (DRC), short and open (LVS)
#   layout_strip    tests/t_layout_strip.tcl            LBL-GBL short in the periphery strip (LVS)
#   layout_drvcol   tests/t_layout_drvcol.tcl           a predecode stub cut in the driver column (LVS)
#   cosim           tests/t_cosim.tcl                   predecoder select lines swapped (co-simulation)
#   bench_guards    tests/t_bench_guards.tcl            the benches' own guards (lost state, unsettled, killed ngspice)
# This script reads their logs in RESDIR (written by tests/runtest.tcl) and finds each fault's verdict
# line. A fault whose line is missing, or whose log shows the check did not go red, is NOT caught; the
# script exits 1 if any fault is not caught (a brief fault that the design's margins absorb is shown as
# such by t_faults_circuit and counts as it reports it).
# Prints the table "fault | check | expected | caught" and writes it (markdown) to -report if given.
# Then (unless -noplant) it plants its own fault: a copy of the logs with one verdict turned into a miss
# must make it exit 1.
set resdir [lindex $argv 0]
if {$resdir eq "" || ![file isdirectory $resdir]} { puts "usage: tclsh tests/t_faults.tcl RESDIR ?-report FILE?"; exit 2 }
set report ""
if {[lindex $argv 1] eq "-report"} { set report [lindex $argv 2] }

# fault  check  log  pattern (first match decides; group 1 = evidence)  expected
set F {
  {brief 1: PK1 shrunk to a quarter}          {spec row ugnm, ff/110/1.98}                faults_brief
    {^pk1_quarter\s+\|(.*)$}                                                                   circuit
  {brief 2: delay element halved}             {spec row tlbl + design rule ckp_race, ss/110/1.62} faults_brief
    {^dly_half\s+\|(.*)$}                                                                      circuit
  {brief 3: write pass device at minimum width} {spec row wtrip + 30-seed MC wtrip}       faults_brief
    {^write_pass_min\s+\|(.*)$}                                                                circuit
  {brief 4: LBL shorted to GBL in the macro layout} {LVS rf32x8_2r1w}                      layout_macro
    {^ok\s+fault LBL1B shorted to GBL0 -> (lvs rf32x8_2r1w FAIL.*)$}                           ok
  {brief 5: a read-select net opened in the macro layout} {LVS rf32x8_2r1w}                layout_macro
    {^ok\s+fault RS0_5 opened -> (lvs rf32x8_2r1w FAIL.*)$}                                    ok
  {brief 6: keeper-to-bitline spacing cut}    {DRC lbl16_ckp, Magic and KLayout}           layout_lbl16
    {^ok\s+fault keeper-to-LBL0 met1 spacing \S+ -> (red in both: .*)$}                        ok
  {key device mis-sized in the macro layout (PK1 0.84 for 0.42)} {LVS rf32x8_2r1w properties} layout_macro
    {^ok\s+fault PK1 mis-sized .* -> (lvs rf32x8_2r1w FAIL.*)$}                                ok
  {data-pattern fault: predecoder lines swapped} {cosim proof pattern, tt}                 cosim
    {^ok\s+swap_tt: the planted predecoder fault fails the proof (.*)$}                        ok
  {read select 6x long (mis-sized)}           {spec row tlbl, ss/110/1.62}                 faults_circuit
    {^rsel_long\s+\|(.*)$}                                                                     circuit
  {write pass 6x long (mis-sized)}            {spec row wtrip, ss/110/1.62}                faults_circuit
    {^write_pass_long\s+\|(.*)$}                                                               circuit
  {keeper clock stuck high (PK2 on from the start of every evaluation)} {spec row tlbl + design rule ckp_race, ss/110/1.62} faults_circuit
    {^ckd_stuck\s+\|(.*)$}                                                                     circuit
  {LBL1B shorted to GBL0 in the periphery strip} {LVS colstrip}                            layout_strip
    {^ok\s+fault LBL1B shorted to GBL0 by one via1 -> (lvs colstrip FAIL.*)$}                  ok
  {bitcell met1 spacing cut}                  {DRC rf_bitcell_2r1w, Magic and KLayout}     layout_bitcell
    {^ok\s+fault met1 spacing cut -> (red in both: .*)$}                                       ok
  {bitcell RS0 shorted to LBL0}               {LVS rf_bitcell_2r1w}                        layout_bitcell
    {^ok\s+fault RS0 shorted to LBL0 -> (lvs rf_bitcell_2r1w FAIL.*)$}                         ok
  {driver column: a predecode stub cut}       {LVS drvcol}                                 layout_drvcol
    {^ok\s+fault: word 5's R0 PB stub cut .* -> (lvs drvcol FAIL.*)$}                          ok
  {leakage bench: cells that cannot hold their state} {bench guard: i_standby FAIL}       bench_guards
    {^ok\s+cells that cannot hold their state -> (i_standby FAIL)$}                            ok
  {leakage bench: supply current not settled at 400 ns} {bench guard: i_standby FAIL}     bench_guards
    {^ok\s+supply current not settled at 400 ns -> (i_standby FAIL.*)$}                        ok
  {ngspice killed during a bench}             {bench guard: exit 2, no result file}        bench_guards
    {^ok\s+killed ngspice: (exit 2, no result file written.*)$}                                ok
}
set md [list "| fault | check | expected | caught | evidence |" "|---|---|---|---|---|"]
set nok 0; set nbad 0; set nabs 0
foreach {fault check log pat kind} $F {
  set lf [file join $resdir $log.log]
  set ev ""; set caught NO
  if {![file readable $lf]} {
    set ev "no log $lf (test $log did not run)"
  } else {
    set h [open $lf]; set txt [read $h]; close $h
    foreach l [split $txt \n] { if {[regexp $pat $l -> ev]} break }
    if {$ev eq ""} {
      set ev "no verdict line in $log.log"
    } elseif {$kind eq "ok"} {
      set caught yes
    } else {
      # a t_faults_circuit table line: "... | caught: yes" / "caught: NO (within limits ...)" / "caught: NO"
      if {[regexp {caught: yes\s*$} $ev]} { set caught yes } elseif {[regexp {caught: (NO \(within limits.*\))\s*$} $ev -> why]} { set caught $why }
    }
  }
  set ev [string trim [regsub -all {\s+} $ev " "]]
  if {[string length $ev] > 160} { set ev "[string range $ev 0 156]..." }
  if {$caught eq "NO"} { incr nbad } elseif {$caught eq "yes"} { incr nok } else { incr nabs }
  lappend md "| $fault | $check | FAIL | $caught | [string map {| /} $ev] |"
  puts [format "%-58s | %-42s | FAIL | %s" $fault $check $caught]
}
lappend md "" "[expr {$nok + $nabs + $nbad}] planted faults: $nok caught, $nabs not caught because the design's margins absorb them (their figures pass; porting note 3b), $nbad not caught."
if {$report ne ""} {
  set h [open $report.tmp w]; puts $h [join [concat [list "# Planted faults (make faults)" "" "Generated by tests/t_faults.tcl from the logs of the tests that plant them ([file tail $resdir]/)." ""] $md] \n]; close $h
  file rename -force $report.tmp $report
}
puts "t_faults: $nok caught, $nabs absorbed by the design margins (not caught, figures within limits), $nbad not caught"
# the table's own planted fault (not with -noplant): the logs copied with the macro LVS verdict of the
# LBL-GBL short turned into a miss; this script must then exit 1 on the copy
if {[lsearch $argv -noplant] < 0 && !$nbad} {
  set pd [file join $resdir faults_plant]
  file delete -force $pd; file mkdir $pd
  foreach f [glob -nocomplain [file join $resdir *.log]] { file copy $f $pd/ }
  set h [open $pd/layout_macro.log]; set txt [read $h]; close $h
  set n [regsub -line {^ok(\s+fault LBL1B shorted to GBL0 -> lvs rf32x8_2r1w) FAIL} $txt {FAIL\1 PASS} txt]
  set h [open $pd/layout_macro.log w]; puts -nonewline $h $txt; close $h
  set rc [catch {exec tclsh [info script] $pd -noplant} out]
  set got [expr {$n == 1 && $rc && [string match "*brief 4: LBL shorted to GBL*| FAIL | NO*" $out]}]
  puts "planted: LBL-GBL short verdict turned into a miss in a copy of the logs -> [expr {$got ? "table FAILs, as it must" : "NOT caught (n $n rc $rc)"}]"
  if {!$got} { exit 1 }
}
exit [expr {$nbad ? 1 : 0}]
