#!/usr/bin/env tclsh
# tests/t_layout_lbl16.tcl : the 16-word LBL slices lbl16_ckp / lbl16_pk0 (layout/lbl16.tcl).
#  1. generates the bitcell, then dly, lbl16_ckp, lbl16_pk0 into build/tests/t_layout_lbl16/layout
#  2. Magic full DRC + KLayout sky130A_mr feol/beol/offgrid (signoff/drc.tcl): 0 and 0 on both slices
#     and on dly; a 2-slice pk0 tile mirrored in X (the periphery's side-by-side abutment) is Magic-clean
#  3. LVS (signoff/lvs.tcl) against netlist/lbl16.sp + the leaf netlists, hierarchical (16 bitcells and
#     dly compared as subcells, the periphery flattened from lbl_ckp/lbl_pk0 + nand_merge)
#  4. PEX (signoff/pex.tcl) of both slices: flat RC netlist, top subckt pins = lbl16.sp order, loads in
#     ngspice (op); LBL0 C and R printed
#  5. planted faults, each a small Tcl overlay on a COPY (the generator is not touched):
#     drc_ksp   LBL0's met1 pad over PK1's drain stretched to 0.07 um from the keeper-source (VPWR)
#               rail                                                  -> Magic and KLayout both report
#     lvs_short LBL0 met1 strapped to the keeper-gate / NAND-output line M -> LVS fails
#     lvs_open  row 5's RS0 poly cut between its contact and the select gate, on the flattened slice
#               (the flattened copy without the cut passes LVS: the control) -> LVS fails
#     lvs_rail  the via2 between the met3 VPWR strap and the VPWR rail of rows 7/8 (y=8H) removed on the
#               flattened slice (met2/met3 kept): those rows' VPWR meets the pin only through the nwell
#               -> LVS fails (lvs.tcl's hard-connection check), and PEX fails its rail R check
#  6. hard connections: lvs.tcl's check (taps removed, unique labels) passes on both slices, so every
#     row's VPWR/VGND rails and the LBL0/LBL1/WBL tracks reach the pins by metal; PEX rail numbers
# Prints one line per check and finally "t_layout_lbl16: PASS|FAIL".
set root [file normalize [file dirname [info script]]/..]
cd $root
set T [file normalize build/tests/t_layout_lbl16]
file delete -force $T; file mkdir $T
set rc_file $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set bad 0
proc ok {cond msg} { global bad; puts [format "%-4s %s" [expr {$cond ? "ok" : "FAIL"}] $msg]; if {!$cond} { incr bad } }
proc magic {script {envset {}}} {
  global rc_file
  catch {exec env {*}$envset magic -dnull -noconsole -rcfile $rc_file $script < /dev/null 2>@1} out
  return $out
}
set t0 [clock milliseconds]
set N netlist
set SCH [list $N/lbl16.sp $N/lbl_periph.sp $N/read_path.sp $N/drivers.sp $N/rf_bitcell_2r1w.sp]

# ---------------------------------------------------------------- 1. generate
set lay $T/layout
set out [magic layout/rf_bitcell_2r1w.tcl [list RF_LAYOUT_OUT=$lay]]
append out [magic layout/lbl16.tcl [list RF_LAYOUT_OUT=$lay]]
set f [open $T/generate.log w]; puts $f $out; close $f
foreach c {dly lbl16_ckp lbl16_pk0} {
  set g [regexp "CELL $c W (\\S+) H (\\S+)\[^\\n\]*DRC (\\d+)" $out -> w h n]
  ok [expr {$g && $n == 0 && [file readable $lay/$c.mag] && [file readable $lay/$c.gds]}] \
     "generated $c: [expr {$g ? "$w x $h um, generator's Magic DRC $n" : "no CELL line (log $T/generate.log)"}]"
  if {$g} { set dim($c) "$w x $h" }
}
if {$bad} { puts "t_layout_lbl16: FAIL"; exit 1 }
regexp {CELL lbl16_ckp [^\n]*PERIPH (\S+)} $out -> pck
regexp {CELL lbl16_pk0 [^\n]*PERIPH (\S+)} $out -> ppk
regexp {CELL lbl16_ckp [^\n]*BBOX \S+ (\S+)} $out -> yb
puts "info periphery below the 16 rows (to the pin row, within the 3.81 um column): ckp $pck um, pk0 $ppk um; ckp with dly: [format %.3f [expr {-$yb}]] um"
source $lay/lbl16.geom.tcl
source $lay/rf_bitcell_2r1w.geom.tcl

# ---------------------------------------------------------------- 5. fault copies (overlays)
proc fault {name body {cell lbl16_ckp} {src ""}} {
  global lay T
  if {$src eq ""} { set src $lay }
  set d $T/$name; file mkdir $d
  foreach m [glob $src/*.mag] { file copy -force $m $d/ }
  set s [open $d/overlay.tcl w]
  puts $s "cd $d\naddpath $d\nsource [file normalize layout/lib.tcl]\nload $cell\n$body\nsave $cell\nquit -noprompt"
  close $s
  magic $d/overlay.tcl
  return $d
}
set ax $geom(ax)
# (a) LBL0's pickup pad over the keeper drain stretched right, 0.07 um from the keeper-source rail
set ybar [expr {$lgeom(ckp,y1c) + 0.42}]
set dksp [fault drc_ksp "lay::R m1 [expr {$ax+0.13}] [expr {$ybar-0.16}] 0.73 [expr {$ybar+0.16}]"]
# (b) LBL0 strapped to M on met1 at the keeper-gate row
set dsh [fault lvs_short "lay::R m1 [expr {$ax}] [expr {$lgeom(ckp,yr2)-0.07}] [expr {$lgeom(ckp,xkg)}] [expr {$lgeom(ckp,yr2)+0.07}]"]

# ---------------------------------------------------------------- pk0 tile (two slices mirrored in X)
set tl $T/tile; file mkdir $tl
foreach m [glob $lay/*.mag] { file copy -force $m $tl/ }
set s [open $tl/tile.tcl w]
puts $s "cd $tl\naddpath $tl\nsource [file normalize layout/lib.tcl]\ncellname create lbl16_pk0_tile\nload lbl16_pk0_tile\n\
getcell lbl16_pk0 0 child 0 0 parent 0um 0um\ngetcell lbl16_pk0 h child 0 0 parent [expr {2*$geom(Wc)}]um 0um\n\
puts \"TILEDRC \[lay::drc_count\]\"\nsave lbl16_pk0_tile\nquit -noprompt"
close $s
set tout [magic $tl/tile.tcl]

# ---------------------------------------------------------------- run the checks in parallel
set jobs {}
proc job {name cmd} { global jobs; dict set jobs $name [open "|$cmd 2>@1" r] }
proc collect {} {
  global jobs res T
  dict for {name fh} $jobs {
    set txt [read $fh]; set rc [catch {close $fh}]
    dict set res $name [list $rc [string trimright $txt]]
    set f [open $T/$name.log w]; puts $f $txt; close $f
  }
  set jobs {}
}
set res [dict create]
foreach c {lbl16_ckp lbl16_pk0 dly} { job drc_$c [list tclsh signoff/drc.tcl $c -dir $lay -out $T/drc_$c] }
foreach c {lbl16_ckp lbl16_pk0} {
  job lvs_$c [list tclsh signoff/lvs.tcl $c -dir $lay -sch $SCH -out $T/lvs_$c]
  job pex_$c [list tclsh signoff/pex.tcl $c -dir $lay -out $T/pex_$c]
}
job drc_ksp   [list tclsh signoff/drc.tcl lbl16_ckp -dir $dksp -out $dksp/drc]
job lvs_short [list tclsh signoff/lvs.tcl lbl16_ckp -dir $dsh -sch $SCH -out $dsh/lvs]
collect
# (c) needs the flattened slice that pex.tcl leaves in its folder (pins re-labelled): control + fault
set flat $T/pex_lbl16_ckp
set y5 [expr {5*$geom(H)}]
set dop [fault lvs_open "lay::E poly 0.18 [expr {$y5+$geom(r0b)-0.01}] 0.30 [expr {$y5+$geom(r0t)+0.01}]" lbl16_ckp $flat]
set dctl [fault flat_ctl "" lbl16_ckp $flat]
set y8 [expr {8*$geom(H)}]; set xv $geom(x_vp3)
set drl [fault lvs_rail "lay::E v2 [expr {$xv-0.2}] [expr {$y8-0.2}] [expr {$xv+0.2}] [expr {$y8+0.2}]
lay::R m2 [expr {$xv-0.185}] [expr {$y8-0.14}] [expr {$xv+0.185}] [expr {$y8+0.14}]
lay::R m3 [expr {$xv-0.165}] [expr {$y8-0.2}] [expr {$xv+0.165}] [expr {$y8+0.2}]" lbl16_ckp $flat]
job lvs_rail [list tclsh signoff/lvs.tcl lbl16_ckp -dir $drl -sch $SCH -out $drl/lvs]
job pex_rail [list tclsh signoff/pex.tcl lbl16_ckp -dir $drl -out $drl/pex -check 0]
job lvs_open [list tclsh signoff/lvs.tcl lbl16_ckp -dir $dop -sch $SCH -out $dop/lvs]
job lvs_flat [list tclsh signoff/lvs.tcl lbl16_ckp -dir $dctl -sch $SCH -out $dctl/lvs]
collect
proc last {name} { global res; return [lindex [split [lindex [dict get $res $name] 1] \n] end] }
proc rc {name} { global res; return [lindex [dict get $res $name] 0] }

# ---------------------------------------------------------------- verdicts
foreach c {lbl16_ckp lbl16_pk0 dly} {
  ok [expr {[last drc_$c] eq "drc $c magic 0 klayout 0" && ![rc drc_$c]}] "[last drc_$c]"
}
ok [regexp {TILEDRC 0} $tout] "pk0 slices side by side, mirrored in X: Magic DRC [expr {[regexp {TILEDRC (\d+)} $tout -> n] ? $n : "?"}]"
foreach c {lbl16_ckp lbl16_pk0} {
  set l [last lvs_$c]
  set o "$T/lvs_$c/$c.out"
  set hier [expr {[file readable $o] && [regexp {rf_bitcell_2r1w \(16\)} [read [set fh [open $o]]]]}]
  catch {close $fh}
  ok [expr {$l eq "lvs $c PASS" && $hier}] "$l (16 rf_bitcell_2r1w compared as subcells, periphery flat)"
}
foreach c {lbl16_ckp lbl16_pk0} {
  ok [regexp {hard connections: the \d+ nets on device terminals} [lindex [dict get $res lvs_$c] 1]] \
     "$c: every port (VPWR/VGND of all 16 rows, LBL0/LBL1/WBL) one net without the well/substrate ties"
}
foreach c {lbl16_ckp lbl16_pk0} {
  ok [expr {[string match "pex $c PASS*" [last pex_$c]]}] "[last pex_$c]"
}
set f [open $T/pex_lbl16_ckp/lbl16_ckp.spice]; set px [read $f]; close $f
regexp {\n\.subckt lbl16_ckp ([^\n]*)} $px -> ppins
set f [open $N/lbl16.sp]; set sx [read $f]; close $f
regexp {\n\.subckt lbl16_ckp ([^\n]*)} $sx -> spins
ok [expr {[string trim $ppins] eq [string trim $spins]}] "extracted lbl16_ckp pins = netlist/lbl16.sp order ([llength $ppins] pins)"
set ok [regexp {magic (\d+) klayout (\d+)} [last drc_ksp] -> nm nk]
ok [expr {$ok && $nm > 0 && $nk > 0 && [rc drc_ksp]}] "fault keeper-to-LBL0 met1 spacing 0.07 -> red in both: [last drc_ksp]"
foreach l [split [lindex [dict get $res drc_ksp] 1] \n] { if {[string match "  *" $l]} { puts "     |$l" } }
ok [expr {[string match "lvs lbl16_ckp FAIL*" [last lvs_short]] && [rc lvs_short]}] "fault LBL0 shorted to M -> [last lvs_short]"
ok [expr {[last lvs_flat] eq "lvs lbl16_ckp PASS"}] "control: flattened slice (no fault) -> [last lvs_flat]"
ok [expr {[string match "lvs lbl16_ckp FAIL*" [last lvs_open]] && [rc lvs_open]}] "fault RS0_5 poly opened -> [last lvs_open]"
ok [expr {[string match "lvs lbl16_ckp FAIL*softconn*" [last lvs_rail]] && [rc lvs_rail]}] "fault VPWR strap via2 of rows 7/8 removed -> [last lvs_rail]"
ok [expr {[string match "pex lbl16_ckp FAIL*rail VPWR*" [last pex_rail]] && [rc pex_rail]}] \
   "same fault -> PEX rail check: [expr {[regexp {(rail VPWR: [^;|]*)} [last pex_rail] -> m] ? $m : [last pex_rail]}]"
puts [format "info runtime %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
puts "t_layout_lbl16: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
