#!/usr/bin/env tclsh
# views/gen_lef.tcl ?-dir build/layout? ?-out views/rf32x8_2r1w.lef?
# The LEF abstract of the macro rf32x8_2r1w for an OpenROAD/OpenLane flow, written by Magic's `lef write`.
#   1. copies DIR/*.mag and DIR/rf32x8_2r1w.gds into a temporary folder under build/ (DIR is only read)
#   2. reads the GDS back into an empty Magic session and takes the top cell's bounding box (as
#      bench/layout.tcl does): the GDS box is wider than Magic's cell box (CIF/GDS output grows the
#      implants), and the abstract's SIZE must cover the whole GDS
#   3. loads the macro from the copy, sets FIXED_BBOX to that box and writes
#        lef write <out> -hide -pinonly
#      -pinonly: a pin is only its labelled port shape (the bottom/top-edge stubs, the met4 stripes), the
#                rest of the pin's net is obstruction (without it the pin would be the whole net on the
#                layer: word-line trunks, DOUT bars reaching into the array)
#      -hide:    one obstruction block per used layer (li1, met1..met4, and nwell) with a cut-out around
#                each pin, instead of ~16000 rectangles of internal geometry: compact, and the router
#                cannot use met1..met4 over the macro; met5 stays free for the chip's PDN
#   4. checks the result (SIZE = GDS box, every .subckt pin present, no met5) and writes OUT; the file
#      holds no date, path or version, so regenerating from the same layout gives an identical file.
# Exit 1 with one line on any problem.
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt [list -dir $root/build/layout -out $root/views/rf32x8_2r1w.lef]
if {[llength $argv] % 2} { puts stderr "usage: tclsh views/gen_lef.tcl ?-dir DIR? ?-out FILE?"; exit 1 }
foreach {k v} $argv {
  if {![info exists opt($k)]} { puts stderr "gen_lef: unknown option $k (use -dir, -out)"; exit 1 }
  set opt($k) $v
}
proc die {m} { puts stderr "gen_lef: $m"; exit 1 }
set cell rf32x8_2r1w
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set rc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
if {![file readable $rc]} { die "$rc missing" }
set dir [file normalize $opt(-dir)]
foreach f [list $cell.mag $cell.gds] { if {![file readable $dir/$f]} { die "$dir/$f missing (run make macro)" } }
set out [file normalize $opt(-out)]

# ---- 1. private copy of the layout
set tmp [file join $root build gen_lef.tmp.[pid]]
file delete -force $tmp
file mkdir $tmp/gds $tmp/mag
foreach f [glob -directory $dir *.mag] { file copy $f $tmp/mag }
file copy $dir/$cell.gds $tmp/gds
proc magic {wd script} {
  global rc
  set h [open $wd/run.tcl w]; puts $h $script; close $h
  catch {exec sh -c "cd '$wd' && magic -dnull -noconsole -rcfile '$rc' run.tcl < /dev/null 2>&1"} o
  return $o
}
proc cleanup {} { global tmp; file delete -force $tmp }

# ---- 2. GDS bounding box (internal units, 0.005 um)
set o [magic $tmp/gds "gds read $cell.gds\nload $cell\nselect top cell\nputs \"BBOX \[box values\] \[cif scale out\]\"\nquit -noprompt"]
if {![regexp {BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)} $o -> gx1 gy1 gx2 gy2 u]} { cleanup; die "could not read the GDS bounding box:\n[string range $o end-1500 end]" }
if {abs($u - 0.005) > 1e-6} { cleanup; die "unexpected internal unit $u um" }

# ---- 3. lef write with FIXED_BBOX = GDS box
set o [magic $tmp/mag [join [list \
  "addpath ." "load $cell" "snap internal" \
  "property FIXED_BBOX {$gx1 $gy1 $gx2 $gy2}" \
  "puts \"FBOX \[property FIXED_BBOX\]\"" \
  "lef write $cell.lef -hide -pinonly" \
  "puts LEFDONE" "quit -noprompt"] \n]]
if {![regexp {FBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $o -> fx1 fy1 fx2 fy2] || "$fx1 $fy1 $fx2 $fy2" ne "$gx1 $gy1 $gx2 $gy2"} {
  cleanup; die "FIXED_BBOX not taken as $gx1 $gy1 $gx2 $gy2:\n[string range $o end-1500 end]"
}
if {![string match *LEFDONE* $o] || ![file readable $tmp/mag/$cell.lef]} { cleanup; die "lef write failed:\n[string range $o end-1500 end]" }
set h [open $tmp/mag/$cell.lef]; set lef [read $h]; close $h
cleanup

# ---- 4. deterministic text, checks
# drop comments and anything run-dependent (Magic writes none today; kept as a guard)
set lines {}
foreach l [split [string trimright $lef] \n] {
  # NOWIREEXTENSIONATPIN is obsolete since LEF 5.6 (OpenROAD warns about it); the file says VERSION 5.7
  if {[regexp {^\s*NOWIREEXTENSIONATPIN} $l]} continue
  if {[regexp {^\s*#} $l] || [regexp -nocase {\m(date|created|timestamp)\M} $l] || [string first $root $l] >= 0 || [string first /tmp $l] >= 0} continue
  lappend lines [string trimright $l]
}
set lef "# $cell abstract: views/gen_lef.tcl (Magic lef write -hide -pinonly); SIZE = the GDS bounding box\n[join $lines \n]\n"
set W [format %.3f [expr {($gx2-$gx1)*0.005}]]; set H [format %.3f [expr {($gy2-$gy1)*0.005}]]
if {![regexp {\n\s*SIZE ([\d.]+) BY ([\d.]+) ;} $lef -> lw lh] || $lw ne $W || $lh ne $H} { die "LEF SIZE [expr {[info exists lw] ? "$lw x $lh" : "missing"}], GDS box $W x $H" }
if {![regexp {\n\s*CLASS BLOCK ;} $lef]} { die "LEF is not CLASS BLOCK" }
if {[regexp {LAYER met5} $lef]} { die "LEF uses met5 (must stay free)" }
set h [open $root/netlist/$cell.sp]; set sp [regsub -all {\n\+} [read $h] " "]; close $h
if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $sp -> pl]} { die "netlist/$cell.sp has no .subckt $cell" }
foreach p [regexp -all -inline {\S+} $pl] {
  if {![regexp "\n  PIN $p\n" $lef]} { die "pin $p missing from the LEF" }
}
file mkdir [file dirname $out]
set h [open $out.tmp w]; fconfigure $h -translation lf; puts -nonewline $h $lef; close $h
file rename -force $out.tmp $out
puts "gen_lef: $out: SIZE $W x $H (GDS box [expr {$gx1*0.005}] [expr {$gy1*0.005}] .. [expr {$gx2*0.005}] [expr {$gy2*0.005}]), [regexp -all {\n  PIN } $lef] pins"
