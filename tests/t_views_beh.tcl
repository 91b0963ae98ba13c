#!/usr/bin/env tclsh
# tests/t_views_beh.tcl -- behavioural hand-over views of rf32x8_2r1w (run from anywhere: tclsh tests/t_views_beh.tcl)
#   1. views/gen_views.tcl run into build/: the committed views/rf32x8_2r1w{.v,_bb.v,.sym,_tb.sch} equal its
#      output; a .subckt with a pin missing or of no known class is refused with one line
#   2. port lists of the model and the blackbox stub (parsed, with and without USE_POWER_PINS) are
#      identical (names, order, directions) and equal the .subckt pin list of netlist/rf32x8_2r1w.sp;
#      both compile with Icarus in both forms
#   3. Icarus: rtl/rf_ctrl.v + views/rf32x8_2r1w.v on tests/cases/pattern_proof.txt
#      (views/tb_rf32x8_2r1w_beh.v, bench/cosim.tcl's timing); every expected read bit checked; the reads go to
#      build/tests/views_beh/beh_reads.txt, one line per checked read:
#        cycle C port P word W read BBBBBBBB      (bit 7 first; x = unknown bit)
#      and must equal exp_reads.txt written here from the pattern file (a later transistor cosim that
#      writes the same lines compares by diff)
#   4. Icarus: views/tb_rf32x8_2r1w_unit.v, directed checks of the model's stated rules
#   5. planted faults in copies of the model in build/: write-data bit 4 inverted, port-0 latch not
#      holding (pattern run must FAIL with the expected mismatch lines), read-during-write not X
#      (unit run must FAIL)
#   6. xschem: views/rf32x8_2r1w_tb.sch loads and netlists with no error/warning; the macro instance
#      carries the .subckt pins in order; the symbol has every pin, inputs left, outputs right, VPWR
#      top, VGND bottom
# Last line "t_views_beh: PASS" or "t_views_beh: FAIL"; exit 0/1.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set B build/tests/views_beh
file delete -force $B
file mkdir $B
set t0 [clock milliseconds]
set nfail 0
set cell rf32x8_2r1w
source [file join [file dirname [info script]] result.tcl]
proc run {args} {   ;# -> {rc output}
  set rc [catch {exec {*}$args 2>@1} out]
  regsub {\n?child process exited abnormally$} $out "" out
  return [list $rc $out]
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# .subckt pins of the macro netlist
regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" [regsub -all {\n\+} [slurp netlist/$cell.sp] " "] -> pl
set spins [regexp -all -inline {\S+} $pl]
set nopwr [lrange $spins 0 end-2]
result [expr {[lrange $spins end-1 end] eq {VPWR VGND}}] ".subckt $cell: [llength $spins] pins, VPWR VGND last"

# ---- 1. generator output = committed files
set G $B/gen
lassign [run tclsh views/gen_views.tcl $G] rc out
result [expr {$rc == 0}] "views/gen_views.tcl -> $G: $out"
foreach f [list $cell.v ${cell}_bb.v $cell.sym ${cell}_tb.sch] {
  set same [expr {[file exists $G/$f] && [file exists views/$f] && [slurp $G/$f] eq [slurp views/$f]}]
  result $same "views/$f equals the generator output[expr {$same ? "" : " (regenerate: tclsh views/gen_views.tcl)"}]"
}
set sp [slurp netlist/$cell.sp]
foreach {what from to} [list "pin DOUT1_7 missing" " DOUT1_7 " " " "unknown pin FOO" " VPWR VGND" " FOO VPWR VGND"] {
  spit $B/bad.sp [string map [list $from $to] $sp]
  lassign [run tclsh views/gen_views.tcl $B/gen_bad $B/bad.sp] rc out
  result [expr {$rc != 0 && [llength [split $out \n]] == 1 && [string match "gen_views: *" $out]}] \
    "generator refuses a .subckt with $what: $out"
}

# ---- 2. port lists
proc ports {file power} {   ;# -> list of {dir name} in header order
  set t [slurp $file]
  regsub -all {//[^\n]*} $t "" t
  if {$power} { regsub -all {`ifdef USE_POWER_PINS|`endif} $t "" t } else { regsub -all {`ifdef USE_POWER_PINS.*?`endif} $t "" t }
  if {![regexp {module\s+\w+\s*\((.*?)\);} $t -> hdr]} { return {} }
  set r {}
  foreach {- d n} [regexp -all -inline {(input|output|inout)\s+(\w+)} $hdr] { lappend r [list $d $n] }
  return $r
}
foreach pw {0 1} {
  set pm [ports views/$cell.v $pw]; set pb [ports views/${cell}_bb.v $pw]
  set want [expr {$pw ? $spins : $nopwr}]
  set tag [expr {$pw ? "with USE_POWER_PINS" : "without USE_POWER_PINS"}]
  result [expr {[llength $pm] && $pm eq $pb}] "model and blackbox stub: identical port lists $tag ([llength $pm] ports)"
  result [expr {[lmap x $pm {lindex $x 1}] eq $want}] "model ports = .subckt pins in order $tag"
  set dirok 1
  foreach x $pm {
    lassign $x d n
    set e [expr {[string match DOUT* $n] ? "output" : ($n in {VPWR VGND} ? "inout" : "input")}]
    if {$d ne $e} { set dirok 0 }
  }
  result $dirok "port directions (DOUT* output, VPWR/VGND inout, rest input) $tag"
  foreach f [list $cell.v ${cell}_bb.v] {
    lassign [run iverilog -g2012 -Wall -Wno-timescale {*}[expr {$pw ? "-DUSE_POWER_PINS" : ""}] -o $B/c.vvp views/$f] rc out
    result [expr {$rc == 0 && $out eq ""}] "iverilog views/$f $tag[expr {$out ne "" ? ": $out" : ""}]"
  }
}
result [regexp {\(\* blackbox \*\)\s*module} [slurp views/${cell}_bb.v]] "stub carries (* blackbox *)"

# ---- 3. pattern through rf_ctrl + model
source tests/pattern.tcl
set pat tests/cases/pattern_proof.txt
set cyc [pattern::parse $pat]
pattern::write_hex $cyc $B/pattern_proof.hex
set exp {}
foreach d $cyc {
  foreach p {0 1} {
    if {[dict get $d ren$p] && [dict get $d exp$p] ne ""} {
      lappend exp "cycle [dict get $d cycle] port $p word [dict get $d raddr$p] read [format %08b [dict get $d exp$p]]" }
  }
}
spit $B/exp_reads.txt "[join $exp \n]\n"
set ivl {iverilog -g2012 -Wall -Wno-timescale -Irtl}
proc pattern_run {name model {defs {}}} {   ;# -> {passed output}
  global ivl B
  lassign [run {*}$ivl {*}$defs -o $B/$name.vvp views/tb_rf32x8_2r1w_beh.v $model rtl/rf_ctrl.v] rc out
  if {$rc} { return [list 0 "iverilog failed: $out"] }
  lassign [run vvp -n $B/$name.vvp +vec=$B/pattern_proof.hex +out=$B/${name}_reads.txt] rc out
  spit $B/$name.log $out
  return [list [expr {[regexp -line {^tb_rf32x8_2r1w_beh: PASS$} $out] && ![regexp -line {^(mismatch|ERROR|FAIL)} $out]}] $out]
}
proc unit_run {name model} {
  global ivl B
  lassign [run {*}$ivl -o $B/$name.vvp views/tb_rf32x8_2r1w_unit.v $model] rc out
  if {$rc} { return [list 0 "iverilog failed: $out"] }
  lassign [run vvp -n $B/$name.vvp] rc out
  spit $B/$name.log $out
  return [list [expr {[regexp -line {^tb_rf32x8_2r1w_unit: PASS$} $out] && ![regexp -line {^(FAIL|ERROR)} $out]}] $out]
}
proc lastline {out pfx} { lindex [regexp -all -inline -line "^$pfx: .*\$" $out] end }
proc diffl {a b} {   ;# first differing line, "" when equal
  set la [split [string trimright [slurp $a] \n] \n]; set lb [split [string trimright [slurp $b] \n] \n]
  for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
    if {[lindex $la $i] ne [lindex $lb $i]} { return "line [expr {$i+1}]: '[lindex $la $i]' vs '[lindex $lb $i]'" }
  }
  return ""
}
lassign [pattern_run beh views/$cell.v] ok out
result $ok "pattern_proof through rf_ctrl + views/$cell.v: [lastline $out tb_rf32x8_2r1w_beh]  (log $B/beh.log)"
puts "       [lindex [regexp -all -inline -line {^tb_rf32x8_2r1w_beh: \d+ cycles.*$} $out] 0]"
if {!$ok} { foreach l [lrange [regexp -all -inline -line {^mismatch .*$} $out] 0 9] { puts "       $l" } }
if {[file exists $B/beh_reads.txt]} {
  set dl [diffl $B/beh_reads.txt $B/exp_reads.txt]
  result [expr {$dl eq ""}] "$B/beh_reads.txt ([llength [split [string trim [slurp $B/beh_reads.txt]] \n]] reads) equals $B/exp_reads.txt ([llength $exp] expected)[expr {$dl ne "" ? ": $dl" : ""}]"
} else { result 0 "$B/beh_reads.txt written" }
lassign [pattern_run beh_pwr views/$cell.v -DUSE_POWER_PINS] ok out
result $ok "same with USE_POWER_PINS: [expr {[string match "iverilog failed*" $out] ? $out : [lastline $out tb_rf32x8_2r1w_beh]}]"

# ---- 4. directed rules
lassign [unit_run unit views/$cell.v] ok out
result $ok "directed checks of the model's rules: [lindex [regexp -all -inline -line {^tb_rf32x8_2r1w_unit: \d+ checks.*$} $out] 0]  (log $B/unit.log)"
if {!$ok} { foreach l [regexp -all -inline -line {^FAIL .*$} $out] { puts "       $l" } }

# ---- 5. planted faults (copies of the model in build/)
set model [slurp views/$cell.v]
set faults [list \
  wd_bit4   pattern "mem\[k\] = wd;" "mem\[k\] = wd ^ 8'h10;" \
      {mismatch cycle 1 port 0 word 0 bit 4 read 0 expected 1} \
  nohold0   pattern "end else if (RCLK0 !== 1'b0) begin" "end else begin" \
      {mismatch cycle 1 port 0 word 0 bit 0 read x expected 1} \
  no_rdw_x  unit    "bad0 = 1'b1;          // read-during-write" "; // fault: read-during-write check removed" \
      {FAIL write starting inside the read phase -> X} ]
foreach {name kind from to expect} $faults {
  set fm [string map [list $from $to] $model]
  if {$fm eq $model} { result 0 "fault $name: text '$from' not found in the model"; continue }
  spit $B/${cell}_fault_$name.v $fm
  if {$kind eq "pattern"} {
    lassign [pattern_run fault_$name $B/${cell}_fault_$name.v] ok out
    set bits [lsort -unique [regexp -all -inline -line {bit \d} $out]]
    set dl [expr {[file exists $B/fault_${name}_reads.txt] ? [diffl $B/fault_${name}_reads.txt $B/exp_reads.txt] : "no reads file"}]
    set caught [expr {!$ok && [regexp -line {^tb_rf32x8_2r1w_beh: FAIL} $out] && [string first $expect $out] >= 0 && $dl ne ""}]
    result $caught "planted fault $name must FAIL the pattern run: [expr {$caught ? "caught" : "NOT caught"}], [llength [regexp -all -line -inline {^mismatch} $out]] bit mismatches ([join $bits {, }]); reads diff at $dl"
  } else {
    lassign [unit_run fault_$name $B/${cell}_fault_$name.v] ok out
    set caught [expr {!$ok && [regexp -line {^tb_rf32x8_2r1w_unit: FAIL} $out] && [string first $expect $out] >= 0}]
    result $caught "planted fault $name must FAIL the directed checks: [expr {$caught ? "caught" : "NOT caught"}]"
    foreach l [regexp -all -inline -line {^FAIL .*$} $out] { puts "       $l" }
  }
}

# ---- 6. xschem symbol and bench
set X $B/xschem
file mkdir $X
set xlog [file normalize $X/xschem.log]
set rc [catch {exec sh -c "cd views && xschem -n -s -q --no_x -o [file normalize $X] -l $xlog ${cell}_tb.sch" 2>@1} out]
set log [expr {[file exists $xlog] ? [slurp $xlog] : ""}]
set bad [regexp -all -inline -line {^.*(?:[Ee]rror|[Ww]arning).*$} "$out\n$log"]
set net $X/${cell}_tb.spice
result [expr {$rc == 0 && ![llength $bad] && [file exists $net]}] "xschem loads and netlists views/${cell}_tb.sch (rc $rc, [llength $bad] error/warning lines)[expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"
set inst {}
if {[file exists $net]} {
  foreach l [split [regsub -all {\n\+} [slurp $net] " "] \n] {
    if {[regexp -nocase "^x\\S*\\s+(.*)\\s+$cell\\s*\$" $l -> nodes]} { set inst [regexp -all -inline {\S+} $nodes] }
  }
}
result [expr {$inst eq $spins}] "bench netlist: x1 carries the [llength $spins] .subckt pins in order ([llength $inst] nodes)"
set spos {}; set sorder {}
foreach {- x1 y1 x2 y2 n d} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$} [slurp views/$cell.sym]] {
  lappend sorder $n; dict set spos $n [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] $d]
}
set symok [expr {$sorder eq $spins}]
set ys [lmap n $spins { lindex [dict get $spos $n] 1 }]
set ymin [tcl::mathfunc::min {*}$ys]; set ymax [tcl::mathfunc::max {*}$ys]
foreach n $spins {
  if {!$symok} break
  lassign [dict get $spos $n] x y d
  switch -glob -- $n {
    DOUT* { set ok [expr {$d eq "out" && $x > 0}] }
    VPWR  { set ok [expr {$d eq "inout" && $y == $ymin && [llength [lsearch -all $ys $ymin]] == 1}] }
    VGND  { set ok [expr {$d eq "inout" && $y == $ymax && [llength [lsearch -all $ys $ymax]] == 1}] }
    default { set ok [expr {$d eq "in" && $x < 0}] }
  }
  if {!$ok} { set symok 0; puts "       symbol pin $n misplaced ($x $y $d)" }
}
result $symok "views/$cell.sym: every pin once in .subckt order, inputs left, outputs right, VPWR top, VGND bottom"

puts "t_views_beh: [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s, $nfail failed"
puts [expr {$nfail ? "t_views_beh: FAIL" : "t_views_beh: PASS"}]
exit [expr {$nfail ? 1 : 0}]
