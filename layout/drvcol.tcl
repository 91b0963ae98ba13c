# layout/drvcol.tcl -- Magic generator of the macro's left driver column `drvcol` (row drivers, clock
# buffers, delay elements) and its leaf cells rowdrv, ckbuf, drvdly.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/drvcol.tcl
#
# Needs build/layout/rf_bitcell_2r1w.geom.tcl (run layout/rf_bitcell_2r1w.tcl first). Reads
# build/layout/periph.geom.tcl (pgeom(colstrip,H) = strip height Hs, pgeom(colstrip,NET) = centre y of
# the strip clock line NET relative to the strip bottom, its width pgeom(colstrip,NET,w),
# pgeom(colstrip,clkw) or pgeom(colstrip,w), default 0.20) when it holds colstrip entries; otherwise a
# placeholder strip (Hs = 30, lines at 1.0 .. 6.0 um). Every W/L comes from netlist/drivers.sp.
# Env: RF_WORDS (32 | 16, default 32), RF_LAYOUT_OUT (folder, default build/layout), LBL_NETDIR
# (netlists, default netlist/), DRVCOL_PGEOM (another periph geom file), DRVCOL_NODRC=1 (skip the
# generator's own Magic DRC of drvcol; signoff/drc.tcl does it), DRVCOL_STAGE=cells (leaf cells only).
# Writes rowdrv / ckbuf / drvdly / drvcol .mag/.gds, drvcol.geom.tcl (array dgeom) and drvcol.sp (the
# column's schematic for LVS: subckt drvcol with the pins below, instances exactly as
# netlist/rf32x8_2r1w.sp -- checked line by line for 32 words), and prints
#   CELL <name> W <um> H <um> DRC <n>
# LVS:  tclsh signoff/lvs.tcl drvcol -sch "build/layout/drvcol.sp netlist/drivers.sp" -subckt drvcol
#
# drvcol pins (subckt order): RCLK0 RCLK1 WCLK, R0_PA* R0_PB0..7, R1_PA* R1_PB0..7, W_PA* W_PB0..7 (the
# macro pins, on the bottom edge y = 0: PA/PB met2, the three clocks met3, all at x = gx0 + k*0.35),
# RS0_w RS1_w WWL_w (met2 at x = XD, the bitcell's line heights, every word), CK0 CKB0 CKD0 CK1 CKB1
# CKD1 (met1 stubs ending at x = XD at the strip's line heights and width), VPWR VGND (met3 straps).
#
# drvcol.geom.tcl, array dgeom (um, column frame, origin lower left):
#   XD, H (column height), Ys, Hs (strip bottom and height), P, gx0 (track grid x = gx0 + k*P), words,
#   pgeom_src
#   pin,NAME      x of each bottom-edge pin          track,NAME    x of every met2 track (CK tracks too)
#   strap,VGND / strap,VPWR   x of the met3 straps (0.33 wide, y -0.365 .. H + 0.365)
#   stub,NET      {y_abs y_rel_to_Ys width} of the six strip clock stubs (spine,NET: their met2 column)
#   out,RS0_w ..  y of every word-line stub at x = XD
#   land,RCLKn    {x y} where a clock's met3 line lands      bar,VPWR/VGND  y of the strip supply bars
#   cell,NAME     {cell x y} of the strip cells              ox,A|B|C, port,A|B|C  region origins / ports
#   rowdrv,xPA ..  pin pads of rowdrv (cell frame)           cell,rowdrv|ckbuf|drvdly,W  widths
#
# ---- cells
#   rowdrv   one row driver (NAND3 + inverter), pitched to one bitcell row (H = 2.58): a "chain" with
#            HORIZONTAL gates stacked in y (PA, PB, CK, RSN, RSN; the output inverter in 2 fingers),
#            N diffusion left, P right. Bottom edge: RSN contacts (private), top edge: VGND/VPWR
#            contacts, p-tap, and the supply via stacks (mcon/via1/via2) half-shared with the row
#            mirrored in Y; n-tap beside the narrow P part. Inputs on met1 pads at the left (PA, CK one
#            column, PB staggered), RS on a met1 bar over the c4 contacts.
#   ckbuf    two inverters (A -> CKN -> CK), a horizontal standard-cell row (gates vertical, 4 fingers
#            for the second stage), met1 rails, li inside; A and CKN pins at the gate-contact height
#            (A's line must leave to the left), CK on a met1 bar inside the P row.
#   drvdly   the delay element `dly` (6 inverters) in the same style. (Named drvdly, not dly: the
#            lbl16 slices own build/layout/dly.mag, which has met2 pins; LVS flattens it against dly.)
# ---- column (x from 0 to XD, y from 0: lower array, strip, upper array as the lead's floorplan)
#   regions  A (port 1, RS1), B (write, WWL), C (port 0, RS0) side by side, one rowdrv per row each, with
#            the region's vertical met2 tracks (CK, PA.., PB0..7) on the 0.35 um grid over the cell; a
#            row's three inputs per driver are met1 stubs from the cell's pads to the tracks (via1).
#   outputs  C: RS bar straight right; B: RS bar, jog at the B/C boundary to y_mid; A: RS bar left to
#            a jog at the column's left edge down to y_lo; the three met1 lines cross to the output zone, go to met2
#            (via1) and end as met2 lines at the bitcell's RS0/RS1/WWL heights at x = XD.
#   supply   every rowdrv has its VGND and VPWR stack at the shared top edge; vertical met3 straps
#            (0.33 wide) over all six stacks (3 VGND, 3 VPWR) through the full height; two met1 bars in
#            the strip tie the six straps (one net each without the lead's met4 stripes).
#   strip    ckbuf x3 and drvdly x2 stacked under the tracks; RCLK0/RCLK1/WCLK come up on met3 over a
#            region's CK column (no bottom pin there, so every pin has its own x), step over in the strip
#            and land (via2/via1) in the neighbouring lower-only PA column, free in the strip; ckbuf CK and drvdly A go to the
#            port's CK track; CKB0, CKD0, CK1, CKB1, CKD1 go right to met2 spines in free columns
#            (region C's stack and PA columns, the output zone), which end in the met1 stubs to x = XD at
#            the periphery's heights; the CK0 stub leaves the CK0 track (region C) directly.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
namespace import -force lay::R lay::C lay::g

set root $lay::root
set outd [file normalize [expr {[info exists env(RF_LAYOUT_OUT)] ? $env(RF_LAYOUT_OUT) : "$root/build/layout"}]]
set netd [file normalize [expr {[info exists env(LBL_NETDIR)] ? $env(LBL_NETDIR) : "$root/netlist"}]]
set NW [expr {[info exists env(RF_WORDS)] ? $env(RF_WORDS) : 32}]
if {$NW ni {16 32}} { error "RF_WORDS must be 16 or 32" }
file mkdir $outd
if {![file readable $outd/rf_bitcell_2r1w.geom.tcl]} { error "$outd/rf_bitcell_2r1w.geom.tcl missing: run layout/rf_bitcell_2r1w.tcl first" }
source $outd/rf_bitcell_2r1w.geom.tcl
set H $geom(H)
proc max {args} { return [tcl::mathfunc::max {*}$args] }
proc min {args} { return [tcl::mathfunc::min {*}$args] }
proc fail {msg} { puts "ERROR: $msg"; error $msg }

# ------------------------------------------------------------------ devices from the schematic
proc devs_of {file sub expect} {
  # expect: name {d g s model}; returns dict name {w l}; checks the topology (d/s may be swapped)
  set devs [lay::spice_devices $file $sub]
  if {[dict size $devs] != [dict size $expect]} { error "$file $sub: [dict size $devs] devices, the generator draws [dict size $expect]" }
  set r [dict create]
  foreach {n e} $expect {
    if {![dict exists $devs $n]} { error "$file $sub: device $n missing" }
    lassign [dict get $devs $n] d gg s b m w l
    lassign $e ed eg es em
    if {$gg ne $eg || $m ne $em || [lsort [list $d $s]] ne [lsort [list $ed $es]]} {
      error "$file $sub: $n is '$d $gg $s $m', the generator expects '$ed $eg $es $em'"
    }
    dict set r $n [list $w $l $m]
  }
  return $r
}
set PF sky130_fd_pr__pfet_01v8; set PH sky130_fd_pr__pfet_01v8_hvt; set NF sky130_fd_pr__nfet_01v8
set D(rowdrv) [devs_of $netd/drivers.sp rowdrv [list \
  XP1 "RSN PA VPWR $PH" XP2 "RSN PB VPWR $PH" XP3 "RSN CK VPWR $PH" \
  XN1 "RSN PA N1 $NF" XN2 "N1 PB N2 $NF" XN3 "N2 CK VGND $NF" \
  XIP "RS RSN VPWR $PH" XIN "RS RSN VGND $NF"]]
set D(ckbuf) [devs_of $netd/drivers.sp ckbuf [list \
  XP1 "CKN A VPWR $PH" XN1 "CKN A VGND $NF" XP2 "CK CKN VPWR $PH" XN2 "CK CKN VGND $NF"]]
set dexp {}; set prev A
for {set i 1} {$i <= 6} {incr i} {
  set o [expr {$i == 6 ? "Y" : "D$i"}]
  lappend dexp XP$i "$o $prev VPWR $PF" XN$i "$o $prev VGND $NF"
  set prev $o
}
set D(dly) [devs_of $netd/drivers.sp dly $dexp]
proc W {set n} { global D; return [lindex [dict get $D($set) $n] 0] }
proc L {set n} { global D; return [lindex [dict get $D($set) $n] 1] }
proc sameL {args} {
  set ls {}; foreach {s n} $args { lappend ls [L $s $n] }
  if {[llength [lsort -unique -real $ls]] != 1} { error "devices {$args} share one poly line: L must be equal ($ls)" }
  return [lindex $ls 0]
}
# subckt pin order
proc subckt_pins {file sub} {
  set f [open $file]; set t [read $f]; close $f
  regsub -all {\n\+} $t { } t
  foreach l [split $t \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n rest] && [string equal -nocase $n $sub]} { return [string toupper $rest] }
  }
  error "no subckt $sub in $file"
}
foreach s {rowdrv ckbuf dly} { set PINS($s) [subckt_pins $netd/drivers.sp $s] }
proc pidx {sub name} { global PINS; set i [lsearch -exact $PINS($sub) $name]; if {$i < 0} { error "$sub has no pin $name" }; return [expr {$i+1}] }

# ------------------------------------------------------------------ small drawing helpers (um)
proc box4 {layer cx cy hx hy} { R $layer [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}] }
# diffusion contact centred at (cx, cy); li pad 0.17 x 0.33 (long along dir)
proc dcon {type cx cy {dir y}} {
  C $type $cx $cy
  if {$dir eq "y"} { box4 li $cx $cy 0.085 0.165 } else { box4 li $cx $cy 0.165 0.085 }
}
# poly contact centred at (cx, cy): poly pad 0.33 x 0.27 and li 0.33 x 0.17 (long along dir)
proc pcon {cx cy {dir x}} {
  if {$dir eq "x"} { box4 poly $cx $cy 0.165 0.135; box4 li $cx $cy 0.165 0.085 } \
  else { box4 poly $cx $cy 0.135 0.165; box4 li $cx $cy 0.085 0.165 }
  C pc $cx $cy
}
# li -> met1, met1 pad 0.32 x 0.26 (long along dir; 0.083 um^2 minimum area)
proc mcon {cx cy {dir x}} {
  C mcon $cx $cy
  if {$dir eq "x"} { box4 m1 $cx $cy 0.16 0.13 } else { box4 m1 $cx $cy 0.13 0.16 }
}
# met1 -> met2: m1 pad 0.32 x 0.26 (long along d1), m2 pad 0.26 x 0.32 (long along d2)
proc via1 {cx cy {d1 x} {d2 y}} {
  C v1 $cx $cy 0.26
  if {$d1 eq "x"} { box4 m1 $cx $cy 0.16 0.13 } else { box4 m1 $cx $cy 0.13 0.16 }
  if {$d2 eq "x"} { box4 m2 $cx $cy 0.16 0.13 } else { box4 m2 $cx $cy 0.13 0.16 }
}
# met2 -> met3: m2 pad 0.28 x 0.37 (long along d), m3 pad 0.33 x 0.73 (min area 0.24; vertical, as
# the straps it lands on)
proc via2 {cx cy {d y} {d3 y}} {
  C v2 $cx $cy 0.28
  if {$d eq "y"} { box4 m2 $cx $cy 0.14 0.185 } else { box4 m2 $cx $cy 0.185 0.14 }
  if {$d3 eq "y"} { box4 m3 $cx $cy 0.165 0.365 } else { box4 m3 $cx $cy 0.365 0.165 }
}
proc tapc {type cx cy hx hy} {
  set sd [expr {$type eq "nsc" ? "nsd" : "psd"}]
  box4 $sd $cx $cy $hx $hy
  C $type $cx $cy
}
proc drc_dump {} {
  # full DRC count, with up to 4 boxes per rule printed (um)
  select top cell
  drc style drc(full)
  drc check
  drc catchup
  set n 0
  foreach {why boxes} [drc listall why] {
    incr n [llength $boxes]
    puts "DRC: $why -> [llength $boxes]"
    foreach b [lrange $boxes 0 3] { puts "      [lmap v $b {format %.3f [expr {$v*0.005}]}]" }
  }
  return $n
}
proc finish_cell {name w h} {
  global outd
  lay::box 0 0 $w $h
  property FIXED_BBOX [lmap v [box values] {expr {$v/2}}]
  drc on
  set n [drc_dump]
  puts "CELL $name W [g $w] H [g $h] DRC $n"
  save $name
  gds write $name.gds
  return $n
}

# ================================================================== rowdrv
# Chain (y from the bottom of the row, the bitcell frame 0..H):
#   c0 RSN | g1 PA | c1 n1 / VPWR | g2 PB | c2 n2 / RSN | g3 CK | c3 VGND / VPWR | g4 RSN | c4 RS | g5 RSN | c5 VGND / VPWR (top edge, shared)
# N side right-aligned to xn1 (gap side), P side left-aligned to xp0.
proc draw_rowdrv {} {
  global H RG
  set L1 [sameL rowdrv XN1 rowdrv XP1]; set L2 [sameL rowdrv XN2 rowdrv XP2]
  set L3 [sameL rowdrv XN3 rowdrv XP3]; set Li [sameL rowdrv XIN rowdrv XIP]
  # widths per gate row (the inverter as two fingers)
  set wn [list [W rowdrv XN1] [W rowdrv XN2] [W rowdrv XN3] [expr {[W rowdrv XIN]/2.0}] [expr {[W rowdrv XIN]/2.0}]]
  set wp [list [W rowdrv XP1] [W rowdrv XP2] [W rowdrv XP3] [expr {[W rowdrv XIP]/2.0}] [expr {[W rowdrv XIP]/2.0}]]
  set Ls [list $L1 $L2 $L3 $Li $Li]
  foreach w [concat $wn $wp] { if {$w < 0.42 - 1e-9} { error "rowdrv: finger width $w < 0.42" } }
  # slot heights (c1..c4): 0.28 contacted, 0.33 where a width steps (the wider diffusion keeps 0.25
  # past its gate and 0.075 from the next gate's poly)
  set sl {}
  for {set k 0} {$k < 4} {incr k} {
    set step [expr {abs([lindex $wn $k]-[lindex $wn $k+1]) > 1e-9 || abs([lindex $wp $k]-[lindex $wp $k+1]) > 1e-9}]
    lappend sl [expr {$step ? 0.33 : 0.28}]
  }
  # gates from the top: c5 contact centred on y = H
  set gt(5) [expr {$H - 0.14}]; set gb(5) [expr {$gt(5) - [lindex $Ls 4]}]
  for {set k 4} {$k >= 1} {incr k -1} {
    set gt($k) [expr {$gb([expr {$k+1}]) - [lindex $sl [expr {$k-1}]]}]
    set gb($k) [expr {$gt($k) - [lindex $Ls [expr {$k-1}]]}]
  }
  for {set k 1} {$k <= 5} {incr k} { set gc($k) [expr {($gb($k)+$gt($k))/2.0}] }
  set cc(0) [expr {$gb(1) - 0.14}]
  for {set k 1} {$k <= 4} {incr k} { set cc($k) [expr {($gt($k)+$gb([expr {$k+1}]))/2.0}] }
  set cc(5) $H
  set yd0 [expr {$gb(1) - 0.285}]
  if {$yd0 < 0.135 - 1e-9} { error "rowdrv: the chain does not fit in H=$H (bottom diffusion at $yd0 < 0.135)" }
  # ---- x
  set xl2 0.245; set xl1 [expr {$xl2 + 0.54}]         ;# PB contact column, PA/CK contact column
  set xn0 [expr {$xl1 + 0.085 + 0.19}]
  set wnmax [max {*}$wn]; set wpmax [max {*}$wp]
  set xn1 [expr {$xn0 + $wnmax}]
  set gap 0.60   ;# poly contact in the gap: 0.19 to ndiff, 0.235 to pdiff
  set xp0 [expr {$xn1 + $gap}]
  set wpi [lindex $wp 3]; set wpn [max [lindex $wp 0] [lindex $wp 1] [lindex $wp 2]]
  # ---- diffusion: device rectangles, then contact slots (narrow part over the slot, wide part stopped)
  proc nx {w} { upvar xn1 xn1; return [list [expr {$xn1 - $w}] $xn1] }
  proc px {w} { upvar xp0 xp0; return [list $xp0 [expr {$xp0 + $w}]] }
  foreach side {n p} type {ndiff pdiff} {
    set ws [set w$side]
    for {set k 1} {$k <= 5} {incr k} {
      lassign [${side}x [lindex $ws [expr {$k-1}]]] a b
      R $type $a $gb($k) $b $gt($k)
    }
    # end slots
    lassign [${side}x [lindex $ws 0]] a b; R $type $a $yd0 $b $gb(1)
    lassign [${side}x [lindex $ws 4]] a b; R $type $a $gt(5) $b [expr {$H + 0.145}]
    # inner slots
    for {set k 1} {$k <= 4} {incr k} {
      set wa [lindex $ws [expr {$k-1}]]; set wb [lindex $ws $k]
      lassign [${side}x [min $wa $wb]] a b; R $type $a $gt($k) $b $gb([expr {$k+1}])
      if {$wa > $wb + 1e-9} { lassign [${side}x $wa] a b; R $type $a $gt($k) $b [expr {$gb([expr {$k+1}]) - 0.075}] }
      if {$wb > $wa + 1e-9} { lassign [${side}x $wb] a b; R $type $a [expr {$gt($k) + 0.075}] $b $gb([expr {$k+1}]) }
    }
  }
  # ---- poly: gate lines (inputs extended left to their contacts), hvt on the P gates
  set xin(1) $xl1; set xin(2) $xl2; set xin(3) $xl1
  for {set k 1} {$k <= 5} {incr k} {
    set x1 [expr {$k <= 3 ? $xin($k) : $xn1 - [lindex $wn [expr {$k-1}]] - 0.13}]
    set x2 [expr {$xp0 + [lindex $wp [expr {$k-1}]] + 0.13}]
    R poly $x1 $gb($k) $x2 $gt($k)
    lassign [px [lindex $wp [expr {$k-1}]]] a b
    R pfethvt $a $gb($k) $b $gt($k)
  }
  # input contacts (met1 pads = pins)
  foreach k {1 2 3} { pcon $xin($k) $gc($k) x; mcon $xin($k) $gc($k) x }
  # RSN gate contact in the gap (on g4), poly bar joining g4 and g5
  set xg [expr {$xn1 + 0.19 + 0.085}]
  R poly [expr {$xg - 0.135}] [expr {$gc(4) - 0.165}] [expr {$xg + 0.135}] $gt(5)
  C pc $xg $gc(4)
  box4 li $xg $gc(4) 0.085 0.165
  # ---- contacts
  # c0: RSN on N (as many as fit) and P
  set nn [expr {max(1, int(([lindex $wn 0] - 0.12 - 0.17)/0.34 + 1e-6) + 1)}]
  for {set i 0} {$i < $nn} {incr i} { C ndc [expr {$xn1 - 0.145 - 0.34*$i}] $cc(0) }
  set xpc [expr {$xp0 + min([lindex $wp 0],[lindex $wp 1],[lindex $wp 2])/2.0}]   ;# P narrow contact column
  set xpc [expr {$xp0 + 0.21}]
  C pdc $xpc $cc(0)
  R li [expr {$xn1 - 0.145 - 0.34*($nn-1) - 0.165}] [expr {$cc(0)-0.085}] [expr {$xpc + 0.165}] [expr {$cc(0)+0.085}]
  # gap RSN li column from c0 up to the g4 contact
  R li [expr {$xg - 0.085}] [expr {$cc(0)-0.085}] [expr {$xg + 0.085}] [expr {$gc(4) + 0.165}]
  # c2 P: RSN
  dcon pdc $xpc $cc(2) x
  R li [expr {$xg - 0.085}] [expr {$cc(2)-0.085}] [expr {$xpc + 0.085}] [expr {$cc(2)+0.085}]
  # P VPWR: li column on the outer side, c1 / c3 / c5 contacts, n-tap beside the narrow P part
  set xvl [expr {$xp0 + $wpi - 0.31}]                 ;# VPWR li column (left edge)
  dcon pdc $xpc $cc(1) x
  R li [expr {$xpc - 0.085}] [expr {$cc(1)-0.085}] [expr {$xvl + 0.17}] [expr {$cc(1)+0.085}]
  set xnt [expr {$xp0 + $wpn + 0.27 + 0.125}]
  if {$xnt + 0.125 > $xvl + 0.17 + 0.2} { error "rowdrv: no room for the n-tap" }
  tapc nsc $xnt $cc(1) 0.125 0.21
  dcon pdc $xpc $cc(3) x
  R li [expr {$xpc - 0.085}] [expr {$cc(3)-0.085}] [expr {$xvl + 0.17}] [expr {$cc(3)+0.085}]
  R li $xvl [expr {$cc(1)-0.085}] [expr {$xvl + 0.17}] [expr {$H + 0.085}]
  set np5 {}
  for {set x [expr {$xp0 + 0.145}]} {$x <= $xp0 + $wpi - 0.145 + 1e-9} {set x [expr {$x + 0.34}]} { C pdc $x $H; lappend np5 $x }
  R li [expr {[lindex $np5 0] - 0.165}] [expr {$H - 0.085}] [expr {$xvl + 0.17}] [expr {$H + 0.085}]
  # c4: RS (N one column, P as many as fit left of the VPWR column)
  set xnc [expr {$xn1 - [lindex $wn 3]/2.0}]
  set yrs 2.2
  set yrs [expr {$cc(4) + 0.065}]
  dcon ndc $xnc $cc(4) y; C mcon $xnc $yrs
  set rsx {}
  for {set x [expr {$xp0 + 0.145}]} {$x + 0.085 + 0.17 <= $xvl - 1e-9 && $x <= $xp0 + $wpi - 0.145 + 1e-9} {set x [expr {$x + 0.34}]} {
    dcon pdc $x $cc(4) y; lappend rsx $x
  }
  C mcon [lindex $rsx 0] $yrs
  if {[lindex $rsx end] - [lindex $rsx 0] >= 0.36} { C mcon [lindex $rsx end] $yrs }
  R li [lindex $rsx 0] [expr {$cc(4)-0.085}] [lindex $rsx end] [expr {$cc(4)+0.085}]
  set rsx1 [expr {$xnc - 0.145}]; set rsx2 [expr {[lindex $rsx end] + 0.145}]
  R m1 $rsx1 [expr {$yrs - 0.115}] $rsx2 [expr {$yrs + 0.115}]
  # N VGND: c3 and c5 contacts, li column on the left, p-tap at the top edge
  set xvn [expr {$xn1 - 0.64}]                         ;# VGND li column (left edge)
  dcon ndc $xnc $cc(3) x
  R li $xvn [expr {$cc(3)-0.085}] [expr {$xnc + 0.085}] [expr {$cc(3)+0.085}]
  R li $xvn [expr {$cc(3)-0.085}] [expr {$xvn + 0.17}] [expr {$H + 0.085}]
  C ndc $xnc $H
  set xpt [expr {$xn1 - max([lindex $wn 2],[lindex $wn 3]) - 0.14 - 0.125}]
  tapc psc $xpt $H 0.125 0.21
  R li [expr {$xpt - 0.165}] [expr {$H - 0.085}] [expr {$xnc + 0.165}] [expr {$H + 0.085}]
  # ---- supply stacks at the top edge: grid-aligned pair (x_vp - x_vg = k * 0.35)
  set vgmin [expr {$xpt - 0.085 + 0.085}]; set vgmax [expr {$rsx1 - 0.14 - 0.16}]
  set vpmin [expr {$rsx2 + 0.14 + 0.16}]; set vpmax [expr {$xvl + 0.17 - 0.085}]
  set k [expr {int(ceil(($vpmin - $vgmax)/0.35 - 1e-9))}]
  set xvp [min $vpmax [expr {$vgmax + $k*0.35}]]
  set xvg [expr {$xvp - $k*0.35}]
  if {$xvg < $vgmin - 1e-9 || $xvp < $vpmin - 1e-9} { error "rowdrv: no grid-aligned room for the supply stacks ($vgmin..$vgmax, $vpmin..$vpmax)" }
  foreach x [list $xvg $xvp] { mcon $x $H x; via1 $x $H x y; via2 $x $H y }
  # ---- wells
  set xw0 [expr {$xn1 + 0.34}]; set xw1 [expr {$xp0 + $wpmax + 0.18}]
  R nwell $xw0 0 $xw1 [expr {$H + 0.33}]
  set wcell [g [expr {$xw1}]]
  # ---- pins
  lay::pin PA m1 [expr {$xl1-0.07}] [expr {$gc(1)-0.07}] [expr {$xl1+0.07}] [expr {$gc(1)+0.07}] [pidx rowdrv PA] input signal
  lay::pin PB m1 [expr {$xl2-0.07}] [expr {$gc(2)-0.07}] [expr {$xl2+0.07}] [expr {$gc(2)+0.07}] [pidx rowdrv PB] input signal
  lay::pin CK m1 [expr {$xl1-0.07}] [expr {$gc(3)-0.07}] [expr {$xl1+0.07}] [expr {$gc(3)+0.07}] [pidx rowdrv CK] input signal
  lay::pin RS m1 [expr {$xnc-0.07}] [expr {$yrs-0.07}] [expr {$xnc+0.07}] [expr {$yrs+0.07}] [pidx rowdrv RS] output signal
  lay::pin VPWR m1 [expr {$xvp-0.07}] [expr {$H-0.07}] [expr {$xvp+0.07}] $H [pidx rowdrv VPWR] inout power
  lay::pin VGND m1 [expr {$xvg-0.07}] [expr {$H-0.07}] [expr {$xvg+0.07}] $H [pidx rowdrv VGND] inout ground
  array set RG [list W $wcell xPA $xl1 yPA $gc(1) xPB $xl2 yPB $gc(2) xCK $xl1 yCK $gc(3) \
    xrs1 $rsx1 xrs2 $rsx2 yrs $yrs xvg $xvg xvp $xvp xn0 $xn0 xn1 $xn1 xp0 $xp0 xw0 $xw0 xw1 $xw1 yd0 $yd0 \
    g1 $gc(1) g2 $gc(2) g3 $gc(3) g4 $gc(4) g5 $gc(5)]
  return [finish_cell rowdrv $wcell $H]
}

# ================================================================== inverter rows (ckbuf, drvdly)
# A horizontal standard-cell row: VGND rail (met1, y 0..0.30), N row (top-aligned at yN1), a 0.60 gap
# (gate contacts at y1, 0.19 from ndiff / 0.235 from pdiff), P row (bottom-aligned at yP0), VPWR rail.
# Stages left to right, each its own island S g D g S ...; stage k's gates joined by a poly bar at y1
# with one contact over its first S column (S columns' li never enters the gap); stage k's drains ->
# li bar at y1 -> stage k+1's contact. The last stage's drains are joined by a met1 bar at y3 (inside
# the P row). Taps (p in the N row, n in the P row) at the right end.
# stages: list of {pdev ndev nf}; pins: names of {input, output of stage 1, last output}; opts: dict
#   out1pin 0|1  put a met1 pad (pin) on stage 1's output at y1 (ckbuf: CKN)
proc draw_invrow {name set stages pins opts} {
  global IV
  set ns [llength $stages]
  # "auto" finger count: fingers no wider than stage 1's devices
  set st1 [lindex $stages 0]
  set stages [lmap st $stages {
    lassign $st pd nd nf
    if {$nf eq "auto"} {
      set nf [expr {max(1, int(ceil(max([W $set $pd]/[W $set [lindex $st1 0]], [W $set $nd]/[W $set [lindex $st1 1]]) - 1e-9)))}]
    }
    list $pd $nd $nf
  }]
  set wn 0; set wp 0
  foreach st $stages {
    lassign $st pd nd nf
    set wn [max $wn [expr {[W $set $nd]/double($nf)}]]; set wp [max $wp [expr {[W $set $pd]/double($nf)}]]
    if {[L $set $pd] != [L $set $nd]} { error "$name: $pd and $nd share a gate, L must be equal" }
  }
  set yN1 [expr {0.40 + $wn}]
  set y1 [expr {$yN1 + 0.275}]
  set yP0 [expr {$yN1 + 0.60}]
  set yP1 [expr {$yP0 + $wp}]
  set y3 [expr {$yP0 + min(0.21, $wp/2.0)}]
  set hc [expr {$yP1 + 0.40}]
  set yvg 0.15; set yvp [expr {$yP1 + 0.25}]
  set x 0.30
  set k 0
  foreach st $stages {
    incr k
    lassign $st pd nd nf
    set l [L $set $pd]
    set fwn [expr {[W $set $nd]/double($nf)}]; set fwp [expr {[W $set $pd]/double($nf)}]
    # columns: S at even index, D at odd
    set cols {}; set gates {}
    set cx [expr {$x + 0.145}]
    for {set f 0} {$f <= $nf} {incr f} {
      lappend cols [list $cx [expr {$f % 2 ? "D" : "S"}]]
      if {$f < $nf} { lappend gates [expr {$cx + 0.14}]; set cx [expr {$cx + 0.28 + $l}] }
    }
    set xe [expr {[lindex $cols end 0] + 0.145}]
    R ndiff $x [expr {$yN1 - $fwn}] $xe $yN1
    R pdiff $x $yP0 $xe [expr {$yP0 + $fwp}]
    foreach g0 $gates {
      R poly $g0 [expr {$yN1 - $fwn - 0.13}] [expr {$g0 + $l}] [expr {$yP0 + $fwp + 0.13}]
      if {[string match *hvt [lindex [dict get $::D($set) $pd] 2]]} {
        R pfethvt $g0 $yP0 [expr {$g0 + $l}] [expr {$yP0 + $fwp}]
      }
    }
    # diffusion contacts: as many as fit along y (0.34 pitch, 0.06 from the row ends)
    foreach c $cols {
      lassign $c cxx kind
      foreach {ya yb ct} [list [expr {$yN1 - $fwn}] $yN1 ndc $yP0 [expr {$yP0 + $fwp}] pdc] {
        set n [expr {max(1, int(($yb - $ya - 0.12 - 0.17)/0.34 + 1e-6) + 1)}]
        set span [expr {$n*0.17 + ($n-1)*0.17}]
        set c0 [expr {($ya + $yb)/2.0 - $span/2.0 + 0.085}]
        for {set i 0} {$i < $n} {incr i} { C $ct $cxx [expr {$c0 + 0.34*$i}] }
        set ext($ct) [list [expr {$c0 - 0.165}] [expr {$c0 + 0.34*($n-1) + 0.165}]]
      }
      lassign $ext(ndc) na nb; lassign $ext(pdc) pa pb
      if {$kind eq "S"} {
        R li [expr {$cxx-0.085}] $yvg [expr {$cxx+0.085}] $nb
        R li [expr {$cxx-0.085}] $pa [expr {$cxx+0.085}] $yvp
        mcon $cxx $yvg x; mcon $cxx $yvp x
      } else {
        R li [expr {$cxx-0.085}] $na [expr {$cxx+0.085}] $pb
      }
    }
    # gate contact over the first S column, poly bar at y1
    set xc [lindex $cols 0 0]
    R poly [expr {$xc - 0.165}] [expr {$y1 - 0.135}] [expr {[lindex $gates end] + $l}] [expr {$y1 + 0.135}]
    box4 poly $xc $y1 0.165 0.135
    C pc $xc $y1
    box4 li $xc $y1 0.165 0.085
    set ST($k,xc) $xc
    set ST($k,d) [lmap c $cols {if {[lindex $c 1] eq "D"} {lindex $c 0} else continue}]
    set ST($k,x0) $x; set ST($k,x1) $xe
    set x [expr {$xe + 0.27}]
  }
  # stage-to-stage li bars at y1
  for {set k 1} {$k < $ns} {incr k} {
    R li [expr {[lindex $ST($k,d) 0] - 0.085}] [expr {$y1 - 0.085}] [expr {$ST([expr {$k+1}],xc) + 0.085}] [expr {$y1 + 0.085}]
  }
  # taps at the right end
  set xt [expr {$x + 0.125}]
  # (the two taps 0.10 further apart than the rows: their implants stay 0.38 apart)
  tapc psc $xt [expr {$yN1 - 0.26}] 0.125 0.21
  R li [expr {$xt-0.085}] $yvg [expr {$xt+0.085}] [expr {$yN1 - 0.26 + 0.165}]
  mcon $xt $yvg x
  tapc nsc $xt [expr {$yP0 + 0.26}] 0.125 0.21
  R li [expr {$xt-0.085}] [expr {$yP0 + 0.26 - 0.165}] [expr {$xt+0.085}] $yvp
  mcon $xt $yvp x
  set wc [g [expr {$xt + 0.125 + 0.30}]]
  R nwell 0 [expr {$yP0 - 0.18}] $wc $hc
  R m1 0 0 $wc 0.30
  R m1 0 [expr {$yvp - 0.15}] $wc [expr {$yvp + 0.15}]
  # pins
  lassign $pins pin pout1 pout
  mcon $ST(1,xc) $y1 y
  lay::pin $pin m1 [expr {$ST(1,xc)-0.07}] [expr {$y1-0.07}] [expr {$ST(1,xc)+0.07}] [expr {$y1+0.07}] [pidx [string map {drvdly dly} $set] $pin] input signal
  set IV($name,A) [list $ST(1,xc) $y1]
  if {[dict exists $opts out1pin] && [dict get $opts out1pin]} {
    set xo [lindex $ST(1,d) 0]
    mcon $xo $y1 y
    lay::pin $pout1 m1 [expr {$xo-0.07}] [expr {$y1-0.07}] [expr {$xo+0.07}] [expr {$y1+0.07}] [pidx $set $pout1] output signal
    set IV($name,$pout1) [list $xo $y1]
  }
  set ds $ST($ns,d)
  foreach xd $ds { mcon $xd $y3 x }
  R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] [expr {[lindex $ds end] + 0.16}] [expr {$y3 + 0.13}]
  lay::pin $pout m1 [expr {[lindex $ds 0]-0.07}] [expr {$y3-0.07}] [expr {[lindex $ds 0]+0.07}] [expr {$y3+0.07}] [pidx [string map {drvdly dly} $set] $pout] output signal
  set IV($name,$pout) [list [lindex $ds 0] $y3 [lindex $ds end]]
  lay::pin VPWR m1 [expr {$wc-0.2}] [expr {$yvp-0.07}] [expr {$wc-0.06}] [expr {$yvp+0.07}] [pidx [string map {drvdly dly} $set] VPWR] inout power
  lay::pin VGND m1 [expr {$wc-0.2}] [expr {$yvg-0.07}] [expr {$wc-0.06}] [expr {$yvg+0.07}] [pidx [string map {drvdly dly} $set] VGND] inout ground
  array set IV [list $name,W $wc $name,H [g $hc] $name,yvg $yvg $name,yvp $yvp $name,y1 $y1 $name,y3 $y3]
  return [finish_cell $name $wc $hc]
}

# ================================================================== the column
set P 0.35                                 ;# track grid pitch (pins on x = gx0 + k*P, gx0 set below)
set gx0 0.20
set STRIPNETS {CK0 CKB0 CKD0 CK1 CKB1 CKD1}
# ---- strip geometry from the periphery (or a placeholder)
proc load_pgeom {} {
  global outd env STRIPNETS PG
  set f [expr {[info exists env(DRVCOL_PGEOM)] ? $env(DRVCOL_PGEOM) : "$outd/periph.geom.tcl"}]
  array set pgeom {}
  if {[file readable $f]} { source $f }
  if {[info exists pgeom(colstrip,H)]} {
    set PG(src) $f
    set PG(H) $pgeom(colstrip,H)
    foreach n $STRIPNETS {
      if {![info exists pgeom(colstrip,$n)]} { error "$f: pgeom(colstrip,$n) missing" }
      set PG($n) [lindex $pgeom(colstrip,$n) 0]
      set PG($n,w) 0.20
      foreach k [list colstrip,$n,w colstrip,clkw colstrip,w] { if {[info exists pgeom($k)]} { set PG($n,w) $pgeom($k); break } }
    }
  } else {
    set PG(src) placeholder
    set PG(H) 30.0
    set i 0
    foreach n $STRIPNETS { set PG($n) [expr {1.0 + $i}]; set PG($n,w) 0.20; incr i }
  }
}

# row frame -> column: word w sits at base yb, mirrored in Y when m
proc rowpos {w} {
  global NW H Ys Hs
  set half [expr {$NW/2}]
  if {$w < $half} { set i $w; set yb [expr {$Ys + $Hs + $i*$H}]; set m [expr {$i % 2 == 0}] } \
  else { set i [expr {$w - $half}]; set yb [expr {$Ys - ($i+1)*$H}]; set m [expr {$i % 2 == 1}] }
  return [list $yb $m]
}
proc Yr {y} { global RY; return [expr {$RY(m) ? $RY(yb) + $::H - $y : $RY(yb) + $y}] }
proc hline {layer x1 x2 y w} { R $layer [min $x1 $x2] [expr {$y - $w/2.0}] [max $x1 $x2] [expr {$y + $w/2.0}] }
proc vline {layer x y1 y2 w} { R $layer [expr {$x - $w/2.0}] [min $y1 $y2] [expr {$x + $w/2.0}] [max $y1 $y2] }
proc gridpt {x} { global P gx0; return [expr {abs(($x - $gx0)/$P - round(($x - $gx0)/$P)) < 1e-6}] }
proc gceil {x} { global P gx0; return [expr {$gx0 + ceil(($x - $gx0)/$P - 1e-6)*$P}] }

proc build_drvcol {} {
  global NW H Ys Hs P gx0 RG IV PG STRIPNETS geom TX TAPS RY DG outd netd
  set half [expr {$NW/2}]
  set NPA [expr {$NW/8}]
  set Ys [expr {$half*$H}]
  set Hs $PG(H)
  set ytop [expr {$Ys + $Hs + $half*$H}]
  # lower-only PA lines: the octants of the lower array (words half..NW-1)
  set palow {}; set paup {}
  for {set k 0} {$k < $NPA} {incr k} { if {$k*8 >= $half} { lappend palow PA$k } else { lappend paup PA$k } }
  # ---------------------------------------------------------------- regions and tracks
  array set PFX {A R1 B W C R0}; array set CKN {A CK1 B WCK C CK0}; array set OUT {A RS1 B WWL C RS0}
  set sigs [concat CK $palow $paup PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7]
  # A's output jogs at its left edge (x = ox_A - 0.125, 0.07 inside the column), left of its pads; the
  # grid origin puts A's VGND stack on the grid at the smallest ox_A
  set ox_min 0.195
  set gx0 [expr {fmod($ox_min + $RG(xvg), $P)}]
  set tmin $gx0
  proc lev {n} { return [expr {[string match PA* $n] ? 1 : ([string match PB* $n] ? 2 : 3)}] }
  set rl {A B C}
  for {set ri 0} {$ri < 3} {incr ri} {
    set r [lindex $rl $ri]
    foreach k [array names TX $r,*] { unset TX($k) }
    # cell origin: smallest ox >= ox_min with the VGND stack on the grid
    set ox [expr {[gceil [expr {$ox_min + $RG(xvg)}]] - $RG(xvg)}]
    set OX($r) $ox
    set ST($r,VGND) [expr {$ox + $RG(xvg)}]; set ST($r,VPWR) [expr {$ox + $RG(xvp)}]
    if {![gridpt $ST($r,VPWR)]} { error "VPWR stack off the grid" }
    if {$r eq "A"} { set XJ(A) [expr {$ox - 0.125}]; set tmin [max $tmin [expr {$XJ(A) + 0.37}]] }
    set x [gceil [max $tmin [expr {$ox + 0.08}]]]
    set pts {}
    while {[llength $pts] < [llength $sigs]} {
      if {abs($x - $ST($r,VGND)) > 1e-6 && abs($x - $ST($r,VPWR)) > 1e-6} { lappend pts $x }
      set x [expr {$x + $P}]
    }
    # landing pair: the first lower-only PA column next to the CK column, both 0.63 from the stacks. A
    # clock's met3 line comes up over the CK column (which has no bottom pin), steps over in the strip
    # and lands (via2/via1) in the PA column, free there; then the others in order
    set free $pts
    foreach p $free {
      set q [expr {$p + $P}]
      if {![inlist $free $q]} continue
      set okk 1
      foreach x [list $p $q] { if {abs($x - $ST($r,VGND)) < 0.63 || abs($x - $ST($r,VPWR)) < 0.63} { set okk 0 } }
      if {$okk && [llength $palow]} {
        set TX($r,[lindex $palow 0]) $p; set TX($r,CK) $q
        set free [lmap v $free {if {abs($v - $p) < 1e-6 || abs($v - $q) < 1e-6} continue; set v}]
        break
      }
    }
    foreach n $sigs {
      if {[info exists TX($r,$n)]} continue
      set TX($r,$n) [lindex $free 0]; set free [lrange $free 1 end]
    }
    foreach n $sigs { set TAPS($r,$n) {} }
    set used [lmap n $sigs {set TX($r,$n)}]
    # B after A, C after B: tracks one grid step apart across the boundary only when the two boundary
    # tracks take their stubs at different heights (else one step more)
    if {$r ne "A"} {
      set nf [lindex $sigs [lsearch -exact $used [min {*}$used]]]
      if {[lev $nf] == [lev $LASTN([lindex $rl [expr {$ri-1}]])] && ![info exists bumped($r)]} {
        set bumped($r) 1; set tmin [expr {$tmin + $P}]; incr ri -1; continue
      }
    }
    set last [max {*}$used]
    set LASTN($r) [lindex $sigs [lsearch -exact $used $last]]
    set gr [expr {$last + 0.16}]
    # next region
    set ox_min [expr {$ox + $RG(xw1) + 0.34 - $RG(xn0)}]
    # next region's pads 0.14 from this one's last via pad; its tracks from the next grid point
    set ox_min [max $ox_min [expr {$last + 0.215}]]
    set tmin [expr {$last + $P - 0.01}]
    set LAST($r) $last
  }
  set XJ(B) [expr {$OX(B) + $RG(xrs2) + 0.25}]
  if {$XJ(B) + 0.21 > $OX(C) + $RG(xrs1) - 1e-9} { error "no room for B's output jog" }
  # ---------------------------------------------------------------- output zone
  set xc [max [expr {$LAST(C) + 0.37}] [expr {$ST(C,VPWR) + 0.44}] [expr {$OX(C) + $RG(xrs2) + 0.3}]]
  # RCLK landings: each region's landing pair (lower-only PA column, CK column)
  set land {}; array unset RX
  foreach r {A B C} {
    set n [lindex $palow 0]
    if {$n ne "" && [info exists TX($r,$n)] && abs($TX($r,CK) - $TX($r,$n) - $P) < 1e-6} {
      set ok3 1
      foreach rr {A B C} { foreach k {VGND VPWR} { if {abs($TX($r,$n) - $ST($rr,$k)) < 0.63 || abs($TX($r,CK) - $ST($rr,$k)) < 0.63} { set ok3 0 } } }
      if {$ok3} { lappend land $TX($r,$n); set RX($TX($r,$n)) $TX($r,CK) }
    }
  }
  if {[llength $land] < 3} { error "only [llength $land] columns for the three RCLK landings" }
  # extra free strip columns (spines) when region C's columns and the zone's two do not suffice
  set nspine_need 5
  set cand [list $ST(C,VGND) $ST(C,VPWR)]
  foreach n $palow { if {![inlist $land $TX(C,$n)]} { lappend cand $TX(C,$n) } }
  set nextra [max 0 [expr {$nspine_need - [llength $cand] - 2}]]
  set zx {}
  for {set i 0} {$i < $nextra} {incr i} { lappend zx $xc; set xc [expr {$xc + $P}] }
  set xab [expr {$xc + 0.43}]
  # (0.44: the zone's met2 stays 0.14 from the strip cells' VGND met2 rail on the columns' left edge,
  # 0.165 wide around x = XD)
  set XD [expr {ceil(($xab + 0.44)/0.01 - 1e-6)*0.01}]
  # row-frame heights of the three output lines
  set ylo [min [expr {$RG(g1) - 0.13 - 0.14 - 0.07}] [expr {$geom(y_rs1) + 0.06}]]
  if {abs($geom(y_rs1) - $ylo) > 0.06 + 1e-9} { error "A's output line ($ylo) too far from RS1 ($geom(y_rs1))" }
  set ymid_lo [expr {$RG(g3) + 0.13 + 0.14 + 0.07}]; set ymid_hi [expr {$RG(yrs) - 0.115 - 0.14 - 0.07}]
  if {$ymid_lo > $ymid_hi + 1e-9} { error "no room for B's output line" }
  set ymid [g [expr {($ymid_lo + $ymid_hi)/2.0}]]
  set yrs $RG(yrs)
  # ---------------------------------------------------------------- rows
  for {set w 0} {$w < $NW} {incr w} {
    lassign [rowpos $w] RY(yb) RY(m)
    set orient [expr {$RY(m) ? "v" : "0"}]
    set yo [expr {$RY(m) ? $RY(yb) + $H : $RY(yb)}]
    set pa PA[expr {$w >> 3}]; set pb PB[expr {$w & 7}]
    foreach r {A B C} {
      getcell rowdrv $orient child 0 0 parent [g $OX($r)]um [g $yo]um
      foreach {in tn} [list PA $pa PB $pb CK CK] {
        set xp [expr {$OX($r) + $RG(x$in)}]; set yy [Yr $RG(y$in)]
        set xt $TX($r,$tn)
        hline m1 $xp $xt $yy 0.26
        via1 $xt $yy x y
        lappend TAPS($r,$tn) $yy
      }
      # RS bar extension (0.14) from the cell's bar: C right to the zone, B right to its jog, A left to its jog
      if {$r eq "A"} { hline m1 [expr {$XJ(A) - 0.07}] [expr {$OX(A) + $RG(xrs1) + 0.1}] [Yr $yrs] 0.14 } \
      else { hline m1 [expr {$OX($r) + $RG(xrs2) - 0.1}] [expr {($r eq "C" ? $xc : $XJ($r)) + 0.07}] [Yr $yrs] 0.14 }
    }
    # A: jog down to ylo, across to the zone; B: jog to ymid (segments overlap by half a width)
    vline m1 $XJ(A) [Yr [expr {$ylo - 0.07}]] [Yr [expr {$yrs + 0.07}]] 0.14
    hline m1 [expr {$XJ(A) - 0.07}] $xab [Yr $ylo] 0.14
    vline m1 $XJ(B) [Yr [expr {$ymid - 0.07}]] [Yr [expr {$yrs + 0.07}]] 0.14
    hline m1 [expr {$XJ(B) - 0.07}] $xab [Yr $ymid] 0.14
    # zone: C at xc (RS0), A and B at xab (RS1, WWL)
    via1 $xc [Yr $yrs] x x
    vline m2 $xc [Yr $yrs] [Yr $geom(y_rs0)] 0.14
    hline m2 [expr {$xc - 0.07}] $XD [Yr $geom(y_rs0)] 0.14
    via1 $xab [Yr $geom(y_rs1)] x x
    # RS1: as tall as the via pads up to the bitcell's RS1 via pad (no notch between them), the bitcell's
    # 0.14 line width over the last 0.16 to x = XD
    hline m2 $xab [expr {$XD - 0.16}] [Yr $geom(y_rs1)] 0.26
    hline m2 [expr {$XD - 0.17}] $XD [Yr $geom(y_rs1)] 0.14
    via1 $xab [Yr $ymid] x y
    vline m2 $xab [Yr $ymid] [Yr $geom(y_wwl)] 0.14
    hline m2 [expr {$xab - 0.07}] $XD [Yr $geom(y_wwl)] 0.14
    foreach n {RS0 RS1 WWL} yl {y_rs0 y_rs1 y_wwl} {
      set yy [Yr $geom($yl)]
      lay::pin ${n}_$w m2 [expr {$XD - 0.14}] [expr {$yy - 0.07}] $XD [expr {$yy + 0.07}] [portidx ${n}_$w] output signal
      set DG(out,${n}_$w) [g $yy]
    }
  }
  # ---------------------------------------------------------------- strip
  build_strip [array get OX] [array get ST] [array get LAST] $palow $paup $xc $xab $XD $zx $land [array get RX]
  # ---------------------------------------------------------------- tracks (met2) and bottom pins
  foreach r {A B C} {
    foreach n $sigs {
      set ys $TAPS($r,$n)
      set pinned [string match PA* $n]
      if {[string match PB* $n]} { set pinned 1 }
      set y0 [expr {$pinned ? 0.0 : [min {*}$ys] - 0.16}]
      set y1 [expr {[max {*}$ys] + 0.16}]
      vline m2 $TX($r,$n) $y0 $y1 0.14
      if {$pinned} {
        set pn $PFX($r)_$n
        lay::pin $pn m2 [expr {$TX($r,$n) - 0.07}] 0 [expr {$TX($r,$n) + 0.07}] 0.14 [portidx $pn] input signal
        set DG(pin,$pn) [g $TX($r,$n)]
      }
    }
  }
  # ---------------------------------------------------------------- supply straps (met3) over the stacks
  set yb0 -0.365; set yb1 [expr {$ytop + 0.365}]
  set DG(strap,VGND) {}; set DG(strap,VPWR) {}
  foreach r {A B C} {
    foreach n {VGND VPWR} {
      vline m3 $ST($r,$n) $yb0 $yb1 0.33
      lappend DG(strap,$n) [g $ST($r,$n)]
    }
  }
  foreach n {VPWR VGND} {
    set x [lindex $DG(strap,$n) 0]
    lay::pin $n m3 [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 0.33 [portidx $n] inout [expr {$n eq "VPWR" ? "power" : "ground"}]
  }
  array set DG [list XD [g $XD] H [g [expr {$ytop}]] Ys [g $Ys] Hs [g $Hs] P $P gx0 [g $gx0] words $NW xc [g $xc] xab [g $xab] \
    ylo [g $ylo] ymid [g $ymid] yrs [g $yrs] pgeom_src $PG(src)]
  foreach r {A B C} {
    set DG(ox,$r) [g $OX($r)]; set DG(port,$r) $PFX($r)
    foreach n $sigs { set DG(track,$PFX($r)_$n) [g $TX($r,$n)] }
  }
  foreach k {xPA yPA xPB yPB xCK yCK xvg xvp} { set DG(rowdrv,$k) [g $RG($k)] }
  return $XD
}

# ---- strip: clock buffers and delay elements, stacked in y between the arrays, under the tracks.
# Each cell's pins leave on met1 inside the cell's own band: ckbuf A to the left (its RCLK landing:
# met3 line from the bottom pin -> via2 -> via1 in a met2 column that is free in the strip), ckbuf CK
# and drvdly A to the port's CK track; CKB0/CKB1/CKD0/CKD1/CK1 to met2 "spines" in free columns at the
# right (region C's stack and lower-only PA columns, the output zone), which run to the periphery's
# line heights and end in the met1 stubs to x = XD; CK0 leaves its own track (region C) directly.
proc m1box {lst x1 y1 x2 y2 net} { upvar $lst L; lappend L [list [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2] $net] }
proc m1conflicts {shapes} {
  # pairs of met1 boxes of different nets closer than 0.14 (Manhattan)
  set bad {}
  set n [llength $shapes]
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $shapes $i] a1 b1 a2 b2 na
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
      lassign [lindex $shapes $j] c1 d1 c2 d2 nb
      if {$na eq $nb} continue
      set dx [max [expr {$c1 - $a2}] [expr {$a1 - $c2}]]; set dy [max [expr {$d1 - $b2}] [expr {$b1 - $d2}]]
      if {$dx < 0.14 - 1e-6 && $dy < 0.14 - 1e-6} { lappend bad [list $na $nb] }
    }
  }
  return $bad
}
proc cx {cxo off} { lassign $cxo x0 x1 fl; return [expr {$fl ? $x1 - $off : $x0 + $off}] }
proc inlist {l x} { foreach v $l { if {abs($v - $x) < 1e-6} { return 1 } }; return 0 }
proc permutations {l} {
  if {[llength $l] <= 1} { return [list $l] }
  set r {}
  foreach x $l { foreach p [permutations [lsearch -all -inline -exact -not $l $x]] { lappend r [concat [list $x] $p] } }
  return $r
}
proc build_strip {oxl stl lastl palow paup xc xab XD zx land rxl} {
  global TX TAPS IV PG STRIPNETS Ys Hs DG P RG
  array set OX $oxl; array set ST $stl; array set RX $rxl
  foreach n $STRIPNETS { set YS($n) [expr {$Ys + $PG($n)}]; set WS($n) $PG($n,w) }
  foreach n $STRIPNETS {
    if {$PG($n) < 0.6 || $PG($n) > $Hs - 0.6} { error "strip line $n at $PG($n) is closer than 0.6 um to the strip edge" }
  }
  # spine columns: region C's stacks, its lower-only PA columns not used as landings, extra zone columns,
  # the zone's two columns
  set spc [concat $zx [list $ST(C,VGND) $ST(C,VPWR)]]
  foreach n $palow { if {![inlist $land $TX(C,$n)]} { lappend spc $TX(C,$n) } }
  lappend spc $xc $xab
  set spc [lsort -real $spc]
  set spn {CKB0 CKD0 CK1 CKB1 CKD1}
  if {[llength $spc] < [llength $spn]} { error "strip: [llength $spc] free columns for [llength $spn] spines" }
  # cells: name kind port
  set cells {{ckbW ckbuf W} {ckb1 ckbuf 1} {dly1 drvdly 1} {ckb0 ckbuf 0} {dly0 drvdly 0}}
  array set CKT [list 0 $TX(C,CK) 1 $TX(A,CK) W $TX(B,CK)]
  # landings: the rightmost one serves WCLK, whose ckbuf may be mirrored in X (its A pin then on the
  # right, towards the landing; its CKN, WCKB, has no line)
  set land [lsort -real $land]
  array set LND [list 1 [lindex $land 0] 0 [lindex $land 1] W [lindex $land 2]]
  array set FL {0 0 1 0 W 0}
  # margins: the rows' top-edge shapes reach 0.33 into the strip, nwells stay 1.27 apart
  set ylo [expr {$Ys + 0.7}]; set yhi [expr {$Ys + $Hs - 1.65}]
  set tot 0.0
  foreach c $cells { set tot [expr {$tot + $IV([lindex $c 1],H)}] }
  set slack [expr {$yhi - $ylo - $tot}]
  if {$slack < 4*0.5} { error "strip: Hs = $Hs too small for the five cells stacked ([format %.2f $tot] um + gaps)" }
  set gapu [expr {$slack / 4.0}]
  # usable straps for the cells' rails (not spine columns)
  set straps {}
  foreach r {A B C} { foreach n {VGND VPWR} { if {![inlist $spc $ST($r,$n)]} { lappend straps [list $ST($r,$n) $n] } } }
  # horizontal room for the cells: left of the spine columns and 0.6 from the column edge x = XD (the
  # strip cells' taps and wells on the periphery's left edge)
  set xcmax [expr {min([min {*}$spc] - 0.3, $XD - 0.6)}]
  foreach p {0 1} {
    set w $IV(drvdly,W)
    set DX($p) [lsort -unique -real [list [max 0.25 [min [expr {$CKT($p) + 0.35}] [expr {$xcmax - $w}]]] 0.25]]
    if {[lindex $DX($p) 0] + $w > $xcmax + 1e-6} { error "strip: no room for drvdly ($w um) left of x = $xcmax" }
  }
  foreach p {0 1 W} {
    if {$LND($p) + 0.35 + $IV(ckbuf,W) > $xcmax + 1e-6} {
      if {$p eq "W" && $LND($p) - 0.35 - $IV(ckbuf,W) >= 0.1} { set FL(W) 1; continue }
      error "strip: ckbuf $p right of its landing ($LND($p)) would pass x = $xcmax"
    }
  }
  set dxs {}; foreach a $DX(0) { foreach b $DX(1) { lappend dxs [list $a $b] } }
  set best ""
  set assigns [list [lrange $spc end-4 end] [lrange $spc 0 4]]
  foreach sp [permutations [lrange $spc end-4 end]] { lappend assigns $sp }
  set xsmin [min {*}$spc $CKT(0)]
  foreach order [permutations $cells] {
   foreach dxp $dxs {
    # ---- shapes that do not depend on the spine assignment
    set shapes {}; set draw {}; set pend {}
    set y $ylo
    foreach c $order {
      lassign $c nm kind port
      set h $IV($kind,H)
      set yb [g $y]; set y [expr {$y + $h + $gapu}]
      set fl [expr {$kind eq "ckbuf" && $FL($port)}]
      if {$kind eq "ckbuf"} {
        set xcell [expr {$fl ? $LND($port) - 0.35 - $IV(ckbuf,W) : $LND($port) + 0.35}]
      } else { set xcell [lindex $dxp $port] }
      set x1 [expr {$xcell + $IV($kind,W)}]
      # cell x offset -> column x (mirrored cells count from the right end)
      set cxo [list $xcell $x1 $fl]
      m1box shapes $xcell $yb $x1 [expr {$yb + 0.30}] VGND
      m1box shapes $xcell [expr {$yb + $IV($kind,yvp) - 0.15}] $x1 [expr {$yb + $IV($kind,yvp) + 0.15}] VPWR
      set E [list nm $nm kind $kind port $port x $xcell y $yb x1 $x1 fl $fl]
      if {$kind eq "ckbuf"} {
        lassign $IV(ckbuf,A) ax ay; set ax [cx $cxo $ax]; set ay [expr {$yb + $ay}]
        set L $LND($port)
        m1box shapes [min [expr {$L - 0.16}] [expr {$ax - 0.13}]] [expr {$ay - 0.13}] [max [expr {$L + 0.16}] [expr {$ax + 0.13}]] [expr {$ay + 0.13}] RCLK$port
        m1box shapes [expr {$ax - 0.13}] [expr {$ay - 0.16}] [expr {$ax + 0.13}] [expr {$ay + 0.16}] RCLK$port
        lassign $IV(ckbuf,CKN) nx ny; set nx [cx $cxo $nx]; set ny [expr {$yb + $ny}]
        set cknet [expr {$port eq "W" ? "WCKB" : "CKB$port"}]
        set cknn [expr {$port eq "W" ? "WCK" : "CK$port"}]
        m1box shapes [expr {$nx - 0.13}] [expr {$ny - 0.16}] [expr {$nx + 0.13}] [expr {$ny + 0.16}] $cknet
        if {$port ne "W"} { lappend pend [list CKB$port $nx $ny 0.13] }
        lassign $IV(ckbuf,CK) kx0 ky kx1; set kx0 [cx $cxo $kx0]; set kx1 [cx $cxo $kx1]; set ky [expr {$yb + $ky}]
        if {$kx0 > $kx1} { lassign [list $kx1 $kx0] kx0 kx1 }
        m1box shapes [min [expr {$kx0 - 0.16}] [expr {$CKT($port) - 0.16}]] [expr {$ky - 0.13}] [max [expr {$kx1 + 0.16}] [expr {$CKT($port) + 0.16}]] [expr {$ky + 0.13}] $cknn
        if {$port eq "1"} { lappend pend [list CK1 $kx1 $ky 0.16] }
        lappend E A [list $ax $ay] CKN [list $nx $ny] CK [list $kx0 $ky $kx1]
      } else {
        lassign $IV(drvdly,A) ax ay; set ax [expr {$xcell + $ax}]; set ay [expr {$yb + $ay}]
        m1box shapes [expr {$ax - 0.13}] [expr {$ay - 0.16}] [expr {$ax + 0.13}] [expr {$ay + 0.16}] CK$port
        m1box shapes [expr {min($ax, $CKT($port)) - 0.16}] [expr {$ay - 0.13}] [expr {max($ax, $CKT($port)) + 0.16}] [expr {$ay + 0.13}] CK$port
        lassign $IV(drvdly,Y) yx0 yy yx1; set yx0 [expr {$xcell + $yx0}]; set yy [expr {$yb + $yy}]
        m1box shapes [expr {$yx0 - 0.16}] [expr {$yy - 0.13}] [expr {$yx0 + 0.16}] [expr {$yy + 0.13}] CKD$port
        lappend pend [list CKD$port $yx0 $yy 0.16]
        lappend E A [list $ax $ay] Y [list $yx0 $yy]
      }
      # rail extensions to the nearest usable strap of each net
      foreach n {VGND VPWR} yr [list [expr {$yb + 0.15}] [expr {$yb + $IV($kind,yvp)}]] {
        set xs {}
        foreach st $straps { lassign $st sx sn; if {$sn eq $n && $sx >= $xcell + 0.2 && $sx <= $x1 - 0.2} { lappend xs $sx } }
        if {![llength $xs]} {
          set bestd 1e9
          foreach st $straps { lassign $st sx sn; if {$sn ne $n} continue
            set d [expr {$sx < $xcell ? $xcell - $sx : $sx - $x1}]
            if {$d < $bestd} { set bestd $d; set xs [list $sx] } }
          m1box shapes [min $xcell [expr {[lindex $xs 0] - 0.2}]] [expr {$yr - 0.15}] [max $x1 [expr {[lindex $xs 0] + 0.2}]] [expr {$yr + 0.15}] $n
        }
        lappend E rail$n [list $yr $xs]
      }
      lappend draw $E
    }
    set bad [m1conflicts $shapes]
    if {[llength $bad]} { if {![info exists firstbad]} { set firstbad $bad }; continue }
    # base shapes reaching the spine region (the only ones a spine line or a stub can meet)
    set near {}
    foreach b $shapes { if {[lindex $b 2] > $xsmin - 0.5} { lappend near $b } }
    # ---- spine assignments: pin lines out to the spines, stubs from the spines to x = XD
    foreach spx $assigns {
      array unset SPX; foreach n $spn x $spx { set SPX($n) $x }
      set SPX(CK0) $CKT(0)
      set var {}
      foreach pl $pend {
        lassign $pl n xp yp hx
        m1box var [min [expr {$xp - $hx}] [expr {$SPX($n) - 0.16}]] [expr {$yp - 0.13}] [max [expr {$xp + $hx}] [expr {$SPX($n) + 0.16}]] [expr {$yp + 0.13}] $n
      }
      foreach n $STRIPNETS {
        m1box var [expr {$SPX($n) - 0.16}] [expr {$YS($n) - max(0.13, $WS($n)/2.0)}] $XD [expr {$YS($n) + max(0.13, $WS($n)/2.0)}] $n
      }
      if {[llength [m1conflicts [concat $near $var]]]} { if {![info exists firstbad]} { set firstbad "spines" }; continue }
      set all [concat $shapes $var]
      # supply bars (met1, full width over the straps) tie the six straps: two free heights
      set spr {}
      foreach pl $pend { lassign $pl n xp yp; lappend spr [list $SPX($n) $yp $YS($n)] }
      set sx0 [expr {[min {*}[lmap v $straps {lindex $v 0}] {*}[list $ST(C,VGND) $ST(C,VPWR)]] - 0.2}]
      set sx1 [expr {[max $ST(C,VGND) $ST(C,VPWR) {*}[lmap v $straps {lindex $v 0}]] + 0.2}]
      set bars {}
      for {set yy [expr {$Ys + $Hs - 0.6}]} {$yy > $Ys + 0.6 && [llength $bars] < 2} {set yy [expr {$yy - 0.05}]} {
        set okk 1
        # (the bar's via stacks have 0.37 tall met2 pads, as the cells' rail stacks: keep clear of the bands)
        foreach E $draw { array unset e; array set e $E
          if {$yy > $e(y) - 0.55 && $yy < $e(y) + $IV($e(kind),H) + 0.55} { set okk 0 } }
        if {!$okk} continue
        foreach sp $spr { lassign $sp x a b; if {$yy > [min $a $b] - 0.5 && $yy < [max $a $b] + 0.5} {
          foreach r {A B C} { foreach n {VGND VPWR} { if {abs($ST($r,$n) - $x) < 0.5} { set okk 0 } } } } }
        if {!$okk} continue
        if {[llength $bars] && abs($yy - [lindex $bars 0]) < 0.45} continue
        set t $all
        m1box t $sx0 [expr {$yy - 0.15}] $sx1 [expr {$yy + 0.15}] BAR
        if {[llength [m1conflicts $t]]} continue
        lappend bars $yy
        m1box all $sx0 [expr {$yy - 0.15}] $sx1 [expr {$yy + 0.15}] BAR[llength $bars]
      }
      if {[llength $bars] < 2} { if {![info exists firstbad]} { set firstbad {supply bars} }; continue }
      set best [list $order $spx $draw $bars $sx0 $sx1]; break
    }
    if {$best ne ""} break
   }
   if {$best ne ""} break
  }
  if {$best eq ""} { error "strip: no conflict-free placement (e.g. [lrange $firstbad 0 5])" }
  lassign $best order spx draw bars bx0 bx1
  array unset SPX; foreach n $spn x $spx { set SPX($n) $x }; set SPX(CK0) $CKT(0)
  # ---- draw
  foreach E $draw {
    array unset e; array set e $E
    if {$e(fl)} { getcell $e(kind) h child 0 0 parent [g $e(x1)]um [g $e(y)]um } \
    else { getcell $e(kind) 0 child 0 0 parent [g $e(x)]um [g $e(y)]um }
    set port $e(port)
    foreach n {VGND VPWR} {
      lassign $e(rail$n) yr xs
      foreach sx $xs {
        hline m1 [min $sx $e(x)] [max $sx $e(x1)] $yr 0.30
        via1 $sx $yr x y; via2 $sx $yr y
      }
    }
    if {$e(kind) eq "ckbuf"} {
      lassign $e(A) ax ay
      hline m1 $LND($port) $ax $ay 0.26
      via1 $LND($port) $ay x y
      C v2 $LND($port) $ay 0.28; box4 m2 $LND($port) $ay 0.14 0.185
      set rn [expr {$port eq "W" ? "WCLK" : "RCLK$port"}]
      # the met3 line up the CK column (no bottom pin there), a step over to the landing column
      set xr $RX($LND($port))
      vline m3 $xr 0 [expr {$ay + 0.165}] 0.30
      R m3 [expr {min($xr, $LND($port)) - 0.165}] [expr {$ay - 0.165}] [expr {max($xr, $LND($port)) + 0.165}] [expr {$ay + 0.165}]
      lay::pin $rn m3 [expr {$xr - 0.15}] 0 [expr {$xr + 0.15}] 0.30 [portidx $rn] input clock
      set DG(pin,$rn) [g $xr]; set DG(land,$rn) [list [g $LND($port)] [g $ay]]
      lassign $e(CK) kx0 ky kx1
      set xs [list $kx0 $kx1 $CKT($port)]
      if {$port eq "1"} { lappend xs $SPX(CK1) }
      hline m1 [min {*}$xs] [max {*}$xs] $ky 0.26
      via1 $CKT($port) $ky x y
      foreach r {A B C} { if {abs($TX($r,CK) - $CKT($port)) < 1e-6} { lappend TAPS($r,CK) $ky } }
      if {$port eq "1"} { via1 $SPX(CK1) $ky x y; set SPY(CK1) $ky }
      if {$port ne "W"} {
        lassign $e(CKN) nx ny
        hline m1 $nx $SPX(CKB$port) $ny 0.26
        via1 $SPX(CKB$port) $ny x y; set SPY(CKB$port) $ny
      }
    } else {
      lassign $e(A) ax ay
      hline m1 $ax $CKT($port) $ay 0.26
      via1 $CKT($port) $ay x y
      foreach r {A B C} { if {abs($TX($r,CK) - $CKT($port)) < 1e-6} { lappend TAPS($r,CK) $ay } }
      lassign $e(Y) yx0 yy
      hline m1 $yx0 $SPX(CKD$port) $yy 0.26
      via1 $SPX(CKD$port) $yy x y; set SPY(CKD$port) $yy
    }
  }
  # supply bars: VPWR at the upper height, VGND at the lower one; via stacks on every strap
  foreach yy $bars n {VPWR VGND} {
    hline m1 $bx0 $bx1 $yy 0.30
    foreach r {A B C} { via1 $ST($r,$n) $yy x y; via2 $ST($r,$n) $yy y }
    set DG(bar,$n) [g $yy]
  }
  # spines and stubs
  foreach n $STRIPNETS {
    set yk $YS($n)
    if {$n eq "CK0"} {
      via1 $SPX(CK0) $yk x y
      lappend TAPS(C,CK) $yk
    } else {
      vline m2 $SPX($n) $SPY($n) $yk 0.14
      via1 $SPX($n) $yk x y
    }
    hline m1 $SPX($n) $XD $yk $WS($n)
    lay::pin $n m1 [expr {$XD - 0.14}] [expr {$yk - $WS($n)/2.0}] $XD [expr {$yk + $WS($n)/2.0}] [portidx $n] output clock
    set DG(stub,$n) [list [g $yk] [g $PG($n)] $WS($n)]
    set DG(spine,$n) [g $SPX($n)]
  }
  set DG(strip,order) [lmap c $order {lindex $c 0}]
  foreach E $draw { array unset e; array set e $E; set DG(cell,$e(nm)) [list $e(kind) [g $e(x)] [g $e(y)]] }
}

# ---- the column's pins (subckt order) and schematic
proc colpins {} {
  global NW
  set pins {RCLK0 RCLK1 WCLK}
  foreach p {R0 R1 W} { for {set i 0} {$i < $NW/8} {incr i} { lappend pins ${p}_PA$i }; for {set i 0} {$i < 8} {incr i} { lappend pins ${p}_PB$i } }
  foreach g {RS0 RS1 WWL} { for {set w 0} {$w < $NW} {incr w} { lappend pins ${g}_$w } }
  return [concat $pins {CK0 CKB0 CKD0 CK1 CKB1 CKD1 VPWR VGND}]
}
proc portidx {n} { global COLPINS; set i [lsearch -exact $COLPINS $n]; if {$i < 0} { error "no column pin $n" }; return [expr {$i+1}] }
proc col_instances {} {
  global NW
  set L [list "XCKB0 RCLK0 CK0 CKB0 VPWR VGND ckbuf" "XCKB1 RCLK1 CK1 CKB1 VPWR VGND ckbuf" "XCKBW WCLK WCK WCKB VPWR VGND ckbuf" \
              "XDLY0 CK0 CKD0 VPWR VGND dly" "XDLY1 CK1 CKD1 VPWR VGND dly"]
  foreach {p ck rl} {R0 CK0 RS0 R1 CK1 RS1 W WCK WWL} {
    for {set w 0} {$w < $NW} {incr w} { lappend L "XRD${p}_$w ${p}_PA[expr {$w >> 3}] ${p}_PB[expr {$w & 7}] $ck ${rl}_$w VPWR VGND rowdrv" }
  }
  return $L
}
proc write_schematic {file} {
  global NW netd COLPINS
  set inst [col_instances]
  if {$NW == 32} {
    # the same instances as the macro schematic
    set f [open $netd/rf32x8_2r1w.sp]; set t [read $f]; close $f
    set ref {}
    foreach l [split $t \n] { if {[regexp {^X(CKB|DLY|RD)} $l]} { lappend ref [string trim $l] } }
    if {[lsort $ref] ne [lsort $inst]} { error "drvcol instances differ from $netd/rf32x8_2r1w.sp" }
  }
  set f [open $file w]
  puts $f "* drvcol: the macro's left driver column, $NW words (written by layout/drvcol.tcl; leaf subckts in netlist/drivers.sp)"
  puts $f ".subckt drvcol [join $COLPINS]"
  puts $f [join $inst \n]
  puts $f ".ends drvcol"
  close $f
}

# ------------------------------------------------------------------ run
cd $outd
addpath $outd
drc off
cellname rename (UNNAMED) rowdrv
load rowdrv
drc off
set nrow [draw_rowdrv]
cellname create ckbuf; load ckbuf; drc off
set nck [draw_invrow ckbuf ckbuf {{XP1 XN1 1} {XP2 XN2 auto}} {A CKN CK} {out1pin 1}]
cellname create drvdly; load drvdly; drc off
set ndl [draw_invrow drvdly dly {{XP1 XN1 1} {XP2 XN2 1} {XP3 XN3 1} {XP4 XN4 1} {XP5 XN5 1} {XP6 XN6 2}} {A - Y} {}]
if {$nrow || $nck || $ndl} { puts "ERROR: leaf cell DRC (rowdrv $nrow ckbuf $nck drvdly $ndl)" }
if {[info exists env(DRVCOL_STAGE)] && $env(DRVCOL_STAGE) eq "cells"} { quit -noprompt }
load_pgeom
set COLPINS [colpins]
cellname create drvcol; load drvcol; drc off
set XD [build_drvcol]
lay::box 0 0 $XD $DG(H)
property FIXED_BBOX [lmap v [box values] {expr {$v/2}}]
set ncol "-"
if {!([info exists env(DRVCOL_NODRC)] && $env(DRVCOL_NODRC))} { drc on; set ncol [lay::drc_count] }
puts "CELL drvcol W [g $XD] H $DG(H) DRC $ncol WORDS $NW STRIP $PG(src)"
save drvcol
gds write drvcol.gds
write_schematic $outd/drvcol.sp
set f [open $outd/drvcol.geom.tcl w]
puts $f "# drvcol geometry (layout/drvcol.tcl, $NW words): um, column frame (origin lower left)"
foreach k {XD H Ys Hs P words} { puts $f [list set dgeom($k) $DG($k)] }
foreach k [lsort [array names DG]] { if {$k ni {XD H Ys Hs P words}} { puts $f [list set dgeom($k) $DG($k)] } }
foreach c {rowdrv ckbuf drvdly} { puts $f [list set dgeom(cell,$c,W) [expr {$c eq "rowdrv" ? $RG(W) : $IV($c,W)}]] }
close $f
quit -noprompt
