#!/usr/bin/env tclsh
# tests/t_layout_macro.tcl : the macro rf32x8_2r1w signed off (layout/rf32x8_2r1w.tcl and the generators
# under it), with planted layout faults.
#  1. generates bitcell, colstrip, drvcol and the macro into build/tests/t_layout_macro/layout; the
#     macro's area (GDS bounding box, bench/layout.tcl) against spec/spec.tcl's a_macro limit, and
#     the design target 0.006 mm^2 reported
#  2. Magic full DRC + KLayout sky130A_mr (feol/beol/offgrid): 0 and 0
#  3. LVS against netlist/rf32x8_2r1w.sp + leaf netlists, pins and sizes, hard connections: PASS
#  4. planted faults, each on a COPY (the generators are not touched), LVS must FAIL:
#     lvs_lbl_gbl  one via1 from the LBL1B met2 track onto port 0's GBL in every colstrip (column 3's
#                  strip is the same cell) -> LBL shorted to GBL
#     lvs_rs_open  word 5's RS0 met2 line cut in drvcol between the driver and the array
#     lvs_size     the layout regenerated from a netlist copy in which the keeper PK1 is drawn at twice its
#                  width (the generators read every W/L from the netlists) -> property error, compared
#                  with the real schematic
#     and a control: the unmodified copy through the same overlay machinery passes.
# Prints one line per check and finally "t_layout_macro: PASS|FAIL".
set root [file normalize [file dirname [info script]]/..]
cd $root
source spec/spec.tcl
set T [file normalize build/tests/t_layout_macro]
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
set SCH [list netlist/rf32x8_2r1w.sp netlist/rf_col.sp netlist/drivers.sp netlist/lbl_periph.sp netlist/read_path.sp netlist/rf_bitcell_2r1w.sp]

# ---------------------------------------------------------------- 1. generate
proc generate {lay {netd ""}} {
  file mkdir $lay
  set e [list RF_LAYOUT_OUT=$lay RF_WORDS=32]
  if {$netd ne ""} { lappend e LBL_NETDIR=$netd }
  set out ""
  foreach g {rf_bitcell_2r1w periph drvcol rf32x8_2r1w} { append out [magic layout/$g.tcl $e] }
  set f [open $lay/generate.log w]; puts $f $out; close $f
  return $out
}
set lay $T/layout
set out [generate $lay]
set g [regexp {CELL rf32x8_2r1w W (\S+) H (\S+) AREA (\S+) mm2 BITCELLS (\d+) EFFICIENCY (\S+) PINS (\d+)} $out -> w h a nb eff np]
ok [expr {$g && $nb == 256 && $np == 65 && [file readable $lay/rf32x8_2r1w.gds]}] \
   "generated rf32x8_2r1w: [expr {$g ? "$w x $h um, $nb bitcells, $np pins" : "no CELL line (log $lay/generate.log)"}]"
if {!$g} { puts "t_layout_macro: FAIL"; exit 1 }
foreach r $SPEC { if {[dict get $r id] eq "amacro"} { set alim [dict get $r limit] } }
set lf [exec tclsh bench/layout.tcl -dir $lay]
regexp {a_macro (\S+) mm\^2} $lf -> agds
regexp {eff_array (\S+)} $lf -> effg
ok [expr {$agds <= $alim}] "macro area (GDS bounding box) $agds mm^2 <= spec limit $alim mm^2; design target 0.006 mm^2 [expr {$agds <= 0.006 ? "met" : "NOT met"}]; array efficiency $effg"

# ---------------------------------------------------------------- 4. fault copies
proc fault {name body cell {src ""}} {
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
source $lay/periph.geom.tcl
source $lay/drvcol.geom.tcl
# (a) LBL1B's met2 track (X2) via1 onto port 0's GBL met1 in the strip's G0
lassign $pgeom(colstrip,inst,G0) - - yg0
set yf [expr {$yg0 + [lindex $pgeom(gbl_a,GBL) 1]}]; set xf $pgeom(strip,X2)
set dsh [fault lvs_lbl_gbl "lay::C v1 $xf $yf 0.26
lay::R m1 [expr {$xf-0.13}] [expr {$yf-0.13}] [expr {$xf+0.13}] [expr {$yf+0.13}]
lay::R m2 [expr {$xf-0.13}] [expr {$yf-0.13}] [expr {$xf+0.13}] [expr {$yf+0.13}]" colstrip]
# (b) RS0_5's met2 stub cut 0.3 um left of the array edge
set yr $dgeom(out,RS0_5); set xr [expr {$dgeom(XD) - 0.30}]
set dop [fault lvs_rs_open "lay::E m2 [expr {$xr-0.06}] [expr {$yr-0.10}] [expr {$xr+0.06}] [expr {$yr+0.10}]" drvcol]
# control: the same machinery, no change
set dct [fault control "" drvcol]
# (c) PK1 drawn at twice its width: the layout generated from a netlist copy
set nd $T/netlist_pk1x2; file mkdir $nd
foreach f [glob netlist/*.sp] { file copy -force $f $nd/ }
set f [open $nd/lbl_periph.sp]; set t [read $f]; close $f
set n [regsub {(XPK1 LBL KG VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=)0\.42} $t {\10.84} t]
set f [open $nd/lbl_periph.sp w]; puts -nonewline $f $t; close $f
ok [expr {$n == 1}] "fault copy netlist: PK1 0.42 -> 0.84 um in lbl_ckp"
set dsz $T/lvs_size
set gout [generate $dsz $nd]
ok [regexp {CELL rf32x8_2r1w W} $gout] "macro regenerated with the mis-sized PK1"

# ---------------------------------------------------------------- 2.-4. DRC and LVS, in parallel
set jobs {}
proc job {name cmd} { global jobs; dict set jobs $name [open "|$cmd 2>@1" r] }
set res [dict create]
proc collect {} {
  global jobs res T
  dict for {name fh} $jobs {
    set txt [read $fh]; set rc [catch {close $fh}]
    dict set res $name [list $rc [string trimright $txt]]
    set f [open $T/$name.log w]; puts $f $txt; close $f
  }
  set jobs {}
}
proc last {name} { global res; return [lindex [split [lindex [dict get $res $name] 1] \n] end] }
proc rc {name} { global res; return [lindex [dict get $res $name] 0] }
job drc [list tclsh signoff/drc.tcl rf32x8_2r1w -dir $lay -out $T/drc]
job lvs [list tclsh signoff/lvs.tcl rf32x8_2r1w -dir $lay -sch $SCH -out $T/lvs]
job lvs_ctl [list tclsh signoff/lvs.tcl rf32x8_2r1w -dir $dct -sch $SCH -out $dct/lvs -softconn 0]
job lvs_lbl_gbl [list tclsh signoff/lvs.tcl rf32x8_2r1w -dir $dsh -sch $SCH -out $dsh/lvs -softconn 0]
job lvs_rs_open [list tclsh signoff/lvs.tcl rf32x8_2r1w -dir $dop -sch $SCH -out $dop/lvs -softconn 0]
job lvs_size [list tclsh signoff/lvs.tcl rf32x8_2r1w -dir $dsz -sch $SCH -out $dsz/lvs -softconn 0]
collect
ok [expr {[regexp {drc rf32x8_2r1w magic 0 klayout 0} [last drc]] && ![rc drc]}] "DRC: [last drc]"
ok [expr {[last lvs] eq "lvs rf32x8_2r1w PASS" && ![rc lvs]}] "LVS: [last lvs]"
ok [expr {[last lvs_ctl] eq "lvs rf32x8_2r1w PASS"}] "control copy (overlay machinery, no change): [last lvs_ctl]"
ok [expr {[string match "lvs rf32x8_2r1w FAIL*" [last lvs_lbl_gbl]] && [rc lvs_lbl_gbl]}] "fault LBL1B shorted to GBL0 -> [last lvs_lbl_gbl]"
ok [expr {[string match "lvs rf32x8_2r1w FAIL*" [last lvs_rs_open]] && [rc lvs_rs_open]}] "fault RS0_5 opened -> [last lvs_rs_open]"
set szout [lindex [dict get $res lvs_size] 1]
ok [expr {[string match "lvs rf32x8_2r1w FAIL*" [last lvs_size]] && [rc lvs_size] && [regexp -nocase {propert} $szout]}] \
   "fault PK1 mis-sized (0.84 for 0.42) -> [last lvs_size]"
puts "t_layout_macro: [expr {([clock milliseconds]-$t0)/1000.0}] s"
puts "t_layout_macro: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
