#!/usr/bin/env tclsh
# bench/layout.tcl ?-dir DIR? ?-out FILE?
# The layout rows of the specification table, read off the layout itself:
#   a_bitcell     the bitcell's abutment box (array pitch) from DIR/rf_bitcell_2r1w.mag's FIXED_BBOX  [um^2]
#   a_macro       the bounding box of the macro GDS DIR/rf32x8_2r1w.gds, read back by Magic          [mm^2]
#   w_macro, h_macro, eff_array (256 bitcell pitches / macro area), and the design targets (reported,
#   not held): a_bitcell_target 12 um^2, a_macro_target 0.006 mm^2.
# Prints "name value unit" lines (and writes them to FILE). Exit 2 when the layout is missing.
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt [list -dir $root/build/layout -out ""]
array set opt $argv
proc die {m} { puts stderr "layout: $m"; exit 2 }
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set dir [file normalize $opt(-dir)]
foreach f {rf_bitcell_2r1w.mag rf32x8_2r1w.gds} { if {![file readable $dir/$f]} { die "$dir/$f missing (run make layout)" } }
# the bitcell's abutment box: FIXED_BBOX of its .mag, in internal units (0.005 um, magscale 1 2)
set f [open $dir/rf_bitcell_2r1w.mag]; set t [read $f]; close $f
if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> x1 y1 x2 y2]} { die "rf_bitcell_2r1w.mag has no FIXED_BBOX" }
if {![regexp {magscale 1 2} $t]} { die "rf_bitcell_2r1w.mag: unexpected magscale" }
set wc [expr {($x2-$x1)*0.005}]; set hc [expr {($y2-$y1)*0.005}]
# the macro: read the GDS into an empty Magic session and take the top cell's bounding box
set tmp [file join $root build layout_figs.[pid]]
file mkdir $tmp
set s [open $tmp/bbox.tcl w]
puts $s "gds read $dir/rf32x8_2r1w.gds\nload rf32x8_2r1w\nselect top cell\nputs \"BBOX \[box values\] \[cif scale out\]\"\nquit -noprompt"
close $s
catch {exec sh -c "cd $tmp && magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc bbox.tcl < /dev/null 2>&1"} out
file delete -force $tmp
if {![regexp {BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)} $out -> bx1 by1 bx2 by2 u]} { die "could not read the GDS bounding box:\n[string range $out end-2000 end]" }
set wm [expr {($bx2-$bx1)*$u}]; set hm [expr {($by2-$by1)*$u}]
set am [expr {$wm*$hm*1e-6}]
set lines {}
lappend lines "a_bitcell [format %.3f [expr {$wc*$hc}]] um^2" "w_bitcell [format %.3f $wc] um" "h_bitcell [format %.3f $hc] um"
lappend lines "a_macro [format %.6f $am] mm^2" "w_macro [format %.3f $wm] um" "h_macro [format %.3f $hm] um"
lappend lines "eff_array [format %.3f [expr {256*$wc*$hc*1e-6/$am}]] ratio"
lappend lines "a_bitcell_target 12 um^2" "a_macro_target 0.006 mm^2"
puts [join $lines \n]
if {$opt(-out) ne ""} {
  file mkdir [file dirname $opt(-out)]
  set f [open $opt(-out).tmp w]; puts $f [join $lines \n]; close $f
  file rename -force $opt(-out).tmp $opt(-out)
}
