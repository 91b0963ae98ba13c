#!/usr/bin/env tclsh
# tests/t_layout_bitcell.tcl : the 2R1W bitcell layout.
#  1. generates the cell and the 3 x 3 tile (layout/rf_bitcell_2r1w.tcl) into build/tests/t_layout_bitcell/
#  2. Magic full DRC + KLayout sky130A_mr (signoff/drc.tcl): 0 and 0 on the cell and on the tile
#  3. LVS (signoff/lvs.tcl): the cell against netlist/rf_bitcell_2r1w.sp, the tile against the
#     9-instance schematic the generator writes (proves the shared edge contacts and straps); lvs.tcl's
#     hard-connection check (no well/substrate ties) proves the tile's VPWR/VGND rails are tied by the
#     met3 straps. PEX (signoff/pex.tcl, -check 0) of the tile: its rails' largest DC resistance from
#     the pins to a transistor source/drain.
#  4. pitch area <= 30 um^2 (brief); the 12 um^2 design target is reported
#  5. planted faults, each a small Tcl overlay on a COPY of the generated cell (generator untouched):
#     drc_m1   an LBL1 met1 segment moved to 0.10 um from LBL0      -> Magic and KLayout both report
#     drc_poly a WWL poly end cap pushed to 0.11 um from RS1         -> Magic and KLayout both report
#     lvs_short RS0 strapped to LBL0 on met1                         -> LVS fails
#     lvs_open  the RS0 poly cut between its contact and the gate    -> LVS fails
#     lvs_rail  on the flattened tile (pex.tcl's copy): the via2s of the top row's VPWR rail (y=3H)
#               removed (met2/met3 kept), so that row's VPWR meets the pin only through the nwell
#               -> LVS fails (hard-connection check); the flattened copy without it passes (control)
#  6. resize: XWP 0.84, read stacks 0.84, pull-ups 0.55 in a copy of the netlist -> regenerated cell is
#     Magic-DRC clean and passes LVS against the resized netlist (sizes are read, never typed twice)
# Prints one line per check and finally "t_layout_bitcell: PASS|FAIL".
set root [file normalize [file dirname [info script]]/..]
cd $root
set T [file normalize build/tests/t_layout_bitcell]
file delete -force $T; file mkdir $T
set rc_file $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set bad 0
proc ok {cond msg} { global bad; puts [format "%-4s %s" [expr {$cond ? "ok" : "FAIL"}] $msg]; if {!$cond} { incr bad } }
proc magic {script {envset {}}} {
  global rc_file
  set rc [catch {exec env {*}$envset magic -dnull -noconsole -rcfile $rc_file $script < /dev/null 2>@1} out]
  return $out
}
set t0 [clock milliseconds]

# ---------------------------------------------------------------- 1. generate
set lay $T/layout
set out [magic layout/rf_bitcell_2r1w.tcl [list RF_LAYOUT_OUT=$lay]]
set f [open $T/generate.log w]; puts $f $out; close $f
set gen [regexp {CELL rf_bitcell_2r1w W (\S+) H (\S+) AREA (\S+) DRC (\d+) DRAWN (\S+) x (\S+)} $out -> W H A gdrc dw dh]
ok $gen "generator ran (log $T/generate.log)"
if {!$gen} { puts "t_layout_bitcell: FAIL"; exit 1 }
ok [regexp {CELL rf_bitcell_tile W \S+ H \S+ DRC 0} $out] "tile generated (3 x 3, mirrored), generator's own DRC 0"
foreach x {rf_bitcell_2r1w.mag rf_bitcell_2r1w.gds rf_bitcell_2r1w.lef rf_bitcell_tile.mag rf_bitcell_tile.sp rf_bitcell_2r1w.geom.tcl} {
  ok [file readable $lay/$x] "wrote $x"
}
set f [open $lay/rf_bitcell_2r1w.lef]; set lef [read $f]; close $f
ok [expr {[regexp -all {\n  PIN } $lef] == 8 && [regexp "SIZE [format %.3f $W] BY [format %.3f $H]" $lef]}] \
   "LEF: 8 pins, SIZE = abutment box $W x $H"
source $lay/rf_bitcell_2r1w.geom.tcl

# ---------------------------------------------------------------- 5. fault copies (overlays)
proc fault {name body} {
  global lay T
  set d $T/$name; file mkdir $d
  file copy -force $lay/rf_bitcell_2r1w.mag $d/
  set s [open $d/overlay.tcl w]
  puts $s "cd $d\nsource [file normalize layout/lib.tcl]\nload rf_bitcell_2r1w\n$body\nsave rf_bitcell_2r1w\nquit -noprompt"
  close $s
  magic $d/overlay.tcl
  return $d
}
set g [array get geom]
# LBL1's met1 line (between its bottom pad and the top edge) moved left to 0.10 um from the LBL0 line
set dm1 [fault drc_m1 "
  lay::box [expr {$geom(cx)-0.07}] 0.4 [expr {$geom(cx)+0.07}] [expr {$geom(H)-0.4}]
  select area m1
  move left [format %.3f [expr {$geom(cx) - $geom(ax) - 0.24}]]um
"]
# the WWL (write pass) poly end cap stretched 0.10 um towards RS1 (spacing 0.21 -> 0.11)
set dpo [fault drc_poly "lay::R poly [expr {$geom(nL)-0.23}] $geom(g1b) [expr {$geom(nL)-0.13}] $geom(g1t)"]
# RS0 via-stack pad (left edge) tied to the LBL0 bitline on met1
set dsh [fault lvs_short "lay::R m1 0.1 [expr {$geom(y_rs0)-0.07}] $geom(ax) [expr {$geom(y_rs0)+0.07}]"]
# RS0 poly cut between the edge contact and the read-select gate
set dop [fault lvs_open "lay::E poly 0.18 [expr {$geom(r0b)-0.01}] 0.30 [expr {$geom(r0t)+0.01}]"]

# ---------------------------------------------------------------- 6. resized copy of the netlist
set rsz $T/resized; file mkdir $rsz
set f [open netlist/rf_bitcell_2r1w.sp]; set net [read $f]; close $f
foreach {dev w} {XWP 0.84 XR0S 0.84 XR0D 0.84 XR1S 0.84 XR1D 0.84 XPU1 0.55 XPU2 0.55} {
  regsub -line "^($dev .*\\mw=)\\S+" $net "\\1$w" net
}
set f [open $rsz/rf_bitcell_2r1w.sp w]; puts -nonewline $f $net; close $f
set rout [magic layout/rf_bitcell_2r1w.tcl [list RF_LAYOUT_OUT=$rsz/layout RF_NETLIST=$rsz/rf_bitcell_2r1w.sp]]
set f [open $rsz/generate.log w]; puts $f $rout; close $f

# ---------------------------------------------------------------- run the checks in parallel
set jobs {}
proc job {name cmd} {
  global jobs T
  set fh [open "|$cmd 2>@1" r]
  fconfigure $fh -blocking 1
  dict set jobs $name $fh
}
job drc_cell  [list tclsh signoff/drc.tcl rf_bitcell_2r1w -dir $lay -out $T/drc_cell]
job drc_tile  [list tclsh signoff/drc.tcl rf_bitcell_tile -dir $lay -out $T/drc_tile]
job drc_m1    [list tclsh signoff/drc.tcl rf_bitcell_2r1w -dir $dm1 -out $dm1/drc]
job drc_poly  [list tclsh signoff/drc.tcl rf_bitcell_2r1w -dir $dpo -out $dpo/drc]
job lvs_cell  [list tclsh signoff/lvs.tcl rf_bitcell_2r1w -dir $lay -out $T/lvs_cell]
job lvs_tile  [list tclsh signoff/lvs.tcl rf_bitcell_tile -dir $lay -sch $lay/rf_bitcell_tile.sp -out $T/lvs_tile]
job lvs_short [list tclsh signoff/lvs.tcl rf_bitcell_2r1w -dir $dsh -out $dsh/lvs]
job lvs_open  [list tclsh signoff/lvs.tcl rf_bitcell_2r1w -dir $dop -out $dop/lvs]
job lvs_rsz   [list tclsh signoff/lvs.tcl rf_bitcell_2r1w -dir $rsz/layout -sch $rsz/rf_bitcell_2r1w.sp -out $rsz/lvs]
job pex_tile  [list tclsh signoff/pex.tcl rf_bitcell_tile -dir $lay -sch $lay/rf_bitcell_tile.sp -out $T/pex_tile -net LBL0_0 -check 0]
set res [dict create]
proc collect {} {
  global jobs res T
  dict for {name fh} $jobs {
    set txt [read $fh]
    set rc [catch {close $fh}]
    dict set res $name [list $rc [string trimright $txt]]
    set f [open $T/$name.log w]; puts $f $txt; close $f
  }
  set jobs {}
}
collect
# the rail fault needs the flattened tile that pex.tcl leaves in its folder (pins re-labelled)
proc tfault {name body} {
  global T
  set d $T/$name; file mkdir $d
  file copy -force $T/pex_tile/rf_bitcell_tile.mag $d/
  set s [open $d/overlay.tcl w]
  puts $s "cd $d\naddpath $d\nsource [file normalize layout/lib.tcl]\nload rf_bitcell_tile\n$body\nsave rf_bitcell_tile\nquit -noprompt"
  close $s
  magic $d/overlay.tcl
  return $d
}
set y3 [expr {3*$geom(H)}]
set body "lay::E v2 0 [expr {$y3-0.2}] [expr {3*$geom(Wc)+0.2}] [expr {$y3+0.2}]"
foreach x [list $geom(x_vp3) [expr {3*$geom(Wc)}]] {
  append body "\nlay::R m2 [expr {$x-0.185}] [expr {$y3-0.14}] [expr {$x+0.185}] [expr {$y3+0.14}]"
  append body "\nlay::R m3 [expr {$x-0.165}] [expr {$y3-0.2}] [expr {$x+0.165}] [expr {$y3+0.165}]"
}
set drl [tfault lvs_rail $body]
set dtc [tfault tile_flat ""]
job lvs_rail [list tclsh signoff/lvs.tcl rf_bitcell_tile -dir $drl -sch $lay/rf_bitcell_tile.sp -out $drl/lvs]
job lvs_tflat [list tclsh signoff/lvs.tcl rf_bitcell_tile -dir $dtc -sch $lay/rf_bitcell_tile.sp -out $dtc/lvs]
collect
proc last {name} { global res; return [lindex [split [lindex [dict get $res $name] 1] \n] end] }
proc rc {name} { global res; return [lindex [dict get $res $name] 0] }

# ---------------------------------------------------------------- verdicts
ok [expr {[last drc_cell] eq "drc rf_bitcell_2r1w magic 0 klayout 0" && ![rc drc_cell]}] "[last drc_cell]"
ok [expr {[last drc_tile] eq "drc rf_bitcell_tile magic 0 klayout 0" && ![rc drc_tile]}] "[last drc_tile]"
ok [expr {[last lvs_cell] eq "lvs rf_bitcell_2r1w PASS"}] "[last lvs_cell]"
ok [expr {[last lvs_tile] eq "lvs rf_bitcell_tile PASS"}] "[last lvs_tile] (3 x 3 abutment against $lay/rf_bitcell_tile.sp)"
ok [regexp {hard connections: the \d+ nets on device terminals} [lindex [dict get $res lvs_tile] 1]] "tile: VPWR/VGND (and every port) one net without the well/substrate ties (met3 straps)"
ok [expr {[string match "pex rf_bitcell_tile PASS*" [last pex_tile]]}] "tile PEX rails: [expr {[regexp {rails: (.*)} [last pex_tile] -> r] ? $r : [last pex_tile]}]"
ok [expr {[last lvs_tflat] eq "lvs rf_bitcell_tile PASS"}] "control: flattened tile (no fault) -> [last lvs_tflat]"
ok [expr {[string match "lvs rf_bitcell_tile FAIL*softconn*" [last lvs_rail]] && [rc lvs_rail]}] "fault top row's VPWR via2s removed -> [last lvs_rail]"
# 4. area
ok [expr {$A <= 30.0}] "cell pitch $W x $H um = $A um^2 <= 30 um^2 (brief)"
puts [format "info design target 12 um^2: %s (pitch %.2f um^2, %.0f%% of it)" [expr {$A <= 12.0 ? "met" : "MISSED"}] $A [expr {100.0*$A/12}]]
puts [format "info drawn extent incl. half-shared edge contacts/taps/well: %s x %s = %.2f um^2" $dw $dh [expr {$dw*$dh}]]
# 5. faults: every check must go red
foreach {n what} {drc_m1 "met1 spacing cut" drc_poly "poly spacing cut"} {
  set ok [regexp {magic (\d+) klayout (\d+)} [last $n] -> nm nk]
  ok [expr {$ok && $nm > 0 && $nk > 0 && [rc $n]}] "fault $what -> red in both: [last $n]"
  foreach l [split [lindex [dict get $res $n] 1] \n] { if {[string match "  *" $l]} { puts "     |$l" } }
}
foreach {n what} {lvs_short "RS0 shorted to LBL0" lvs_open "RS0 poly opened"} {
  ok [expr {[string match "lvs rf_bitcell_2r1w FAIL*" [last $n]] && [rc $n]}] "fault $what -> [last $n]"
}
# 6. resize
set rok [regexp {CELL rf_bitcell_2r1w W (\S+) H (\S+) AREA (\S+) DRC (\d+)} $rout -> rW rH rA rD]
ok [expr {$rok && $rD == 0}] "resized netlist (XWP/read 0.84, pull-ups 0.55) regenerates: [expr {$rok ? "$rW x $rH = $rA um^2, Magic DRC $rD" : "no cell"}]"
ok [expr {[last lvs_rsz] eq "lvs rf_bitcell_2r1w PASS"}] "resized cell: [last lvs_rsz] against the resized netlist"
puts [format "info runtime %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
puts "t_layout_bitcell: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
