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
# expected topology of every cell the generator draws: device {d g s model}; devs_of checks the
# schematic against it (d/s may be swapped) and returns W/L; TOPO keeps it for the strip cells' slot check
set TOPO(rowdrv) [list \
  XP1 "RSN PA VPWR $PH" XP2 "RSN PB VPWR $PH" XP3 "RSN CK VPWR $PH" \
  XN1 "RSN PA N1 $NF" XN2 "N1 PB N2 $NF" XN3 "N2 CK VGND $NF" \
  XIP "RS RSN VPWR $PH" XIN "RS RSN VGND $NF"]
set TOPO(ckbuf) [list \
  XP1 "CKN A VPWR $PH" XN1 "CKN A VGND $NF" XP2 "CK CKN VPWR $PH" XN2 "CK CKN VGND $NF"]
set TOPO(pagate) [list \
  XP1 "PACN PA VPWR $PH" XP2 "PACN CK VPWR $PH" XN1 "PACN PA N1 $NF" XN2 "N1 CK VGND $NF" \
  XIP "PAC PACN VPWR $PH" XIN "PAC PACN VGND $NF"]
set TOPO(halfclk) [list \
  XP1 "PN A VPWR $PH" XP2 "PCKN B PN $PH" XN1 "PCKN A VGND $NF" XN2 "PCKN B VGND $NF" \
  XIP "PCK PCKN VPWR $PH" XIN "PCK PCKN VGND $NF"]
set TOPO(gblpre) [list \
  XP1 "PREN CK VPWR $PF" XP2 "PREN PCKNA VPWR $PH" XP3 "PREN PCKNB VPWR $PH" \
  XN1 "PREN CK N1 $NF" XN2 "N1 PCKNA N2 $NF" XN3 "N2 PCKNB VGND $NF"]
# dly: three inverters A -> D1 -> D2 -> D3 (standard pfet, L = 0.25 in today's netlist) and the driver D3 -> Y
set TOPO(dly) {}; set prev A
for {set i 1} {$i <= 4} {incr i} {
  set o [expr {$i == 4 ? "Y" : "D$i"}]
  lappend TOPO(dly) XP$i "$o $prev VPWR $PF" XN$i "$o $prev VGND $NF"
  set prev $o
}
foreach s {rowdrv ckbuf pagate halfclk gblpre dly} { set D($s) [devs_of $netd/drivers.sp $s $TOPO($s)] }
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
foreach s {rowdrv ckbuf pagate halfclk gblpre dly} { set PINS($s) [subckt_pins $netd/drivers.sp $s] }
# layout cell -> schematic subckt (the delay element is drawn as drvdly: lbl16 owns dly.mag)
array set SUBOF {rowdrv rowdrv ckbuf ckbuf pagate pagate halfclk halfclk gblpre gblpre drvdly dly}
proc pidx {sub name} { global PINS SUBOF; if {[info exists SUBOF($sub)]} { set sub $SUBOF($sub) }; set i [lsearch -exact $PINS($sub) $name]; if {$i < 0} { error "$sub has no pin $name" }; return [expr {$i+1}] }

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

# ================================================================== strip cells: standard-cell rows
# The style of the old ckbuf/drvdly (draw_invrow), generalised to NAND/NOR stages: a cell is one
# horizontal row, VGND rail (met1, y 0..0.30), N diffusion top-aligned at yN1 (each device its own width
# downwards), a 0.60 gap with the gate contacts at y1 = yN1 + 0.275 (0.19 from ndiff, 0.235 from pdiff),
# P diffusion bottom-aligned at yP0 = yN1 + 0.60, VPWR rail centred at yvp = yP1 + 0.25, top hc = yP1 +
# 0.40; nwell over the P half; a p-tap and an n-tap at the right end.
# Stages left to right, each a diffusion island (0.27 apart) given as a slot list: even slots are contact
# columns {Nnet Pnet} (net: contacted, "~": shared and uncontacted, "-": no diffusion), odd slots gate
# columns {Ndev Pdev} ("DEV/k": one of k fingers of W/k). isle checks every slot against the schematic
# (the nets on both sides of a device are its drain and source) and cell_done that every device is drawn
# once (all its fingers). VGND contacts strap down to the VGND rail on li, VPWR contacts up. Contact
# columns are 0.28 wide (0.34 where a device width steps, 0.40 between a standard and an hvt pfet:
# hvtp.4), uncontacted ones 0.25. Each cell draws its own gate contacts (in the gap, over a column whose
# li does not cross the gap, with a poly bar to its gates), li/met1 wiring and pins.
# Pins: every pin is a met1 line at y1 + k*0.40 (k = -2..2) that reaches the cell's left or right edge,
# so that the strip router (met1 rows 0.40 apart) meets it there or wherever its column is free; an
# output bar runs at y3 = y1 + 0.40, inside the P diffusion's height.
#   ckbuf    INV -> INV (3 fingers): A (left, y1), CK (right, y3); CKN (stage 1 output) is a li pin
#   drvdly   the delay element `dly`: three inverters and the 2-finger driver: A (left, y1), Y (right, y3)
#   pagate   NAND2 (PA over CK) + INV: PA (left, y1), CK (right, y1-0.4), PAC (right, y3)
#   halfclk  NOR2 (A, B) + INV: A (left, y1), B (left, y1+0.8), PCKN (left, y1-0.4), PCK (right, y3)
#   gblpre   NAND3 (CK over PCKNA over PCKNB): CK (left, y1), PCKNA (left, y1-0.4), PCKNB (left,
#            y1-0.8), PREN (right, y3)
set RCQ 0.40                                 ;# row pitch of the strip router = pin pitch of the cells
proc rc_dev {set it} {
  # "DEV" or "DEV/k" -> {name k wfinger l model gate drain source}
  global D TOPO
  set k 1; set dn $it
  regexp {^([^/]+)/(\d+)$} $it -> dn k
  if {![dict exists $D($set) $dn]} { error "$set: no device $dn in the schematic" }
  lassign [dict get $D($set) $dn] w l m
  lassign [dict get $TOPO($set) $dn] d g s
  return [list $dn $k [expr {$w/double($k)}] $l $m $g $d $s]
}
# row geometry of a cell from the widest N and P finger of its islands
proc rc_geom {set islands} {
  global RC RCQ
  array unset RC
  set wn 0; set wp 0
  foreach sl $islands {
    for {set i 1} {$i < [llength $sl]} {incr i 2} {
      lassign [lindex $sl $i] a b
      if {$a ne "-"} { set wn [max $wn [lindex [rc_dev $set $a] 2]] }
      if {$b ne "-"} { set wp [max $wp [lindex [rc_dev $set $b] 2]] }
    }
  }
  set RC(set) $set; set RC(used) {}
  set RC(wn) $wn; set RC(wp) $wp
  set RC(yN1) [expr {0.40 + $wn}]
  set RC(y1) [expr {$RC(yN1) + 0.275}]
  set RC(yP0) [expr {$RC(yN1) + 0.60}]
  set RC(yP1) [expr {$RC(yP0) + $wp}]
  set RC(yvg) 0.15; set RC(yvp) [expr {$RC(yP1) + 0.25}]
  set RC(hc) [expr {$RC(yP1) + 0.40}]
  set RC(y3) [expr {$RC(y1) + $RCQ}]
  # a met1 line at y1 + 2*RCQ must stay 0.14 from the VPWR rail
  if {$RC(y1) + 2*$RCQ + 0.07 + 0.14 > $RC(yvp) - 0.15 + 1e-9} { set RC(yP1) [expr {$RC(y1) + 2*$RCQ + 0.11}]; set RC(yvp) [expr {$RC(yP1) + 0.25}]; set RC(hc) [expr {$RC(yP1) + 0.40}] }
}
proc inv_slots {nd pd nf out} {
  # an nf-finger inverter island: S g D g S ... (S = VGND/VPWR, D = out)
  set sl [list {VGND VPWR}]
  for {set f 1} {$f <= $nf} {incr f} {
    set d [expr {$nf > 1 ? "$nd/$nf" : $nd}]; set p [expr {$nf > 1 ? "$pd/$nf" : $pd}]
    lappend sl [list $d $p] [expr {$f % 2 ? [list $out $out] : {VGND VPWR}}]
  }
  return $sl
}
# fingers of an inverter so that no finger is wider than wmaxn / wmaxp
proc nfing {set nd pd wmaxn wmaxp} { return [expr {max(1, int(ceil(max([W $set $nd]/$wmaxn, [W $set $pd]/$wmaxp) - 1e-6)))}] }
# one island from x0 (left diffusion edge); returns a dict: x1 (right edge), cx,I (centre of contact
# slot I), g,I ({x1 x2} of gate slot I), ct,S,I ({ylo yhi} of the li over the contacts of side S, slot I)
proc isle {x0 slots {opts {}}} {
  global RC
  set set $RC(set)
  set ns [llength $slots]
  if {$ns % 2 == 0} { error "$set: an island starts and ends with a contact slot" }
  for {set i 1} {$i < $ns} {incr i 2} {
    foreach side {0 1} {
      set it [lindex $slots $i $side]
      if {$it eq "-"} continue
      set dv [rc_dev $set $it]
      if {[string match *pfet* [lindex $dv 4]] != $side} { error "$set: $it on the wrong side" }
      set DV($side,$i) $dv
      lappend RC(used) [lindex $dv 0] [lindex $dv 1]
    }
    if {[info exists DV(0,$i)] && [info exists DV(1,$i)]} {
      if {[lindex $DV(0,$i) 5] ne [lindex $DV(1,$i) 5]} { error "$set: gate slot $i has two gate nets" }
      if {abs([lindex $DV(0,$i) 3] - [lindex $DV(1,$i) 3]) > 1e-9} { error "$set: gate slot $i: N and P share the poly line, L must be equal" }
    }
  }
  for {set i 0} {$i < $ns} {incr i 2} {
    foreach side {0 1} {
      set it [lindex $slots $i $side]
      if {$it eq "-"} continue
      set nb {}
      foreach j [list [expr {$i-1}] [expr {$i+1}]] { if {[info exists DV($side,$j)]} { lappend nb [lrange $DV($side,$j) 6 7] } }
      if {![llength $nb]} { error "$set: contact slot $i side $side has no device" }
      if {$it eq "~"} {
        if {[llength $nb] != 2} { error "$set: uncontacted slot $i needs devices on both sides" }
        set common {}; foreach n [lindex $nb 0] { if {$n in [lindex $nb 1]} { lappend common $n } }
        if {![llength $common]} { error "$set: slot $i: the two devices share no node" }
      } else {
        foreach pair $nb { if {$it ni $pair} { error "$set: slot $i: net $it is not a terminal of the neighbouring device ($pair)" } }
      }
    }
  }
  # slot widths
  set x $x0
  for {set i 0} {$i < $ns} {incr i} {
    if {$i % 2} {
      set w 0
      foreach side {0 1} { if {[info exists DV($side,$i)]} { set w [lindex $DV($side,$i) 3] } }
    } else {
      set end [expr {$i == 0 || $i == $ns-1}]
      set contacted 0; set step 0; set vtmix 0
      foreach side {0 1} {
        set it [lindex $slots $i $side]
        if {$it eq "-"} continue
        if {$it ne "~"} { set contacted 1 }
        set ws {}; set ms {}
        foreach j [list [expr {$i-1}] [expr {$i+1}]] { if {[info exists DV($side,$j)]} { lappend ws [lindex $DV($side,$j) 2]; lappend ms [lindex $DV($side,$j) 4] } }
        if {[llength [lsort -unique -real $ws]] > 1} { set step 1 }
        if {[llength [lsort -unique $ms]] > 1} { set vtmix 1 }
      }
      if {$end} { set w 0.285 } elseif {$step} { set w 0.34 } elseif {$contacted} { set w 0.28 } else { set w 0.25 }
      if {$vtmix && !$end} { set w [max $w 0.40] }
      if {[dict exists $opts slot,$i]} { set w [max $w [dict get $opts slot,$i]] }
    }
    set XS($i) $x; set x [expr {$x + $w}]; set XE($i) $x
  }
  set r [dict create x1 $x]
  proc yr {side w} { global RC; return [expr {$side ? [list $RC(yP0) [expr {$RC(yP0) + $w}]] : [list [expr {$RC(yN1) - $w}] $RC(yN1)]}] }
  set dt {ndiff pdiff}
  # gates: diffusion of the device's width 0.26 into the neighbouring slots, poly, hvt
  for {set i 1} {$i < $ns} {incr i 2} {
    set gs {}
    foreach side {0 1} {
      if {![info exists DV($side,$i)]} continue
      lappend gs $side
      set w [lindex $DV($side,$i) 2]
      set e0 [min 0.26 [expr {$XE([expr {$i-1}]) - $XS([expr {$i-1}])}]]; set e1 [min 0.26 [expr {$XE([expr {$i+1}]) - $XS([expr {$i+1}])}]]
      lassign [yr $side $w] ya yb
      R [lindex $dt $side] [expr {$XS($i) - $e0}] $ya [expr {$XE($i) + $e1}] $yb
      if {[string match *hvt [lindex $DV($side,$i) 4]]} { R pfethvt $XS($i) $ya $XE($i) $yb }
    }
    set ylo [expr {[info exists DV(0,$i)] ? $RC(yN1) - [lindex $DV(0,$i) 2] - 0.13 : $RC(yP0) - 0.13}]
    set yhi [expr {[info exists DV(1,$i)] ? $RC(yP0) + [lindex $DV(1,$i) 2] + 0.13 : $RC(yN1) + 0.13}]
    R poly $XS($i) $ylo $XE($i) $yhi
    dict set r g,$i [list $XS($i) $XE($i)]
  }
  # contact slots: the narrower neighbour's width over the whole slot, contacts, li, rail straps
  for {set i 0} {$i < $ns} {incr i 2} {
    set cx [expr {$i == 0 ? $XS($i) + 0.145 : ($i == $ns-1 ? $XE($i) - 0.145 : ($XS($i) + $XE($i))/2.0)}]
    dict set r cx,$i $cx
    foreach side {0 1} {
      set it [lindex $slots $i $side]
      if {$it eq "-"} continue
      set ws {}
      foreach j [list [expr {$i-1}] [expr {$i+1}]] { if {[info exists DV($side,$j)]} { lappend ws [lindex $DV($side,$j) 2] } }
      set wmin [min {*}$ws]
      lassign [yr $side $wmin] ya yb
      R [lindex $dt $side] $XS($i) $ya $XE($i) $yb
      if {$it eq "~"} continue
      set n [expr {max(1, int(($wmin - 0.12 - 0.17)/0.34 + 1e-6) + 1)}]
      set span [expr {$n*0.17 + ($n-1)*0.17}]
      set c0 [expr {($ya + $yb)/2.0 - $span/2.0 + 0.085}]
      for {set k 0} {$k < $n} {incr k} { C [expr {$side ? "pdc" : "ndc"}] $cx [expr {$c0 + 0.34*$k}] }
      set la [expr {$c0 - 0.165}]; set lb [expr {$c0 + 0.34*($n-1) + 0.165}]
      if {$side == 0 && $it eq "VGND"} { set la [expr {$RC(yvg) - 0.085}]; C mcon $cx $RC(yvg) }
      if {$side == 1 && $it eq "VPWR"} { set lb [expr {$RC(yvp) + 0.085}]; C mcon $cx $RC(yvp) }
      R li [expr {$cx - 0.085}] $la [expr {$cx + 0.085}] $lb
      dict set r ct,$side,$i [list $la $lb]
      dict set r ctc,$side,$i [list $c0 [expr {$c0 + 0.34*($n-1)}]]
    }
    # a column with the same net on both sides (an inverter's output): its li crosses the gap
    lassign [lindex $slots $i] nn pn
    if {$nn eq $pn && $nn ni {~ - VGND VPWR}} {
      R li [expr {$cx - 0.085}] [lindex [dict get $r ct,0,$i] 0] [expr {$cx + 0.085}] [lindex [dict get $r ct,1,$i] 1]
    }
  }
  return $r
}
# gate contact at (x, y1), with a poly bar at y1 from xa to xb (joining the gate lines)
proc gcon {x xa xb} {
  global RC
  R poly [min $xa [expr {$x - 0.165}]] [expr {$RC(y1) - 0.135}] [max $xb [expr {$x + 0.165}]] [expr {$RC(y1) + 0.135}]
  pcon $x $RC(y1) x
}
# met1 lines (0.14): horizontal ones end exactly at x1/x2, vertical ones half a width past y1/y2 (square corners)
proc m1h {x1 x2 y {w 0.14}} { R m1 [min $x1 $x2] [expr {$y - $w/2.0}] [max $x1 $x2] [expr {$y + $w/2.0}] }
proc m1v {x y1 y2 {w 0.14}} { R m1 [expr {$x - $w/2.0}] [expr {[min $y1 $y2] - $w/2.0}] [expr {$x + $w/2.0}] [expr {[max $y1 $y2] + $w/2.0}] }
proc rcpin {name x y cls} {
  global RC
  set use [expr {$name in {VPWR VGND} ? ($name eq "VPWR" ? "power" : "ground") : "signal"}]
  lay::pin $name m1 [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}] [pidx $RC(cell) $name] $cls $use
}
# right end: taps, rails, nwell; device check; pins of the rails; DRC and save. pins: {name side y cls}
proc cell_done {name xend pins} {
  global RC CELLS
  set set $RC(set)
  # every device once, all its fingers
  set cnt [dict create]
  foreach {dn k} $RC(used) { dict lappend cnt $dn $k }
  dict for {dn ks} $cnt { set k [lindex $ks 0]; if {[llength $ks] != $k || [llength [lsort -unique $ks]] != 1} { error "$name: $dn drawn as fingers {$ks}" } }
  foreach dn [dict keys $::D($set)] { if {![dict exists $cnt $dn]} { error "$name: device $dn not drawn" } }
  set xt [expr {$xend + 0.27 + 0.125}]
  tapc psc $xt [expr {$RC(yN1) - 0.26}] 0.125 0.21
  R li [expr {$xt-0.085}] [expr {$RC(yvg) - 0.085}] [expr {$xt+0.085}] [expr {$RC(yN1) - 0.26 + 0.165}]
  C mcon $xt $RC(yvg)
  tapc nsc $xt [expr {$RC(yP0) + 0.26}] 0.125 0.21
  R li [expr {$xt-0.085}] [expr {$RC(yP0) + 0.26 - 0.165}] [expr {$xt+0.085}] [expr {$RC(yvp) + 0.085}]
  C mcon $xt $RC(yvp)
  set wc [g [expr {$xt + 0.125 + 0.30}]]
  R nwell 0 [expr {$RC(yP0) - 0.18}] $wc $RC(hc)
  R m1 0 0 $wc 0.30
  R m1 0 [expr {$RC(yvp) - 0.15}] $wc [expr {$RC(yvp) + 0.15}]
  rcpin VPWR [expr {$wc - 0.13}] $RC(yvp) inout
  rcpin VGND [expr {$wc - 0.13}] $RC(yvg) inout
  set CELLS($name,pins) {}
  foreach pn $pins {
    lassign $pn p side y cls
    set x [expr {$side eq "L" ? 0.07 : $wc - 0.07}]
    rcpin $p $x $y $cls
    lappend CELLS($name,pins) [list $p $side [g [expr {$y - $RC(y1)}]]]
  }
  array set CELLS [list $name,W $wc $name,H [g $RC(hc)] $name,y1 $RC(y1) $name,yvp $RC(yvp)]
  return [finish_cell $name $wc $RC(hc)]
}
# ---- ckbuf: A -> INV -> CKN -> INV (fingers no wider than 0.84) -> CK
proc draw_ckbuf {} {
  global RC
  set nf [nfing ckbuf XN2 XP2 0.84 0.84]
  set s1 [list {VGND VPWR} {XN1 XP1} {CKN CKN}]
  set s2 [inv_slots XN2 XP2 $nf CK]
  rc_geom ckbuf [list $s1 $s2]; set RC(cell) ckbuf
  set a [isle 0.30 $s1]
  set b [isle [expr {[dict get $a x1] + 0.27}] $s2]
  set y1 $RC(y1); set y3 $RC(y3)
  gcon [dict get $a cx,0] [dict get $a cx,0] [lindex [dict get $a g,1] 1]
  gcon [dict get $b cx,0] [dict get $b cx,0] [lindex [dict get $b g,[expr {2*$nf-1}]] 1]
  R li [expr {[dict get $a cx,2] - 0.085}] [expr {$y1 - 0.085}] [expr {[dict get $b cx,0] + 0.085}] [expr {$y1 + 0.085}]
  # A: met1 pad on the contact, line to the left edge
  mcon [dict get $a cx,0] $y1 x; m1h 0 [dict get $a cx,0] $y1
  # CKN: li pin on stage 1's output
  lay::pin CKN li [expr {[dict get $a cx,2] - 0.07}] [expr {$y1 - 0.07}] [expr {[dict get $a cx,2] + 0.07}] [expr {$y1 + 0.07}] [pidx ckbuf CKN] output signal
  set xe [dict get $b x1]
  set wc [expr {$xe + 0.27 + 0.25 + 0.30}]
  set ds {}; for {set i 2} {$i <= 2*$nf} {incr i 4} { lappend ds [dict get $b cx,$i] }
  foreach x $ds { C mcon $x $y3 }
  R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  return [cell_done ckbuf $xe [list [list A L $y1 input] [list CK R $y3 output]]]
}
# ---- drvdly: the delay element dly, its inverters in a row (the driver in fingers no wider than 0.84)
proc draw_drvdly {} {
  global RC TOPO
  set nst [expr {[llength $TOPO(dly)]/4}]
  set sl {}
  for {set k 1} {$k < $nst} {incr k} { lappend sl [list {VGND VPWR} [list XN$k XP$k] [list D$k D$k]] }
  set nf [nfing dly XN$nst XP$nst 0.84 0.84]
  lappend sl [inv_slots XN$nst XP$nst $nf Y]
  rc_geom dly $sl; set RC(cell) drvdly
  set y1 $RC(y1); set y3 $RC(y3)
  set x 0.30; set is {}
  foreach s $sl { set r [isle $x $s]; lappend is $r; set x [expr {[dict get $r x1] + 0.27}] }
  set k 0
  foreach r $is s $sl {
    gcon [dict get $r cx,0] [dict get $r cx,0] [lindex [dict get $r g,[expr {[llength $s] - 2}]] 1]
    if {$k > 0} {
      set p [lindex $is [expr {$k-1}]]
      R li [expr {[dict get $p cx,2] - 0.085}] [expr {$y1 - 0.085}] [expr {[dict get $r cx,0] + 0.085}] [expr {$y1 + 0.085}]
    }
    incr k
  }
  set a [lindex $is 0]; set b [lindex $is end]
  mcon [dict get $a cx,0] $y1 x; m1h 0 [dict get $a cx,0] $y1
  set xe [dict get $b x1]
  set wc [expr {$xe + 0.27 + 0.25 + 0.30}]
  set ds {}; for {set i 2} {$i <= 2*$nf} {incr i 4} { lappend ds [dict get $b cx,$i] }
  foreach x $ds { C mcon $x $y3 }
  R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  return [cell_done drvdly $xe [list [list A L $y1 input] [list Y R $y3 output]]]
}
# ---- pagate: NAND2 (N: PACN | PA | n1 | CK | VGND; P: VPWR | PA | PACN | CK | VPWR) + INV.
# PA's contact over the NAND's left column, CK's over its right one; PACN: N left contact -> li in the
# N row -> li up the middle column (between the two gate contacts) -> P middle contact; met1 from there
# (y1+0.8) over to the inverter's gate contact. CK leaves down into the N row (y1-0.4) to the right edge.
proc draw_pagate {} {
  global RC RCQ
  set nf [nfing pagate XIN XIP 0.84 0.84]
  set s1 [list {PACN VPWR} {XN1 XP1} {~ PACN} {XN2 XP2} {VGND VPWR}]
  set s2 [inv_slots XIN XIP $nf PAC]
  rc_geom pagate [list $s1 $s2]; set RC(cell) pagate
  set y1 $RC(y1); set y3 $RC(y3); set yne [expr {$y1 - $RCQ}]; set yph [expr {$y1 + 2*$RCQ}]
  set a [isle 0.30 $s1]
  set b [isle [expr {[dict get $a x1] + 0.27}] $s2]
  set c0 [dict get $a cx,0]; set c1 [dict get $a cx,2]; set c2 [dict get $a cx,4]; set ci [dict get $b cx,0]
  gcon $c0 $c0 [lindex [dict get $a g,1] 1]
  gcon $c2 [lindex [dict get $a g,3] 0] $c2
  gcon $ci $ci [lindex [dict get $b g,[expr {2*$nf-1}]] 1]
  # PACN on li: N left contact -> N row -> middle column up to the P middle contact
  lassign [dict get $a ctc,0,0] nlo nhi
  R li [expr {$c0 - 0.085}] [expr {$nhi - 0.085}] [expr {$c1 + 0.085}] [expr {$nhi + 0.085}]
  lassign [dict get $a ct,1,2] pla plb
  R li [expr {$c1 - 0.085}] [expr {$nhi - 0.085}] [expr {$c1 + 0.085}] [expr {max($pla, $yph + 0.085)}]
  # PACN met1: P middle contact (y1+0.8) -> over to the inverter's gate contact
  if {$yph + 0.085 > $plb + 1e-9} { error "pagate: the PACN mcon at $yph is off the P contact's li" }
  mcon $c1 $yph x; mcon $ci $y1 x
  m1h $c1 $ci $yph; m1v $ci $y1 $yph
  # PA: left edge at y1; CK: down to y1-0.4 and out to the right edge
  mcon $c0 $y1 x; m1h 0 $c0 $y1
  mcon $c2 $y1 x; m1v $c2 $y1 $yne
  set xe [dict get $b x1]
  set wc [expr {$xe + 0.27 + 0.25 + 0.30}]
  m1h $c2 $wc $yne
  set ds {}; for {set i 2} {$i <= 2*$nf} {incr i 4} { lappend ds [dict get $b cx,$i] }
  foreach x $ds { C mcon $x $y3 }
  R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  return [cell_done pagate $xe [list [list PA L $y1 input] [list CK R $yne input] [list PAC R $y3 output]]]
}
# ---- halfclk: NOR2 (N: VGND | A | PCKN | B | VGND; P: VPWR | A | pn | B | PCKN) + INV.
# PCKN: N middle contact -> li up the middle column -> li in the P row to the P right contact; met1 from
# the N middle contact (y1-0.4) to the inverter's gate contact and out to the left edge. B leaves up
# (y1+0.8) to the left edge.
proc draw_halfclk {} {
  global RC RCQ
  set nf [nfing halfclk XIN XIP 0.84 0.84]
  set s1 [list {VGND VPWR} {XN1 XP1} {PCKN ~} {XN2 XP2} {VGND PCKN}]
  set s2 [inv_slots XIN XIP $nf PCK]
  rc_geom halfclk [list $s1 $s2]; set RC(cell) halfclk
  set y1 $RC(y1); set y3 $RC(y3); set yne [expr {$y1 - $RCQ}]; set yph [expr {$y1 + 2*$RCQ}]
  set a [isle 0.30 $s1]
  set b [isle [expr {[dict get $a x1] + 0.27}] $s2]
  set c0 [dict get $a cx,0]; set c1 [dict get $a cx,2]; set c2 [dict get $a cx,4]; set ci [dict get $b cx,0]
  gcon $c0 $c0 [lindex [dict get $a g,1] 1]
  gcon $c2 [lindex [dict get $a g,3] 0] $c2
  gcon $ci $ci [lindex [dict get $b g,[expr {2*$nf-1}]] 1]
  # PCKN on li: N middle contact up the middle column, over to the P right contact
  lassign [dict get $a ct,0,2] nla nlb
  lassign [dict get $a ctc,1,4] pc0 pc1
  R li [expr {$c1 - 0.085}] [min $nla [expr {$yne - 0.085}]] [expr {$c1 + 0.085}] [expr {$pc0 + 0.085}]
  R li [expr {$c1 - 0.085}] [expr {$pc0 - 0.085}] [expr {$c2 + 0.085}] [expr {$pc0 + 0.085}]
  # PCKN met1 at y1-0.4: left edge -> N middle contact -> inverter's gate contact
  mcon $c1 $yne x; mcon $ci $y1 x
  m1h 0 $ci $yne; m1v $ci $yne $y1
  # A: left edge at y1; B: up to y1+0.8 and out to the left edge
  mcon $c0 $y1 x; m1h 0 $c0 $y1
  mcon $c2 $y1 x; m1v $c2 $y1 $yph; m1h 0 $c2 $yph
  set xe [dict get $b x1]
  set wc [expr {$xe + 0.27 + 0.25 + 0.30}]
  set ds {}; for {set i 2} {$i <= 2*$nf} {incr i 4} { lappend ds [dict get $b cx,$i] }
  foreach x $ds { C mcon $x $y3 }
  R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  return [cell_done halfclk $xe [list [list A L $y1 input] [list B L $yph input] [list PCKN L $yne output] [list PCK R $y3 output]]]
}
# ---- gblpre: NAND3 (N: PREN | CK | n1 | PCKNA | n2 | PCKNB | VGND; P: VPWR | CK | PREN | PCKNA | VPWR |
# PCKNB | PREN). CK's contact over the left column, PCKNB's over the right one, PCKNA's beside its gate
# in the widened third column. PREN: N left contact -> li -> second column up to the P contact; met1 bar
# at y3 over the two P PREN contacts to the right edge. PCKNA and PCKNB leave down into the N row
# (y1-0.4, y1-0.8) to the left edge.
proc draw_gblpre {} {
  global RC RCQ
  set s1 [list {PREN VPWR} {XN1 XP1} {~ PREN} {XN2 XP2} {~ VPWR} {XN3 XP3} {VGND PREN}]
  rc_geom gblpre [list $s1]; set RC(cell) gblpre
  set y1 $RC(y1); set y3 $RC(y3); set yne [expr {$y1 - $RCQ}]; set yne2 [expr {$y1 - 2*$RCQ}]
  set a [isle 0.30 $s1 {slot,4 0.50}]
  set c0 [dict get $a cx,0]; set c1 [dict get $a cx,2]; set c3 [dict get $a cx,6]
  set g2r [lindex [dict get $a g,3] 1]
  set xa [expr {$g2r + 0.115}]
  gcon $c0 $c0 [lindex [dict get $a g,1] 1]
  gcon $xa $xa $xa
  gcon $c3 [lindex [dict get $a g,5] 0] $c3
  if {[lindex [dict get $a g,5] 0] - ($xa + 0.165) < 0.21 - 1e-9} { error "gblpre: PCKNA's contact too close to the PCKNB gate" }
  # PREN on li
  lassign [dict get $a ctc,0,0] nlo nhi
  R li [expr {$c0 - 0.085}] [expr {$nhi - 0.085}] [expr {$c1 + 0.085}] [expr {$nhi + 0.085}]
  lassign [dict get $a ct,1,2] pla plb
  R li [expr {$c1 - 0.085}] [expr {$nhi - 0.085}] [expr {$c1 + 0.085}] [max $pla [expr {$y3 + 0.085}]]
  lassign [dict get $a ct,1,6] qla qlb
  R li [expr {$c3 - 0.085}] [min $qla [expr {$y3 - 0.085}]] [expr {$c3 + 0.085}] $qla
  set xe [dict get $a x1]
  set wc [expr {$xe + 0.27 + 0.25 + 0.30}]
  foreach x [list $c1 $c3] { C mcon $x $y3 }
  R m1 [expr {$c1 - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  # inputs
  mcon $c0 $y1 x; m1h 0 $c0 $y1
  mcon $xa $y1 x; m1v $xa $y1 $yne; m1h 0 $xa $yne
  mcon $c3 $y1 x; m1v $c3 $y1 $yne2; m1h 0 $c3 $yne2
  return [cell_done gblpre $xe [list [list CK L $y1 input] [list PCKNA L $yne input] [list PCKNB L $yne2 input] [list PREN R $y3 output]]]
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
set ncell [dict create rowdrv $nrow]
foreach c {ckbuf drvdly pagate halfclk gblpre} {
  cellname create $c; load $c; drc off
  dict set ncell $c [draw_$c]
}
dict for {c n} $ncell { if {$n} { puts "ERROR: leaf cell DRC ($c $n)" } }
if {[info exists env(DRVCOL_STAGE)] && $env(DRVCOL_STAGE) eq "cells"} { quit -noprompt }
quit -noprompt
