#!/usr/bin/env tclsh
# tests/t_views_lef.tcl -- the LEF abstract views/rf32x8_2r1w.lef (run from anywhere: tclsh tests/t_views_lef.tcl)
# Needs the built macro (make macro: build/layout/rf32x8_2r1w.{mag,gds}).
#   1. views/gen_lef.tcl regenerates the LEF into build/tests/views_lef/; it must be byte-identical to the
#      committed views/rf32x8_2r1w.lef (and a second run identical to the first: deterministic)
#   2. OpenROAD reads the sky130_fd_sc_hd tech LEF, then the macro LEF; from its database:
#        - one master rf32x8_2r1w, CLASS BLOCK, size = the GDS bounding box of bench/layout.tcl (0.005 um)
#        - every pin of netlist/rf32x8_2r1w.sp's .subckt, no other: DOUT* OUTPUT, VPWR POWER, VGND GROUND,
#          the rest INPUT; each with at least one shape
#        - signal pins: every shape on met2/met3, inside the macro and touching its boundary;
#          VPWR/VGND: every shape on met4, inside the macro, at least one touching the boundary
#        - obstructions on li1, met1, met2, met3, met4; nothing on met5
#   3. planted faults on copies of the LEF (pin WD3 removed, SIZE 1 um narrower, DOUT0_5 DIRECTION INPUT)
#      each make the check of 2 fail with the expected message
# Last line "t_views_lef: PASS" or "t_views_lef: FAIL"; exit 0/1.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set T build/tests/views_lef
file delete -force $T
file mkdir $T
set t0 [clock milliseconds]
set nfail 0
set cell rf32x8_2r1w
proc ok {c what} {
  global nfail
  if {!$c} { incr nfail }
  puts [format "%-4s %s" [expr {$c ? "ok" : "FAIL"}] $what]
  return $c
}
proc slurp {f} { set h [open $f]; fconfigure $h -translation binary; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; fconfigure $h -translation binary; puts -nonewline $h $t; close $h }
proc finish {} {
  global nfail t0
  puts "time [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
  puts "t_views_lef: [expr {$nfail ? "FAIL" : "PASS"}]"
  exit [expr {$nfail ? 1 : 0}]
}
if {![info exists env(PDK_ROOT)]} { ok 0 "PDK_ROOT is not set"; finish }
set TLEF $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
if {![ok [file readable $TLEF] "tech LEF $TLEF"]} finish
if {![ok [file readable build/layout/$cell.gds] "build/layout/$cell.gds present (make macro)"]} finish

# ---------------------------------------------------------------- 1. regenerate, byte-identical
set gen1 $T/gen1/$cell.lef
set gen2 $T/gen2/$cell.lef
set rc [catch {exec tclsh views/gen_lef.tcl -dir build/layout -out $gen1 2>@1} out]
ok [expr {$rc == 0 && [file readable $gen1]}] "views/gen_lef.tcl -> $gen1: [string trim $out]"
set same [expr {[file readable $gen1] && [file readable views/$cell.lef] && [slurp $gen1] eq [slurp views/$cell.lef]}]
ok $same "views/$cell.lef is byte-identical to the generator output[expr {$same ? "" : " (regenerate: tclsh views/gen_lef.tcl)"}]"
set rc [catch {exec tclsh views/gen_lef.tcl -out $gen2 2>@1} out]
ok [expr {$rc == 0 && [file readable $gen2] && [file readable $gen1] && [slurp $gen1] eq [slurp $gen2]}] "a second run gives the same file (deterministic)"
ok [expr {![regexp -nocase {date|created|/work/|/tmp/|build/} [slurp views/$cell.lef]]}] "no date or path in views/$cell.lef"

# ---------------------------------------------------------------- reference data
# GDS bounding box, as bench/layout.tcl reads it
set rc [catch {exec tclsh bench/layout.tcl 2>@1} lf]
if {![ok [expr {$rc == 0 && [regexp {w_macro (\S+) um} $lf -> gw] && [regexp {h_macro (\S+) um} $lf -> gh]}] \
      "bench/layout.tcl: GDS bounding box [expr {[info exists gh] ? "$gw x $gh um" : "not read: $lf"}]"]} finish
# .subckt pins and their expected directions / uses
regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" [regsub -all {\n\+} [slurp netlist/$cell.sp] " "] -> pl
set spins [regexp -all -inline {\S+} $pl]
ok [expr {[llength $spins] == 65}] "netlist/$cell.sp .subckt: [llength $spins] pins"
proc expect {p} {   ;# -> {iotype sigtypes}
  switch -glob -- $p {
    VPWR    { return {INOUT POWER} }
    VGND    { return {INOUT GROUND} }
    DOUT*   { return {OUTPUT {SIGNAL}} }
    default { return {INPUT {SIGNAL CLOCK}} }
  }
}

# ---------------------------------------------------------------- the OpenROAD reader
set dump $T/dump.tcl
spit $dump {
# read the tech LEF, then the macro LEF; print the master, its pins (shapes) and obstructions
if {[catch {read_lef $::env(VL_TLEF); read_lef $::env(VL_MLEF)} e]} { puts "READERR $e"; exit 1 }
set db [ord::get_db]
set dbu [[$db getTech] getDbUnitsPerMicron]
puts "DBU $dbu"
foreach lib [$db getLibs] {
  foreach m [$lib getMasters] {
    set pb [$m getPlacementBoundary]
    puts "MASTER [$m getName] [$m getType] [$m getWidth] [$m getHeight] [$pb xMin] [$pb yMin] [$pb xMax] [$pb yMax]"
    foreach t [$m getMTerms] {
      puts "PIN [$m getName] [$t getName] [$t getIoType] [$t getSigType]"
      foreach p [$t getMPins] {
        foreach b [$p getGeometry] {
          set l [$b getTechLayer]
          puts "SHAPE [$m getName] [$t getName] [expr {$l eq "NULL" ? "-" : [$l getName]}] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
        }
      }
    }
    foreach b [$m getObstructions] {
      set l [$b getTechLayer]
      puts "OBS [$m getName] [expr {$l eq "NULL" ? "-" : [$l getName]}] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
    }
  }
}
puts DUMPDONE
}
# check LEF -> list of failure messages (empty = good)
proc check {lef} {
  global TLEF dump cell gw gh spins T
  set ::env(VL_TLEF) $TLEF
  set ::env(VL_MLEF) [file normalize $lef]
  catch {exec openroad -no_init -no_splash -exit $dump 2>@1} out
  set errs {}
  if {![string match *DUMPDONE* $out]} { return [list "OpenROAD did not read $lef: [string range $out end-600 end]"] }
  regexp {DBU (\d+)} $out -> dbu
  set masters [regexp -all -line -inline "^MASTER $cell .*\$" $out]
  if {[llength $masters] != 1} { return [list "[llength $masters] masters named $cell"] }
  lassign [lindex $masters 0] - - type w h bx1 by1 bx2 by2
  if {$type ne "BLOCK"} { lappend errs "CLASS $type, not BLOCK" }
  set wu [expr {double($w)/$dbu}]; set hu [expr {double($h)/$dbu}]
  if {abs($wu - $gw) > 0.005 || abs($hu - $gh) > 0.005} { lappend errs "size $wu x $hu um, GDS bounding box $gw x $gh um" }
  array set io {}; array set sig {}; array set shapes {}
  foreach l [regexp -all -line -inline "^PIN $cell .*\$" $out] { lassign $l - - n i s; set io($n) $i; set sig($n) $s; set shapes($n) {} }
  foreach l [regexp -all -line -inline "^SHAPE $cell .*\$" $out] { lassign $l - - n ly x1 y1 x2 y2; lappend shapes($n) [list $ly $x1 $y1 $x2 $y2] }
  set obsl {}
  foreach l [regexp -all -line -inline "^OBS $cell .*\$" $out] { lappend obsl [lindex $l 2] }
  foreach p $spins {
    if {![info exists io($p)]} { lappend errs "pin $p missing"; continue }
    lassign [expect $p] ei es
    if {$io($p) ne $ei} { lappend errs "pin $p direction $io($p), expected $ei" }
    if {$sig($p) ni $es} { lappend errs "pin $p use $sig($p), expected [join $es |]" }
    if {![llength $shapes($p)]} { lappend errs "pin $p has no shape"; continue }
    set layers [expr {$p in {VPWR VGND} ? {met4} : {met2 met3}}]
    set nedge 0
    foreach s $shapes($p) {
      lassign $s ly x1 y1 x2 y2
      if {$ly ni $layers} { lappend errs "pin $p shape on $ly, expected [join $layers /]" }
      if {$x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} { lappend errs "pin $p shape $x1 $y1 $x2 $y2 outside the macro $bx1 $by1 $bx2 $by2" }
      set edge [expr {$x1 == $bx1 || $y1 == $by1 || $x2 == $bx2 || $y2 == $by2}]
      incr nedge $edge
      if {!$edge && $p ni {VPWR VGND}} { lappend errs "pin $p shape $x1 $y1 $x2 $y2 not on the macro boundary" }
    }
    if {!$nedge} { lappend errs "pin $p: no shape touches the macro boundary" }
  }
  foreach n [array names io] { if {$n ni $spins} { lappend errs "extra pin $n" } }
  foreach ly {li1 met1 met2 met3 met4} { if {$ly ni $obsl} { lappend errs "no obstruction on $ly" } }
  foreach n [array names shapes] { foreach s $shapes($n) { if {[lindex $s 0] eq "met5"} { lappend errs "pin $n on met5" } } }
  if {"met5" in $obsl} { lappend errs "obstruction on met5" }
  return $errs
}

# ---------------------------------------------------------------- 2. the committed LEF through OpenROAD
set errs [check views/$cell.lef]
ok [expr {![llength $errs]}] "OpenROAD: views/$cell.lef: BLOCK $gw x $gh um, [llength $spins] pins with direction/use/shapes on the edge (met2/met3, supply met4), OBS li1/met1..met4, no met5[expr {[llength $errs] ? ":\n     [join [lrange $errs 0 9] "\n     "]" : ""}]"

# ---------------------------------------------------------------- 3. planted faults
set lef [slurp views/$cell.lef]
set faults {}
# a pin removed
lappend faults pin_removed [regsub {\n  PIN WD3\n.*?\n  END WD3\n} $lef "\n"] {pin WD3 missing}
# SIZE shrunk by 1 um (width)
regexp {SIZE ([\d.]+) BY ([\d.]+) ;} $lef -> sw sh
lappend faults size_shrunk [string map [list "SIZE $sw BY $sh ;" "SIZE [format %.3f [expr {$sw - 1}]] BY $sh ;"] $lef] {size }
# a pin's DIRECTION flipped
lappend faults dir_flipped [regsub {(\n  PIN DOUT0_5\n    DIRECTION )OUTPUT} $lef {\1INPUT}] {pin DOUT0_5 direction INPUT}
foreach {name text want} $faults {
  set f $T/fault_$name.lef
  spit $f $text
  if {$text eq $lef} { ok 0 "fault $name: not planted (pattern not found)"; continue }
  set errs [check $f]
  set hit [expr {[lsearch -glob $errs "$want*"] >= 0}]
  ok [expr {[llength $errs] && $hit}] "fault $name caught: [expr {[llength $errs] ? [lindex $errs 0] : "not detected"}]"
}
finish
