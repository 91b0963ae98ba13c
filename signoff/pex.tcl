#!/usr/bin/env tclsh
# signoff/pex.tcl -- Magic RC extraction of one layout cell into a flat SPICE subckt for the benches.
#
#   tclsh signoff/pex.tcl CELL ?-dir DIR? ?-sch FILE? ?-subckt NAME? ?-out DIR? ?-net NET? ?-check 0|1?
#     DIR     folder of CELL.mag (default build/layout)
#     FILE    schematic whose subckt NAME (default CELL) gives the pin names and their order
#             (default netlist/lbl16.sp for lbl16_*, else netlist/CELL.sp)
#     OUT     work folder (default build/pex/<cell>/); the result is OUT/CELL.spice
#     NET     a net whose extracted C and R are summed (default LBL0)
#     check   1 (default): load the result in ngspice (sky130 tt models, every pin tied) and run `op`
#     rrail   limit (ohm, default 1200) of the rail check below
#     probes  {NAME LAYER X Y ...}: extra labels (um, top-cell frame) put on the flat cell before extraction,
#             so internal nets the benches probe carry a name (e.g. an LBL, an internal clock)
#     cthresh / rthresh  ext2spice thresholds (fF / ohm, default 0: every element kept); the trimmed
#             macro's netlist drops the many zero and sub-0.01 fF coupling caps (cthresh 0.01), which
#             slows the transient several-fold and moves no figure
#     rc      1 (default): RC extraction as below; 0: capacitance only (every device, every C to ground and
#             every coupling C, no wire resistance; the rail R check is then not made): the trimmed macro's
#             netlist for the transistor-level pattern test and the co-simulation, where the RC network
#             would multiply the simulation time and the function does not depend on it
# Extraction (Magic): extract do resistance; extract all; ext2sim labels on; ext2sim;
#   extresist tolerance 10; extresist all; ext2spice lvs; hierarchy off; cthresh 0; rthresh 0;
#   extresist on. Flat: every device, every R of the split nets, every C to ground and every coupling C.
# The top .subckt line is rewritten to the schematic's pin order after checking that the pin SETS are
# equal (a missing or extra pin is an error).
# Rail check (VPWR and VGND, when they are pins), two parts:
#   R   the DC resistance through the extracted R network from the pin node to every transistor
#       source/drain on the rail (Dijkstra): the largest must be <= rrail and every one reached. A rail
#       piece tied to the pin only through the nwell or the substrate (Magic extracts well as a
#       950 ohm/sq resistor, each well hop is >= 1.6 kohm) fails this; the device contacts and li of
#       the bitcell alone are ~0.7 kohm. Body terminals (reached through the well) are reported only.
#   op  in the ngspice load check, every VPWR.* / VGND.* subnode's voltage against its pin: the largest
#       deviation is printed, > 10 mV fails (with the inputs static only leakage flows, so this catches
#       a rail that is open, not one that is merely resistive: the R part is the sharper test).
# Last line:
#   pex <cell> PASS devices N R N C N NET C <fF> R <ohm> Rmax <ohm> ... rail VPWR <ohm> VGND <ohm> op <mV> ngspice ok
# exit 0 / 1 (a check failed) / 2 (a tool failed).

set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "pex: $msg"; exit 2 }
if {[llength $argv] < 1} { die "usage: tclsh signoff/pex.tcl CELL ?-dir DIR? ?-sch FILE? ?-subckt NAME? ?-out DIR? ?-net NET? ?-check 0|1? ?-rrail OHM?" }
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set pdk $env(PDK_ROOT)/sky130A/libs.tech
set cell [lindex $argv 0]
set opt [dict create -dir $root/build/layout -sch "" -subckt $cell -out "" -net LBL0 -check 1 -rrail 1200 -rc 1 -cthresh 0 -rthresh 0 -probes {}]
foreach {k v} [lrange $argv 1 end] {
  if {![dict exists $opt $k]} { die "unknown option $k" }
  dict set opt $k $v
}
set dir [file normalize [dict get $opt -dir]]
set sch [dict get $opt -sch]
if {$sch eq ""} { set sch [expr {[string match lbl16_* $cell] ? "$root/netlist/lbl16.sp" : "$root/netlist/$cell.sp"}] }
set sch [file normalize $sch]
set sub [dict get $opt -subckt]
set out [dict get $opt -out]; if {$out eq ""} { set out $root/build/pex/$cell }
set out [file normalize $out]
set net [dict get $opt -net]
if {![file readable $dir/$cell.mag]} { die "$dir/$cell.mag not found (generate the layout first)" }
if {![file readable $sch]} { die "schematic $sch not found" }
file delete -force $out; file mkdir $out

# ---------------------------------------------------------------- schematic pin order
proc subckt_pins {file sub} {
  set f [open $file]; set t [read $f]; close $f
  regsub -all {\n\+} $t { } t
  foreach l [split $t \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n rest] && [string equal -nocase $n $sub]} {
      return [lmap p $rest {if {[string match *=* $p]} continue; set p}]
    }
  }
  return {}
}
set spins [subckt_pins $sch $sub]
if {![llength $spins]} { die "no subckt $sub in $sch" }

# ---------------------------------------------------------------- Magic
# 1. flatten without the children's labels (their RS0/RS1/WWL/A/Y would name the flat nets), then put
#    back the top cell's pin labels and ports as read from CELL.mag; saved as OUT/CELL.mag
set f [open $dir/$cell.mag]; set magtxt [read $f]; close $f
set relabel ""; set lab ""; set seen {}
foreach l [split $magtxt \n] {
  if {[regexp {^[fr]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $l -> ly x1 y1 x2 y2 txt]} {
    set lab [list $ly $x1 $y1 $x2 $y2 $txt]; continue
  }
  if {[regexp {^port\s+(\d+)\s+\S+\s+(\S+)\s+(\S+)} $l -> idx use cls] && $lab ne ""} {
    lassign $lab ly x1 y1 x2 y2 txt
    append relabel "box values [lmap v [list $x1 $y1 $x2 $y2] {format %.3fum [expr {$v*0.005}]}]\n"
    append relabel "label $txt FreeSans 0.1 0 0 0 center $ly\nport make $idx\nport class $cls\nport use $use\n"
    lappend seen $txt
  }
  set lab ""
}
foreach p $spins { if {[lsearch -exact $seen $p] < 0} { die "pin $p of $sub has no port label in $dir/$cell.mag" } }
foreach {pn ly px py} [dict get $opt -probes] {
  if {$pn in $spins} { die "probe $pn has a pin's name" }
  append relabel "box values [format %.3fum $px] [format %.3fum $py] [format %.3fum $px] [format %.3fum $py]\n"
  append relabel "label $pn FreeSans 0.1 0 0 0 center $ly\n"
}
set ms [open $out/flatten.tcl w]
puts $ms "addpath $dir
load $cell
flatten -nolabels ${cell}__flat
load ${cell}__flat
$relabel
save $out/${cell}__flat
quit -noprompt"
close $ms
set t0 [clock milliseconds]
set rc [catch {exec magic -dnull -noconsole -rcfile $pdk/magic/sky130A.magicrc $out/flatten.tcl < /dev/null 2>@1} mout]
set f [open $out/flatten.log w]; puts $f $mout; close $f
if {![file readable $out/${cell}__flat.mag]} { die "flatten failed (log: $out/flatten.log)" }
file rename -force $out/${cell}__flat.mag $out/$cell.mag
# 2. RC extraction of the flat cell
set ms [open $out/pex.tcl w]
puts $ms "cd $out
load $cell
select top cell
extract path $out
[expr {[dict get $opt -rc] ? "extract do resistance
extract all
ext2sim labels on
ext2sim -p $out
extresist tolerance 10
extresist all" : "extract all"}]
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh [dict get $opt -cthresh]
ext2spice rthresh [dict get $opt -rthresh]
[expr {[dict get $opt -rc] ? "ext2spice extresist on" : "ext2spice extresist off"}]
ext2spice -p $out -o $out/$cell.raw.spice
quit -noprompt"
close $ms
set rc [catch {exec magic -dnull -noconsole -rcfile $pdk/magic/sky130A.magicrc $out/pex.tcl < /dev/null 2>@1} mout]
set f [open $out/magic.log w]; puts $f $mout; close $f
if {![file readable $out/$cell.raw.spice]} { die "extraction wrote no netlist (log: $out/magic.log)" }
set tmag [expr {([clock milliseconds]-$t0)/1000.0}]

# ---------------------------------------------------------------- top subckt: pin order of the schematic
set f [open $out/$cell.raw.spice]; set txt [read $f]; close $f
regsub -all {\n\+} $txt { } txt
set lines [split $txt \n]
set bad {}
set top -1
for {set i 0} {$i < [llength $lines]} {incr i} {
  if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" [lindex $lines $i] -> rest]} { set top $i; set lpins $rest }
}
if {$top < 0} { die "no .subckt $cell in the extracted netlist" }
if {[lsort $lpins] ne [lsort $spins]} {
  set miss {}; set extra {}
  foreach p $spins { if {[lsearch -exact $lpins $p] < 0} { lappend miss $p } }
  foreach p $lpins { if {[lsearch -exact $spins $p] < 0} { lappend extra $p } }
  lappend bad "pins: missing {$miss} extra {$extra}"
}
lset lines $top ".subckt $cell $spins"
set f [open $out/$cell.spice w]
puts $f "* $cell: Magic [expr {[dict get $opt -rc] ? "RC extraction (extresist, coupling caps, cthresh [dict get $opt -cthresh] fF, rthresh [dict get $opt -rthresh] ohm)" : "C extraction (coupling caps, cthresh [dict get $opt -cthresh] fF, no wire R)"}], written by signoff/pex.tcl"
puts $f "* pins in the order of $sub in [file tail $sch]"
puts $f [join $lines \n]
close $f

# ---------------------------------------------------------------- statistics and the net's R and C
# (inside the top subckt only: elements R / C / X)
set nd 0; set nr 0; set nc 0; set ctot 0.0; set rsum 0.0
set adj [dict create]
proc val {v} {
  set v [string tolower $v]
  if {![regexp {^([-+0-9.eE]+)([a-z]*)} $v -> n s]} { return 0.0 }
  set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
  foreach k {meg f p n u m k g t} { if {[string match $k* $s]} { return [expr {$n * [dict get $m $k]}] } }
  return [expr {double($n)}]
}
proc onnet {node} { global net; return [expr {$node eq $net || [string match "$net.*" $node]}] }
set in 0
set xdevs {}; set rails [lmap r {VPWR VGND} {if {$r in $spins} {set r} else continue}]
foreach r $rails { set radj($r) [dict create] }
proc railof {node} { global rails; foreach r $rails { if {$node eq $r || [string match "$r.*" $node]} { return $r } }; return "" }
foreach l $lines {
  if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
  if {!$in} continue
  if {[regexp -nocase {^\s*\.ends} $l]} break
  set w [regexp -all -inline {\S+} $l]
  switch -glob -- [string tolower [lindex $l 0]] {
    x* { incr nd; lappend xdevs [lrange $w 0 5] }
    r* { incr nr
         lassign $w - a b v
         set ra [railof $a]
         if {$ra ne "" && $ra eq [railof $b]} { dict lappend radj($ra) $a [list $b [val $v]]; dict lappend radj($ra) $b [list $a [val $v]] }
         if {[onnet $a] && [onnet $b]} {
           set r [val $v]; set rsum [expr {$rsum + $r}]
           dict lappend adj $a [list $b $r]; dict lappend adj $b [list $a $r]
         } }
    c* { incr nc
         lassign $w - a b v
         if {[onnet $a] || [onnet $b]} { set ctot [expr {$ctot + [val $v]}] } }
  }
}
# largest resistance from the pin node to any node of the net (Dijkstra, few hundred nodes)
proc dijkstra {adj src} {
  set dist [dict create $src 0.0]; set todo [list $src]; set done [dict create]
  while {[llength $todo]} {
    set best ""; foreach n $todo { if {$best eq "" || [dict get $dist $n] < [dict get $dist $best]} { set best $n } }
    set todo [lsearch -all -inline -not -exact $todo $best]; dict set done $best 1
    if {![dict exists $adj $best]} continue
    foreach e [dict get $adj $best] {
      lassign $e m r
      if {[dict exists $done $m]} continue
      set d [expr {[dict get $dist $best] + $r}]
      if {![dict exists $dist $m] || $d < [dict get $dist $m]} {
        if {![dict exists $dist $m]} { lappend todo $m }
        dict set dist $m $d
      }
    }
  }
  return $dist
}
set dist [dijkstra $adj $net]
proc max2 {a b} { expr {$a > $b ? $a : $b} }
# rail check, R part: pin -> every transistor source/drain (and body, reported) on VPWR / VGND
set rrail [dict get $opt -rrail]
set railsum {}; set railnodes {}
if {![dict get $opt -rc]} { set railsum [list "rail R not checked (C-only extraction)"]; set rails_r {} } else { set rails_r $rails }
foreach r $rails_r {
  set rd [dijkstra $radj($r) $r]
  set worst 0.0; set wdev ""; set nterm 0; set unreached {}; set bworst 0.0
  foreach dv $xdevs {
    lassign $dv xn d g sr b
    foreach {node kind} [list $d sd $sr sd $b body] {
      if {[railof $node] ne $r} continue
      if {![dict exists $rd $node]} { if {$kind eq "sd"} { lappend unreached "$xn:$node" }; continue }
      set x [dict get $rd $node]
      if {$kind eq "body"} { set bworst [max2 $bworst $x]; continue }
      incr nterm
      if {$x > $worst} { set worst $x; set wdev $xn }
    }
  }
  foreach n [dict keys $radj($r)] { lappend railnodes $n }
  if {[llength $unreached]} { lappend bad "rail $r: [llength $unreached] source/drain terminals not connected to the pin by the R network ([lrange $unreached 0 3] ..)" }
  if {$worst > $rrail} { lappend bad "rail $r: [format %.0f $worst] ohm from the pin to $wdev > $rrail ohm (a rail piece tied only through well/substrate?)" }
  lappend railsum [format "%s %.0f ohm (%d s/d terminals, worst %s; body %.0f)" $r $worst $nterm $wdev $bworst]
}
set railnodes [lsort -unique $railnodes]
set rmax 0.0; dict for {n d} $dist { set rmax [max2 $rmax $d] }
if {$nd == 0} { lappend bad "no devices" }

# ---------------------------------------------------------------- ngspice: the netlist loads and solves
set ngs "skipped"
if {[dict get $opt -check]} {
  set deck $out/load_check.sp
  set f [open $deck w]
  puts $f "* load check of $cell.spice (signoff/pex.tcl)"
  puts $f ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
  puts $f ".include $out/$cell.spice"
  set conn {}
  foreach p $spins {
    switch -glob -- $p {
      VPWR { lappend conn vdd } VGND { lappend conn 0 }
      default { lappend conn n_$p }
    }
  }
  puts $f "X1 [join $conn] $cell"
  puts $f "VDD vdd 0 1.8"
  # inputs: read selects, write word lines and CK low (precharge), LBLX and WBL defined; outputs load
  foreach p $spins {
    if {$p in {VPWR VGND}} continue
    if {[regexp {^(RS0|RS1|WWL)_} $p] || $p in {CK WBL}} { puts $f "V_$p n_$p 0 0" } \
    elseif {$p eq "LBLX"} { puts $f "V_$p n_$p 0 1.8" } \
    else { puts $f "R_$p n_$p 0 1e9" }
  }
  # (the merge output M is printed too where the cell has it as a pin, as the LBL slices do)
  puts $f ".control\nop\nprint v(n_$net)[expr {"M" in $spins && $net ne "M" ? " v(n_M)" : ""}]\nprint i(VDD)"
  foreach n $railnodes { if {$n ni $rails} { puts $f "print v(x1.[string tolower $n])" } }
  puts $f "quit\n.endc\n.end"
  close $f
  set rc [catch {exec ngspice -b $deck 2>@1} nout]
  set f [open $out/ngspice.log w]; puts $f $nout; close $f
  if {[regexp -nocase {v\(n_[^)]+\)\s*=\s*([-0-9.e+]+)} $nout -> v1] && ![regexp -nocase {singular|error|unknown subckt|too few|could not find} $nout]} {
    regexp -nocase "v\\(n_$net\\)\\s*=\\s*(\\S+)" $nout -> vl
    set ngs "ok (op: V($net)=[format %.3f $vl] V)"
    # rail check, op part
    set dev 0.0; set wn ""; set nn 0
    foreach {- n v} [regexp -all -inline -nocase {v\(x1\.([^)]+)\)\s*=\s*(\S+)} $nout] {
      set r [railof [string toupper [lindex [split $n .] 0]]]
      if {$r eq ""} continue
      incr nn
      set x [expr {abs($v - ($r eq "VPWR" ? 1.8 : 0.0))}]
      if {$x > $dev} { set dev $x; set wn $n }
    }
    set idd [expr {[regexp -nocase {i\(vdd\)\s*=\s*(\S+)} $nout -> idd] ? -$idd : "nan"}]
    lappend railsum [format "op: %d rail subnodes, max deviation %.3g mV (%s), supply current %.3g nA" $nn [expr {$dev*1e3}] $wn [expr {$idd*1e9}]]
    if {$nn == 0 && [llength $railnodes] > [llength $rails]} { lappend bad "rail op: no rail subnode voltages printed" }
    if {$dev > 0.010} { lappend bad "rail op: $wn deviates [format %.1f [expr {$dev*1e3}]] mV from its pin (> 10 mV)" }
  } else { set ngs "FAILED"; lappend bad "ngspice op failed (log: $out/ngspice.log)" }
}
set summary [format "devices %d R %d C %d %s C %.2f fF R %.1f ohm Rmax %.1f ohm magic %.1f s ngspice %s" \
             $nd $nr $nc $net [expr {$ctot*1e15}] $rsum $rmax $tmag $ngs]
if {[llength $railsum]} { append summary " | rails: [join $railsum {; }]" }
set f [open $out/summary.txt w]; puts $f $summary; close $f
if {[llength $bad]} { puts "pex $cell FAIL [join $bad {; }] | $summary"; exit 1 }
puts "pex $cell PASS $summary"
exit 0
