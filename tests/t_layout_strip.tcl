#!/usr/bin/env tclsh
# tests/t_layout_strip.tcl : the column periphery strip (layout/periph.tcl, layout/cellgen.tcl).
#  1. generates the bitcell, then every strip leaf cell, colstrip and (test mode PERIPH_TEST=1) the
#     4-column row colstrip_row4 (n, h, n, h) and the abutment test colstrip_test (colstrip with two
#     bitcell rows below and two above, mirrored as in the macro, plus the X-mirrored neighbour column)
#     into build/tests/t_layout_strip/layout
#  2. Magic full DRC + KLayout sky130A_mr feol/beol/offgrid (signoff/drc.tcl): 0 and 0 on every leaf
#     cell, colstrip, colstrip_row4 and colstrip_test
#  3. LVS (signoff/lvs.tcl, with its hard-connection check) of every leaf cell against its schematic
#     subckt, of colstrip against netlist/col_periph.sp (+ the leaf files) and of colstrip_test against
#     the schematic the generator writes (bitcells + col_periph)
#  4. periph.geom.tcl: the strip height, the ten clock lines (y inside the strip, full width), the met3
#     bar x positions; every strip cell is one column (3.81 um) wide
#  5. planted fault on a COPY (the generator is not touched): a via1 from the LBL1B met2 track (X2) down
#     onto port 0's GBL met1 in gbl G0 (LBL shorted to the GBL) -> LVS of colstrip must FAIL
# Prints one line per check and finally "t_layout_strip: PASS|FAIL" (exit 1 on failure).
set root [file normalize [file dirname [info script]]/..]
cd $root
set T [file normalize build/tests/t_layout_strip]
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
set LEAF [list $N/lbl_periph.sp $N/read_path.sp $N/drivers.sp]
# leaf cell -> {schematic file, subckt}
set CELLS [dict create \
  lbl_ckp_a    [list $N/lbl_periph.sp lbl_ckp] \
  lbl_ckp_b    [list $N/lbl_periph.sp lbl_ckp] \
  nand_merge_a [list $N/read_path.sp nand_merge] \
  nand_merge_b [list $N/read_path.sp nand_merge] \
  gbl_a        [list $N/read_path.sp gbl] \
  gbl_b        [list $N/read_path.sp gbl] \
  outdrv_a     [list $N/read_path.sp outdrv] \
  outdrv_b     [list $N/read_path.sp outdrv] \
  wdrv         [list $N/drivers.sp wdrv]]

# ---------------------------------------------------------------- 1. generate
set lay $T/layout
set out [magic layout/rf_bitcell_2r1w.tcl [list RF_LAYOUT_OUT=$lay]]
append out [magic layout/periph.tcl [list RF_LAYOUT_OUT=$lay PERIPH_TEST=1]]
set f [open $T/generate.log w]; puts $f $out; close $f
foreach c [concat [dict keys $CELLS] colstrip colstrip_row4 colstrip_test] {
  set g [regexp "CELL $c W (\\S+) (?:H (\\S+) )?DRC (\\d+)" $out -> w h n]
  ok [expr {$g && $n == 0 && [file readable $lay/$c.mag] && [file readable $lay/$c.gds]}] \
     "generated $c: [expr {$g ? "$w x $h um, generator's Magic DRC $n" : "no CELL line (log $T/generate.log)"}]"
  if {$g && [dict exists $CELLS $c]} { ok [expr {abs($w - 3.81) < 1e-6}] "$c is one column wide ($w um)" }
}
if {$bad} { puts "t_layout_strip: FAIL"; exit 1 }
source $lay/rf_bitcell_2r1w.geom.tcl
source $lay/periph.geom.tcl

# ---------------------------------------------------------------- 4. geometry for the driver column
set Hs $pgeom(colstrip,H)
set okc 1
set CLK {PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B}
foreach n $CLK {
  if {![info exists pgeom(colstrip,$n)] || $pgeom(colstrip,$n) <= 0 || $pgeom(colstrip,$n) >= $Hs} { set okc 0 }
}
ok [expr {$okc && [llength [lsort -unique -real [lmap n $CLK {set pgeom(colstrip,$n)}]]] == 10}] "periph.geom.tcl: ten clock lines inside the strip, each at its own height ([join [lmap n $CLK {format %s=%s $n $pgeom(colstrip,$n)}] {, }]), line width $pgeom(colstrip,clkw)"
ok [expr {$pgeom(colstrip,DOUT0) == 0.9 && $pgeom(colstrip,DOUT1) == 2.75 && $pgeom(colstrip,WD) == 0.9 \
          && $pgeom(colstrip,DOUT0,ytop) < $pgeom(colstrip,WD,ybot) - 0.3}] \
   "met3 bars: DOUT0 x $pgeom(colstrip,DOUT0) (0..$pgeom(colstrip,DOUT0,ytop)), DOUT1 x $pgeom(colstrip,DOUT1), WD x $pgeom(colstrip,WD) ($pgeom(colstrip,WD,ybot)..$Hs)"
puts "info colstrip height $Hs um (one column: [format %.2f [expr {$Hs*$geom(Wc)}]] um2, 8 columns: [format %.1f [expr {8*$Hs*$geom(Wc)}]] um2)"

# ---------------------------------------------------------------- 5. fault copy (overlay)
proc fault {name body cell} {
  global lay T
  set d $T/$name; file mkdir $d
  foreach m [glob $lay/*.mag] { file copy -force $m $d/ }
  set s [open $d/overlay.tcl w]
  puts $s "cd $d\naddpath $d\nsource [file normalize layout/lib.tcl]\nload $cell\n$body\nsave $cell\nquit -noprompt"
  close $s
  magic $d/overlay.tcl
  return $d
}
# GBL's met1 in G0: slot 6 of gbl_a (from the N contact to P's GBL column, across X2 = LBL1B's track)
lassign $pgeom(colstrip,inst,G0) - - yg0
set yf [expr {$yg0 + [lindex $pgeom(gbl_a,GBL) 1]}]
set xf $pgeom(strip,X2)
set dsh [fault lvs_lbl_gbl "lay::C v1 $xf $yf 0.26
lay::R m1 [expr {$xf-0.13}] [expr {$yf-0.13}] [expr {$xf+0.13}] [expr {$yf+0.13}]
lay::R m2 [expr {$xf-0.13}] [expr {$yf-0.13}] [expr {$xf+0.13}] [expr {$yf+0.13}]" colstrip]

# ---------------------------------------------------------------- 2./3. DRC and LVS, in parallel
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
set COLSCH [concat $N/col_periph.sp $LEAF]
set TESTSCH [concat $lay/colstrip_test.sp $COLSCH $N/rf_bitcell_2r1w.sp]
set all [concat [dict keys $CELLS] colstrip colstrip_row4 colstrip_test]
# batches of ~8 jobs keep a small machine responsive
set queue {}
foreach c $all { lappend queue drc_$c [list tclsh signoff/drc.tcl $c -dir $lay -out $T/drc_$c] }
dict for {c s} $CELLS {
  lappend queue lvs_$c [list tclsh signoff/lvs.tcl $c -dir $lay -sch [lindex $s 0] -subckt [lindex $s 1] -out $T/lvs_$c]
}
lappend queue lvs_colstrip [list tclsh signoff/lvs.tcl colstrip -dir $lay -sch $COLSCH -subckt col_periph -out $T/lvs_colstrip]
lappend queue lvs_colstrip_test [list tclsh signoff/lvs.tcl colstrip_test -dir $lay -sch $TESTSCH -subckt colstrip_test -out $T/lvs_colstrip_test]
lappend queue lvs_fault [list tclsh signoff/lvs.tcl colstrip -dir $dsh -sch $COLSCH -subckt col_periph -out $dsh/lvs]
set nproc 8
catch { set nproc [expr {max(2, min(12, [exec nproc]))}] }
while {[llength $queue]} {
  foreach {name cmd} [lrange $queue 0 [expr {2*$nproc-1}]] { job $name $cmd }
  set queue [lrange $queue [expr {2*$nproc}] end]
  collect
}
proc last {name} { global res; return [lindex [split [lindex [dict get $res $name] 1] \n] end] }
proc rc {name} { global res; return [lindex [dict get $res $name] 0] }

# ---------------------------------------------------------------- verdicts
foreach c $all {
  ok [expr {[last drc_$c] eq "drc $c magic 0 klayout 0" && ![rc drc_$c]}] "[last drc_$c]"
}
dict for {c s} $CELLS {
  ok [expr {[last lvs_$c] eq "lvs $c PASS" && ![rc lvs_$c]}] "[last lvs_$c] (against [lindex $s 1])"
}
ok [expr {[last lvs_colstrip] eq "lvs colstrip PASS" && ![rc lvs_colstrip]}] "[last lvs_colstrip] (against col_periph)"
ok [regexp {hard connections: the \d+ nets} [lindex [dict get $res lvs_colstrip] 1]] \
   "colstrip: every port (VPWR/VGND rails and straps, bitlines, clocks) one net without the well/substrate ties"
ok [expr {[last lvs_colstrip_test] eq "lvs colstrip_test PASS" && ![rc lvs_colstrip_test]}] \
   "[last lvs_colstrip_test] (8 bitcells + 2 col_periph: both array edges, both column mirrorings)"
ok [expr {[string match "lvs colstrip FAIL*" [last lvs_fault]] && [rc lvs_fault]}] \
   "fault LBL1B shorted to GBL0 by one via1 -> [last lvs_fault]"
puts [format "info runtime %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
puts "t_layout_strip: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
