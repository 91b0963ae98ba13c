# layout/rf32x8_2r1w.tcl -- Magic generator of the macro rf32x8_2r1w (and of the trimmed 16-word
# rf16x8_2r1w of the pattern test and the co-simulation, RF_WORDS=16).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rf32x8_2r1w.tcl
#
# Needs, in the same folder (build/layout by default, env RF_LAYOUT_OUT): the bitcell
# (layout/rf_bitcell_2r1w.tcl), the periphery strip colstrip (layout/periph.tcl) and the driver column
# drvcol for the same RF_WORDS (layout/drvcol.tcl), with their geom files. Writes <top>.mag/.gds,
# <top>.geom.tcl and prints  CELL <top> W <um> H <um> AREA <mm2> ...
#
# Floorplan (x right, y up, origin at the lower left of the abutment frame):
#   x 0 .. XD          drvcol: row drivers of the three ports, clock buffers and delay elements at the
#                      strip's height, the macro's address/clock pins on the bottom edge
#   x XD + b*Wc        bit column b = 0..7 (odd columns mirrored in X, as the bitcell tile)
#   y 0 .. Ys          lower array, words NH..2NH-1 (word NH next to the strip), the Y-mirror image of
#                      the upper array (NH = RF_WORDS/2, Ys = NH*H)
#   y Ys .. Ys+Hs      colstrip per column: LBL precharge and keepers of the four LBLs, the NAND merges,
#                      GBLs, output latches and drivers of both read ports, the write driver
#   y Ys+Hs .. top     upper array, words 0..NH-1 (word 0 next to the strip; row i mirrored in Y when
#                      i is even, so both array edges at the strip show the bitcell's LBL0/n-tap edge)
# Metal: the arrays' word lines are met2 (driven from drvcol at x = XD), bitlines met1; met3 carries
# the supply straps (every column: VGND at x_vg3, VPWR at the column edge shared with the mirrored
# neighbour; drvcol's own) and, per column, the DOUT0/DOUT1 bars (colstrip down to the bottom edge, over
# the lower array) and the WD bar (colstrip up to the top edge, over the upper array).
# met4: one vertical supply stripe over every met3 strap (via3 every half row pitch), VGND stripes
# hanging from a bar along the bottom edge, VPWR from one along the top edge (interleaved combs), all
# labelled VPWR / VGND: the macro's power pins, ready for met5 PDN straps across them. met5 unused.
# Pins: predecoded lines and port clocks on drvcol's bottom-edge shapes (met2 / met3), DOUT0_b and
# DOUT1_b on the bottom edge (met3), WD_b on the top edge (met3), VPWR/VGND met4 stripes.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
namespace import -force lay::R lay::C lay::g

set root $lay::root
set outd [file normalize [expr {[info exists env(RF_LAYOUT_OUT)] ? $env(RF_LAYOUT_OUT) : "$root/build/layout"}]]
set NW [expr {[info exists env(RF_WORDS)] ? $env(RF_WORDS) : 32}]
if {$NW ni {16 32}} { error "RF_WORDS must be 16 or 32" }
set NH [expr {$NW/2}]
set top rf${NW}x8_2r1w
set dcell drvcol
foreach {f what} [list rf_bitcell_2r1w.geom.tcl layout/rf_bitcell_2r1w.tcl periph.geom.tcl layout/periph.tcl \
                       $dcell.geom.tcl "layout/drvcol.tcl (RF_WORDS=$NW)"] {
  if {![file readable $outd/$f]} { error "$outd/$f missing: run $what first" }
}
source $outd/rf_bitcell_2r1w.geom.tcl
source $outd/periph.geom.tcl
source $outd/$dcell.geom.tcl
if {$dgeom(words) != $NW} { error "$outd/$dcell.geom.tcl is for $dgeom(words) words, not $NW" }
set Wc $geom(Wc); set H $geom(H)
set XD $dgeom(XD); set Hs $pgeom(colstrip,H)
set Ys [expr {$NH*$H}]
if {abs($dgeom(Ys) - $Ys) > 1e-6 || abs($dgeom(Hs) - $Hs) > 1e-6} { error "drvcol was built for Ys $dgeom(Ys) Hs $dgeom(Hs), the macro needs $Ys $Hs: regenerate drvcol" }
set Yu [expr {$Ys + $Hs}]
set Htot [expr {$Yu + $NH*$H}]
set NB 8
set Wtot [expr {$XD + $NB*$Wc}]
proc max {args} { return [tcl::mathfunc::max {*}$args] }
proc min {args} { return [tcl::mathfunc::min {*}$args] }

cd $outd
addpath $outd
drc off
cellname create $top
load $top
drc off

# ------------------------------------------------------------------ placement
# getcell puts the child's origin at the given point; a mirrored child extends to the other side
getcell $dcell 0 child 0 0 parent 0um 0um
proc colx {b x} { global XD Wc; return [expr {$b % 2 ? $XD + ($b+1)*$Wc - $x : $XD + $b*$Wc + $x}] }
set nbit 0
for {set b 0} {$b < $NB} {incr b} {
  set X [expr {$XD + $b*$Wc}]
  set mx [expr {$b % 2}]
  set Xo [g [expr {$mx ? $X + $Wc : $X}]]
  # strip
  getcell colstrip [expr {$mx ? "h" : "0"}] child 0 0 parent ${Xo}um [g $Ys]um
  for {set i 0} {$i < $NH} {incr i} {
    # upper array: word i, row [Yu + iH, Yu + (i+1)H], mirrored in Y when i is even
    set my [expr {$i % 2 == 0}]
    set o [expr {$mx ? ($my ? "180" : "h") : ($my ? "v" : "0")}]
    set y [expr {$my ? $Yu + ($i+1)*$H : $Yu + $i*$H}]
    getcell rf_bitcell_2r1w $o child 0 0 parent ${Xo}um [g $y]um
    # lower array: word NH+i, row [Ys - (i+1)H, Ys - iH], the mirror image (unmirrored when i is even)
    set my [expr {$i % 2 == 1}]
    set o [expr {$mx ? ($my ? "180" : "h") : ($my ? "v" : "0")}]
    set y [expr {$my ? $Ys - $i*$H : $Ys - ($i+1)*$H}]
    getcell rf_bitcell_2r1w $o child 0 0 parent ${Xo}um [g $y]um
    incr nbit 2
  }
}

# ------------------------------------------------------------------ extents (drawn, incl. half shapes)
select top cell
lassign [box values] bx1 by1 bx2 by2
# box values are in internal units; cif scale out = um per internal unit
set u [cif scale out]
set XL [expr {$bx1*$u}]; set YB [expr {$by1*$u}]; set XR [expr {$bx2*$u}]; set YT [expr {$by2*$u}]
puts "drawn extent before pins: [g $XL] [g $YB] .. [g $XR] [g $YT]"

# ------------------------------------------------------------------ DOUT / WD bars (met3) and pins
# the pin box at the edge of the drawn extent, on the bar
set k 0
set PINLIST {}
proc tpin {name layer x1 y1 x2 y2 cls use} {
  global k PINLIST
  R $layer $x1 $y1 $x2 $y2
  lay::pin $name $layer $x1 $y1 $x2 $y2 [incr k] $cls $use
  lappend PINLIST $name
}
set bw $pgeom(colstrip,barw)
for {set b 0} {$b < $NB} {incr b} {
  foreach {n dir} {DOUT0 down DOUT1 down WD up} {
    set x [colx $b $pgeom(colstrip,$n)]
    set x1 [expr {$x - $bw/2}]; set x2 [expr {$x + $bw/2}]
    if {$dir eq "down"} {
      R m3 $x1 $YB $x2 [expr {$Ys + 0.5}]
      set pn [expr {$n eq "DOUT0" ? "DOUT0_$b" : "DOUT1_$b"}]
      set BAR($pn) [list $x1 $YB $x2 [expr {$YB + 0.5}]]
    } else {
      R m3 $x1 [expr {$Yu - 0.5}] $x2 $YT
      set pn WD$b
      set BAR($pn) [list $x1 [expr {$YT - 0.5}] $x2 $YT]
    }
  }
}

# ------------------------------------------------------------------ supply: met4 stripes over the met3 straps
set s4 0.80    ;# met4 stripe width
set straps {}
foreach x $dgeom(strap,VGND) { lappend straps VGND $x }
foreach x $dgeom(strap,VPWR) { lappend straps VPWR $x }
for {set b 0} {$b < $NB} {incr b} {
  lappend straps VGND [colx $b $geom(x_vg3)]
  if {$b % 2 == 0} { lappend straps VPWR [colx $b $geom(x_vp3)] }
}
# The two nets interleave as combs: VGND stripes hang from a met4 bar along the bottom edge, VPWR stripes
# from one along the top edge (each stripe stops 0.30 short of the other net's bar). The bars tie the
# driver column's straps to the array's by metal (without them the two met only through the well and
# the substrate). via3 (cut 0.20, drawn as the 0.32 Magic contact: met3 enclosure 0.06) every half row
# pitch along each strap, within its stripe.
set bar4 1.00
set nv3 0
set ylo(VGND) $YB;                              set yhi(VGND) [expr {$YT - $bar4 - 0.30}]
set ylo(VPWR) [expr {$YB + $bar4 + 0.30}];      set yhi(VPWR) $YT
R m4 $XL $YB $XR [expr {$YB + $bar4}]
R m4 $XL [expr {$YT - $bar4}] $XR $YT
set STRIPE(VGND,bar) [list $XL $YB $XR [expr {$YB + $bar4}]]
set STRIPE(VPWR,bar) [list $XL [expr {$YT - $bar4}] $XR $YT]
foreach {n x} $straps {
  R m4 [expr {$x - $s4/2}] $ylo($n) [expr {$x + $s4/2}] $yhi($n)
  for {set y [expr {$H/4.0}]} {$y < $Htot - 0.2} {set y [expr {$y + $H/2.0}]} {
    if {$y - 0.16 < $ylo($n) + 0.065 || $y + 0.16 > $yhi($n) - 0.065} continue
    lay::C v3 $x $y 0.32
    incr nv3
  }
  set STRIPE($n,$x) [list [expr {$x - $s4/2}] $ylo($n) [expr {$x + $s4/2}] $yhi($n)]
}

# ------------------------------------------------------------------ macro pins
# order of netlist/<top>.sp's subckt
set f [open $root/netlist/rf32x8_2r1w.sp]; set t [read $f]; close $f
set order {}
if {$NW == 32} {
  regexp -line {^\.subckt\s+rf32x8_2r1w\s+(.*)$} $t -> order
} else {
  set order {RCLK0 RCLK1 WCLK}
  foreach p {R0 R1 W} { for {set i 0} {$i < $NW/8} {incr i} { lappend order ${p}_PA$i }; for {set i 0} {$i < 8} {incr i} { lappend order ${p}_PB$i } }
  for {set b 0} {$b < 8} {incr b} { lappend order WD$b }
  foreach p {0 1} { for {set b 0} {$b < 8} {incr b} { lappend order DOUT${p}_$b } }
  lappend order VPWR VGND
}
foreach n $order {
  if {[info exists BAR($n)]} {
    lassign $BAR($n) x1 y1 x2 y2
    tpin $n m3 $x1 $y1 $x2 $y2 [expr {[string match WD* $n] ? "input" : "output"}] signal
  } elseif {$n in {VPWR VGND}} {
    # every stripe of the net is a shape of the one port
    set first 1
    foreach key [lsort [array names STRIPE $n,*]] {
      lassign $STRIPE($key) x1 y1 x2 y2
      if {$first} {
        tpin $n m4 $x1 $y1 $x2 $y2 inout [expr {$n eq "VPWR" ? "power" : "ground"}]
        set first 0
      } else {
        R m4 $x1 $y1 $x2 $y2
        lay::box $x1 $y1 $x2 $y2
        label $n FreeSans 0.1 0 0 0 center m4
        port make $k
      }
    }
  } elseif {[info exists dgeom(pin,$n)]} {
    # drvcol's bottom-edge pin: PA/PB met2 0.14 wide, port clocks met3 0.30 wide, from y = 0; carried
    # down to the drawn edge
    set x $dgeom(pin,$n)
    if {$n in {RCLK0 RCLK1 WCLK}} { set lay m3; set w 0.30; set cls input; set use clock } else { set lay m2; set w 0.14; set cls input; set use signal }
    tpin $n $lay [expr {$x - $w/2}] $YB [expr {$x + $w/2}] 0.14 $cls $use
  } else {
    error "macro pin $n: no shape for it"
  }
}
if {[llength [lsort -unique $PINLIST]] != [llength $order]} { error "pins: [llength [lsort -unique $PINLIST]] placed, [llength $order] in the subckt" }

# ------------------------------------------------------------------ boundary, save
select top cell
lassign [box values] bx1 by1 bx2 by2
set XL [expr {$bx1*$u}]; set YB [expr {$by1*$u}]; set XR [expr {$bx2*$u}]; set YT [expr {$by2*$u}]
box values $bx1 $by1 $bx2 $by2
# (property values are taken in lambda = 2 internal units, as layout/periph.tcl's cells)
property FIXED_BBOX [lmap v [list $bx1 $by1 $bx2 $by2] {expr {$v/2}}]
set Wd [expr {$XR - $XL}]; set Hd [expr {$YT - $YB}]
set area [expr {$Wd*$Hd*1e-6}]
set bitarea [expr {$Wc*$H*$NW*8*1e-6}]
save $top
gds write $top.gds
set f [open $outd/$top.geom.tcl w]
puts $f "# $top geometry (layout/rf32x8_2r1w.tcl): um"
foreach {k2 v} [list XD $XD Wc $Wc H $H Ys $Ys Hs $Hs Yu $Yu Htot $Htot Wtot $Wtot XL [g $XL] YB [g $YB] XR [g $XR] YT [g $YT] \
                 W [g $Wd] Hd [g $Hd] area_mm2 [format %.6f $area] bitcells $nbit efficiency [format %.3f [expr {$bitarea/$area}]] via3 $nv3] {
  puts $f [list set mgeom($k2) $v]
}
close $f
puts "CELL $top W [g $Wd] H [g $Hd] AREA [format %.6f $area] mm2 BITCELLS $nbit EFFICIENCY [format %.3f [expr {$bitarea/$area}]] PINS [llength $PINLIST]"
quit -noprompt
