# layout/periph.tcl -- Magic generator of the macro's periphery leaf cells (chain cells, layout/cellgen.tcl)
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/periph.tcl
#
# Needs the bitcell generated first (build/layout/rf_bitcell_2r1w.geom.tcl: the column width).
# Every W/L is read from the netlists (netlist/lbl_periph.sp, read_path.sp, drivers.sp); env RF_LAYOUT_OUT
# (folder, default build/layout) and LBL_NETDIR (netlists, default netlist/).
#
# Strip cells (one bit column, 3.81 um wide; "chain" cells of layout/cellgen.tcl: gates horizontal, N
# diffusion left, P right, VGND rail/p-tap on the left edge, VPWR rail/n-tap on the right edge, both
# half-shared with the column mirrored in X), each compared with its schematic subckt:
#   lbl_ckp_a / lbl_ckp_b     lbl_ckp     3.53   (precharge, PK1, PK2, keeper NAND; LBL pin on X0 / X1)
#   nand_merge_a / _b         nand_merge  1.64   (LBLA/LBLB pins on X0 / X1)
#   gbl_a / gbl_b             gbl         3.93   (GBL with its hold latch; pad GBL on X5 (port 0) / GB on X1 (port 1))
#   outdrv_a / _b             outdrv      1.42   (A pad on X5 / X1; Y pad at the DOUT0 / DOUT1 met3 bar x)
#   wdrv                      wdrv        1.91   (also lands the met3 VGND strap)
# Pins are met1 pads on the strip's met2 tracks X0..X7 (table below); the clocks (an LBL's precharge clock
# CK and delayed clock CKD, the GBL pulse PREN) are full-width met1 lines (clkw) inside the cells, so that
# they run through the 8 columns by abutment; each clock net is one line of one cell.
# colstrip (one column's whole periphery, netlist/col_periph.sp; floorplan above proc colstrip) stacks
# them between the two array edges. Test mode (env PERIPH_TEST=1) also writes colstrip_row4 (four
# colstrips n,h,n,h) and colstrip_test (+ bitcell rows on both edges and the X-mirrored neighbour, with
# its schematic colstrip_test.sp); tests/t_layout_strip.tcl checks them all.
# Writes NAME.mag/.gds for each cell and periph.geom.tcl, array pgeom:
#   pgeom(CELL,H)                      cell height;  pgeom(CELL,PIN) = {x y} of a pin pad, or y of a line
#   pgeom(lbl_ckp_a|b,K2)               {x y} of a point on the K2 (PK2 gate) met1 bar: a probe label position
#   pgeom(colstrip,H)                  strip height Hs (array edge to array edge)
#   pgeom(colstrip,PREN0|PCK0A|PCK0B|CKD0A|CKD0B|PREN1|PCK1A|PCK1B|CKD1A|CKD1B)   y of the clock line the
#                                      driver column connects to; pgeom(colstrip,NET,all) the same, as a list
#   pgeom(colstrip,clkw) = pgeom(colstrip,w)      met1 width of the clock lines
#   pgeom(colstrip,DOUT0|DOUT1|WD)     x centre of the met3 bars (0.30 wide, barw); DOUTn,ytop / WD,ybot
#                                      their inner ends (DOUT bars run down to y = 0, WD up to y = Hs)
#   pgeom(colstrip,x_vg3|x_vp3)        the met3 supply straps (through 0..Hs)
#   pgeom(colstrip,inst,I)             {cell orientation y0} of every instance;  pgeom(strip,Xk) tracks

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here cellgen.tcl]
namespace import -force lay::R lay::C lay::g

set root $lay::root
set outd [file normalize [expr {[info exists env(RF_LAYOUT_OUT)] ? $env(RF_LAYOUT_OUT) : "$root/build/layout"}]]
set netd [file normalize [expr {[info exists env(LBL_NETDIR)] ? $env(LBL_NETDIR) : "$root/netlist"}]]
file mkdir $outd
if {![file readable $outd/rf_bitcell_2r1w.geom.tcl]} { error "$outd/rf_bitcell_2r1w.geom.tcl missing: run layout/rf_bitcell_2r1w.tcl first" }
source $outd/rf_bitcell_2r1w.geom.tcl
set W $geom(Wc)
proc max {args} { return [tcl::mathfunc::max {*}$args] }
proc min {args} { return [tcl::mathfunc::min {*}$args] }

# ------------------------------------------------------------------ schematics
set D(lbl_ckp)    [lay::spice_devices $netd/lbl_periph.sp lbl_ckp]
set D(nand_merge) [lay::spice_devices $netd/read_path.sp nand_merge]
set D(gbl)        [lay::spice_devices $netd/read_path.sp gbl]
set D(outdrv)     [lay::spice_devices $netd/read_path.sp outdrv]
set D(wdrv)       [lay::spice_devices $netd/drivers.sp wdrv]
# subckt pin order (port indices)
proc subckt_pins {file sub} {
  set f [open $file]; set t [read $f]; close $f
  regsub -all {\n\+} $t { } t
  foreach l [split $t \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n rest] && [string equal -nocase $n $sub]} { return $rest }
  }
  error "no subckt $sub in $file"
}
set PINS(lbl_ckp)    [subckt_pins $netd/lbl_periph.sp lbl_ckp]
foreach s {nand_merge gbl outdrv} { set PINS($s) [subckt_pins $netd/read_path.sp $s] }
set PINS(wdrv)       [subckt_pins $netd/drivers.sp wdrv]
proc pidx {sub name} { global PINS; set i [lsearch -exact $PINS($sub) $name]; if {$i < 0} { error "$sub has no pin $name" }; return [expr {$i+1}] }

# strip template: N diffusion from xN0, P diffusion up to xP1, nwell from xnw (P up to 1.24 um wide;
# a cell with a 1.26 um pfet moves its nwell edge 0.02 left: a bump, never a notch)
set xN0 0.395
set xP1 [expr {$W - 0.395}]
set xnw [expr {$xP1 - 1.24 - 0.18}]
set OPT [dict create W $W xN0 $xN0 xP1 $xP1 xnw $xnw edge 1]
# vertical met2 tracks of the strip (x, unmirrored column); the leaf cells put their signal pins as met1
# pads on them, the strip (colstrip) runs its met2 verticals there:
#   X0 0.52  port-0 LBLs (= the bitcell's LBL0 met1 track); LBL0A through the upper half
#   X1 0.94  port-1 LBLs inside the port-1 cluster; GB1 (gbl_b -> outdrv_b)
#   X2 1.36  LBL1B through the lower half (= the bitcell's LBL1 track)
#   X3 1.78  M (NAND merge -> keeper gates, GBL pull-down), the VGND strap landing in wdrv (= x_vg3)
#   X4 2.20  WBL (= the bitcell's WBL track)      X5 2.62  GBL0 (gbl_a -> outdrv_a)
#   X6 3.035, X7 3.375  unused
# DOUT0 / WD land on the met3 bar at 0.90 (over X1), DOUT1 at 2.75 (between X5 and X6).
array set X {0 0.52 1 0.94 2 1.36 3 1.78 4 2.2 5 2.62 6 3.035 7 3.375}
set clkw 0.26   ;# clock line width (met1): a via1 lands anywhere on it

# met1 pad for a via1 (0.32 x 0.26, long side along dir) centred at (x, y)
proc pad1 {x y {dir x}} {
  if {$dir eq "x"} { set a 0.16; set b 0.13 } else { set a 0.13; set b 0.16 }
  lay::R m1 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
}
# signal pin: met1 pad at (x, y) with label/port
proc pin1 {name sub x y {cls inout} {dir x}} {
  pad1 $x $y $dir
  cg::port $name m1 $x $y [pidx $sub $name] $cls signal
}
# horizontal / vertical met1 and li wires (w wide) between two points
proc hm1 {x1 x2 y {w 0.14}} { lay::R m1 [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}] }
proc vm1 {x y1 y2 {w 0.14}} { lay::R m1 [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
proc hli {x1 x2 y {w 0.17}} { lay::R li [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}] }
proc vli {x y1 y2 {w 0.17}} { lay::R li [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
# a gate slot's poly contact in the N-P gap: the gate poly of side 0/1 (or both, shared) reaches x
proc gapc {i x {dir x}} {
  if {[info exists cg::G(x,0,$i)]} { set side 0 } else { set side 1 }
  cg::gpc $side $i $x $dir
}
# the li bar of contact slot i on side s, extended to x (li 0.17 at the contact row)
proc cbar {s i x} { hli [lindex $cg::G(c,$s,$i) 0] $x $cg::G(cy,$s,$i); hli [lindex $cg::G(c,$s,$i) 1] $x $cg::G(cy,$s,$i) }
proc cxs {s i} { return $cg::G(cx,$s,$i) }
proc cy {s i} { return $cg::G(cy,$s,$i) }
proc gy {i} { return $cg::G(yc,$i) }

# pin pad on met1 at (x, y) + label/port; a met1 bar from xfrom (an mcon there) to the pad
proc pinbar {name sub xfrom x y {cls inout}} {
  cg::mc $xfrom $y x
  lay::R m1 [expr {min($xfrom,$x)-0.13}] [expr {$y-0.085}] [expr {max($xfrom,$x)+0.13}] [expr {$y+0.085}]
  pin1 $name $sub $x $y $cls
}
# full-width met1 clock line (clkw) at y through an mcon at (xfrom, yfrom)
proc clkline {name sub xfrom yfrom y} {
  global W clkw
  cg::mc $xfrom $yfrom
  lay::R m1 [expr {$xfrom-0.115}] [expr {min($y,$yfrom)-0.1}] [expr {$xfrom+0.115}] [expr {max($y,$yfrom)+0.1}]
  lay::R m1 0 [expr {$y-$clkw/2}] $W [expr {$y+$clkw/2}]
  cg::port $name m1 [expr {$W/2}] $y [pidx $sub $name] input signal
}
# mcon + via1 on both edge rails (VGND x=0, VPWR x=W) at y, with their met1 pads
proc railvia {y} {
  global W
  foreach x [list 0 $W] {
    lay::C mcon $x $y
    lay::C v1 $x $y 0.26
    lay::R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  }
}
proc railports {sub} {
  global W cg::G
  set H $cg::G(H)
  lay::pin VGND m2 -0.07 [expr {$H/2-0.07}] 0.07 [expr {$H/2+0.07}] [pidx $sub VGND] inout ground
  lay::pin VPWR m2 [expr {$W-0.07}] [expr {$H/2-0.07}] [expr {$W+0.07}] [expr {$H/2+0.07}] [pidx $sub VPWR] inout power
}
proc finish {name} {
  global W outd GEO cg::G
  lay::box 0 0 $W $cg::G(H)
  property FIXED_BBOX [lmap v [box values] {expr {$v/2}}]
  drc on
  set n [lay::drc_count]
  puts "CELL $name W [g $W] H [g $cg::G(H)] DRC $n"
  save $name
  gds write $name.gds
  set GEO($name,H) [g $cg::G(H)]
}
proc newcell {name} { cellname create $name; load $name; drc off }

# ------------------------------------------------------------------ lbl_ckp
# P: LBL |PRE| VPWR |PK1| LBL |PK2| VPWR |KNP1| K2 |KNP2| VPWR ; N under the NAND: K2 |KNN1| KN |KNN2| VGND
# kind a: LBL pin T0, KG pin T6 (port 0); kind b: LBL T2, KG T7 (port 1)
proc lbl_cell {name kind} {
  global D OPT W GEO
  newcell $name
  set slots {
    {-     LBL}   {-     XPRE}  {-  VPWR}  {-  XPK1}  {-  LBL}  {-  XPK2}
    {K2    VPWR}  {XKNN1 XKNP1} {~  K2}    {XKNN2 XKNP2} {VGND VPWR}
  }
  # nwell only from the keepers' enclosure: the cell faces the array edge, whose N diffusion must stay
  # 0.34 from it
  global xP1
  set wp 0; dict for {n d} $D(lbl_ckp) { if {[string match *pfet* [lindex $d 4]]} { set wp [max $wp [lindex $d 5]] } }
  set o [dict merge $OPT [dict create xnw [expr {$xP1 - $wp - 0.18}]]]
  cg::chain $name $D(lbl_ckp) $slots $o
  set H $cg::G(H)
  # rail vias (free of met1 at the edges)
  set yLBLbar [expr {$cg::G(y1,5) - 0.35}]
  # --- LBL: li column xL from the s0 / s4 P contacts to the s7 gate contact
  set xL 2.55
  foreach i {0 4} { lay::R li [expr {$xL-0.085}] [expr {$cg::G(cy,1,$i)-0.085}] [lindex $cg::G(c,1,$i) 1] [expr {$cg::G(cy,1,$i)+0.085}] }
  cg::pc $xL [cg::gy 7] x
  cg::vw li $xL [expr {$cg::G(cy,1,0)-0.085}] [cg::gy 7]
  # --- gate contacts of the P-only gates, left of the LBL column
  set xck 1.30; set xkg 1.80; set xk2 2.00; set xckd 1.30
  cg::gpc 1 1 $xck
  cg::gpc 1 3 $xkg
  cg::gpc 1 5 $xk2 y
  cg::pc $xckd [cg::gy 9] x
  # --- K2: N s6 contact -> li to the PK2 contact column; P s8 contact -> met1 -> the same column
  set yk2m $cg::G(cy,1,8)
  lay::R li [lindex $cg::G(c,0,6) 0] [expr {$cg::G(cy,0,6)-0.085}] [expr {$xk2+0.085}] [expr {$cg::G(cy,0,6)+0.085}]
  cg::vw li $xk2 [cg::gy 5] [expr {$yk2m+0.085}]
  cg::mc $xk2 $yk2m x; cg::mc [lindex $cg::G(cx,1,8) 0] $yk2m x
  lay::R m1 [expr {$xk2-0.145}] [expr {$yk2m-0.07}] [expr {[lindex $cg::G(cx,1,8) 0]+0.145}] [expr {$yk2m+0.07}]
  # --- clocks: CK line through the PRE contact, CKD line above the CKD contact
  clkline CK lbl_ckp $xck [cg::gy 1] [cg::gy 1]
  set yckd [expr {$H - 0.23}]
  clkline CKD lbl_ckp $xckd [cg::gy 9] $yckd
  # --- pins: KG (PK1 gate) and LBL on met1 bars to their tracks
  global X
  set tL [expr {$kind eq "a" ? $X(0) : $X(1)}]
  set tK $X(3)
  cg::mc $xkg [cg::gy 3] x
  pin1 KG lbl_ckp $tK [cg::gy 3] input
  pinbar LBL lbl_ckp $xL $tL $yLBLbar inout
  railports lbl_ckp
  set GEO($name,LBL) [list $tL [g $yLBLbar]]
  set GEO($name,KG)  [list $tK [g [cg::gy 3]]]
  set GEO($name,CK)  [g [cg::gy 1]]
  set GEO($name,CKD) [g $yckd]
  # K2 (the PK2 gate): a point on its met1 bar, for the probe label of the post-layout macro bench
  set GEO($name,K2)  [list [g $xk2] [g $yk2m]]
  finish $name
}

# nwell edge for a cell whose widest pfet is wp
proc xnw_for {sub {fingers {}}} {
  global D xP1 xnw
  set wp 0
  dict for {n d} $D($sub) {
    set k [expr {[dict exists $fingers $n] ? [dict get $fingers $n] : 1}]
    if {[string match *pfet* [lindex $d 4]]} { set wp [max $wp [expr {[lindex $d 5]/double($k)}]] }
  }
  return [min $xnw [expr {$xP1 - $wp - 0.18}]]
}

# ------------------------------------------------------------------ nand_merge
# N: VGND |N2(LBLB)| MN |N1(LBLA)| M      P: M |P2(LBLB)| VPWR |P1(LBLA)| M
# gate contacts in the N-P gap (staggered in x), their pin bars run left on met1 to the LBL track;
# M: N's top contact -> li into the gap -> met1 across to P's first contact column, which ties P's two M
# contacts on met1; M pin at X7 on the top row.
proc nand_cell {name kind} {
  global D OPT W GEO X
  newcell $name
  set slots { {VGND M} {XN2 XP2} {~ VPWR} {XN1 XP1} {M M} }
  set o [dict merge $OPT [dict create xnw [xnw_for nand_merge] slot,2 0.33 slot,4 0.59]]
  cg::chain $name $D(nand_merge) $slots $o
  set xl [expr {$kind eq "a" ? $X(0) : $X(1)}]
  set xmm 1.39
  set yt [cy 0 4]
  cbar 0 4 [expr {$xmm+0.085}]
  cg::mc $xmm $yt x
  set xp [lindex [cxs 1 4] 0]
  cg::mc $xp $yt x; cg::mc $xp [cy 1 0] x
  hm1 $xmm $xp $yt 0.17
  hm1 [expr {$xmm-0.145}] $X(3) $yt 0.26
  vm1 $xp [cy 1 0] $yt 0.17
  pin1 M nand_merge $X(3) $yt output
  foreach {i x n} [list 1 1.55 LBLB 3 1.81 LBLA] {
    gapc $i $x
    cg::mc $x [gy $i] x
    hm1 $xl $x [gy $i] 0.17
    pin1 $n nand_merge $xl [gy $i] input
    set GEO($name,$n) [list $xl [g [gy $i]]]
  }
  set GEO($name,M) [list $X(3) [g $yt]]
  railports nand_merge
  finish $name
}

# ------------------------------------------------------------------ outdrv
# N: VGND |N(A)| Y     P: VPWR |P/2(A)| Y |P/2(A)| VPWR ; A's gate contacts in the gap (both P fingers), dropped on li to the bottom row
# at X3, and on met1 to its pin (kind a: X5, clear of the DOUT0 via stack over X1; kind b: X1); Y's two contacts tied on met1 across the gap, the Y pin on that bar at the
# macro output bar's x (DOUT0 0.90 / DOUT1 2.75: the strip lands via1 + via2 there).
set XDOUT(a) 0.90; set XDOUT(b) 2.75; set XWD 0.90
proc outdrv_cell {name kind} {
  global D OPT W GEO X XDOUT
  newcell $name
  set slots { {VGND VPWR} {XN XP/2} {Y Y} {- XP/2} {- VPWR} }
  cg::chain $name $D(outdrv) $slots [dict merge $OPT [dict create xnw [xnw_for outdrv {XP 2}]]]
  set yy [cy 0 2]
  set xa $X(3)
  gapc 1 $xa
  gapc 3 $xa                                   ;# the second P finger's gate, tied in the gap
  lay::R poly [expr {$xa-0.165}] [gy 1] [expr {$xa+0.165}] [gy 3]   ;# (one poly pad: two are too close)
  vli $xa [gy 3] [cy 0 0]
  cg::mc $xa [cy 0 0] x
  set xpad [expr {$kind eq "a" ? $X(5) : $X(1)}]
  hm1 $xpad $xa [cy 0 0] 0.17
  pin1 A outdrv $xpad [cy 0 0] input
  set xn [lindex [cxs 0 2] end]; set xp [lindex [cxs 1 2] 0]
  cg::mc $xn $yy x; cg::mc $xp $yy x
  hm1 $xn $xp $yy 0.17
  pin1 Y outdrv $XDOUT($kind) $yy output
  set GEO($name,A) [list $xpad [g [cy 0 0]]]
  set GEO($name,Y) [list $XDOUT($kind) [g $yy]]
  railports outdrv
  finish $name
}

# ------------------------------------------------------------------ wdrv
# N: WDN |N1(WD)| VGND |N2/2(WDN)| WBL |N2/2| VGND     P: WDN |P1(WD)| VPWR |P2/2| WBL |P2/2| VPWR
# WDN: the bottom contacts tied on met1 (the bottom slot is tall enough to keep it off WD's pin), an li
# column in the gap up through both WDN gate contacts; WD: gate contact in the gap, pin at the WD bar's
# x (0.90); WBL: the two WBL contacts tied on met1 over the WDN column, pin at X4.
proc wdrv_cell {name} {
  global D OPT W GEO X XWD
  newcell $name
  set slots { {WDN WDN} {XN1 XP1} {VGND VPWR} {XN2/2 XP2/2} {WBL WBL} {XN2/2 XP2/2} {VGND VPWR} }
  cg::chain $name $D(wdrv) $slots [dict merge $OPT [dict create xnw [xnw_for wdrv {XP2 2}]]]
  set y0 [cy 0 0]
  set xw 1.53
  # WD: gate contact in the gap, mcon, pin pad at the WD bar's x
  set xd [expr {[lindex $cg::G(x,0,1) 1] + 0.295}]
  gapc 1 $xd
  cg::mc $xd [gy 1] x
  hm1 $XWD $xd [gy 1] 0.17
  pin1 WD wdrv $XWD [gy 1] input
  # WDN: the two bottom contacts tied on li below their row (along the cell's bottom edge, clear of WD's
  # gate contact), an li column in the gap up through both WDN gate contacts
  foreach i {3 5} { gapc $i $xw }
  lay::R poly [expr {$xw-0.165}] [gy 3] [expr {$xw+0.165}] [gy 5]
  set xn [lindex [cxs 0 0] 0]; set xp [lindex [cxs 1 0] 0]
  set yb 0.085
  foreach sd {0 1} { lassign $cg::G(c,$sd,0) l1 l2; lay::R li $l1 0 $l2 $y0 }
  hli [lindex $cg::G(c,0,0) 0] [lindex $cg::G(c,1,0) 1] $yb
  vli $xw [expr {$yb-0.085}] [gy 5]
  # WBL
  set y4 [cy 0 4]
  set xn [lindex [cxs 0 4] 0]; set xp [lindex [cxs 1 4] 0]
  foreach x [list $xn $xp] { cg::mc $x $y4 x }
  hm1 $xn $xp $y4 0.17
  pin1 WBL wdrv $X(4) $y4 output
  # VGND landing for the met3 strap (x_vg3 = X3): a met1 bar from the top VGND contact to X3 and a via1
  # there; the strip adds the via2
  set y6 [cy 0 6]
  set xn [lindex [cxs 0 6] end]
  cg::mc $xn $y6 x
  hm1 [expr {$xn-0.145}] $X(3) $y6 0.26
  cg::v1 $X(3) $y6 x
  set GEO($name,WD) [list $XWD [g [gy 1]]]
  set GEO($name,WBL) [list $X(4) [g $y4]]
  set GEO($name,VG3) [list $X(3) [g $y6]]
  railports wdrv
  finish $name
}

# ------------------------------------------------------------------ gbl
# N: GB |IN(GBL)| VGND |KN2(PREN)| ~ |KN(GB)| GBL |PD(M)| ~ |FT(PREN)| VGND
# P: GB |IP(GBL)| VPWR |PRE(PREN)| GBL |KP(GB)| VPWR
# GB  : the two bottom contacts tied on met1; an li column in the gap (xgb) up to the shared KN/KP gate
# GBL : an li column (xg) from the shared IN/IP gate up to the N contact of slot 6; P's GBL contact
#       (slot 4) joins it on met1 (up over P, then left along slot 6)
# PREN: the shared KN2/PRE gate (slot 3) and FT's gate (slot 9) on one li column in the gap (xc), down to
#       the full-width line at slot 2;  M: PD's gate contact in the gap, pin at X3
# kind a (port 0): pad GBL on X5 (slot-6 height; outdrv_a sits above the cell);
# kind b (port 1, placed mirrored in Y): pad GB on X1 (slot-0 height; outdrv_b sits beyond the cell's bottom)
proc gbl_cell {name kind} {
  global D OPT W GEO X
  newcell $name
  set slots { {GB GB} {XIN XIP} {VGND VPWR} {XKN2 XPRE} {~ GBL} {XKN XKP} {GBL VPWR} {XPD -} {~ -} {XFT -} {VGND -} }
  cg::chain $name $D(gbl) $slots [dict merge $OPT [dict create xnw [xnw_for gbl] slot,2 0.50 slot,6 0.75 slot,8 0.35 railv {}]]
  railvia [cy 1 4]
  set xg 1.20; set xc 1.70; set xgb 2.20; set xm 2.40
  # GBL
  cg::gpc 0 1 $xg
  vli $xg [gy 1] [expr {[cy 0 6]+0.085}]
  cbar 0 6 $xg
  set y4 [cy 1 4]; set y6 [cy 0 6]; set xp4 [lindex [cxs 1 4] 0]; set xn6 [lindex [cxs 0 6] end]
  cg::mc $xp4 $y4 x; cg::mc $xn6 $y6 x
  vm1 $xp4 $y4 [expr {$y6+0.085}] 0.17
  hm1 $xn6 [expr {$xp4+0.085}] $y6 0.17
  # GB
  cbar 1 0 $xgb
  # KN and KP have different lengths, so their gates are two polys: both contacted at xgb (one pad)
  cg::gpc 0 5 $xgb
  cg::gpc 1 5 $xgb
  vli $xgb [expr {[cy 1 0]-0.085}] [gy 5]
  set y0 [cy 0 0]
  set xn0 [lindex [cxs 0 0] 0]; set xp0 [lindex [cxs 1 0] 0]
  cg::mc $xn0 $y0 x; cg::mc $xp0 $y0 x
  hm1 $xn0 $xp0 $y0 0.17
  # PREN: both gate contacts on one li column, down to the line
  gapc 3 $xc
  cg::gpc 0 9 $xc
  vli $xc [cy 0 2] [gy 9]
  clkline PREN gbl $xc [cy 0 2] [cy 0 2]
  # M
  cg::gpc 0 7 $xm
  cg::mc $xm [gy 7] x
  hm1 $X(3) $xm [gy 7] 0.17
  pin1 M gbl $X(3) [gy 7] input
  if {$kind eq "a"} {
    pin1 GBL gbl $X(5) $y6 output
    cg::port GB li $xgb [expr {([cy 1 0]+[gy 5])/2}] [pidx gbl GB] output signal
    set GEO($name,GBL) [list $X(5) [g $y6]]
  } else {
    hm1 [expr {$xn0-0.145}] $X(1) $y0 0.26
    pin1 GB gbl $X(1) $y0 output
    cg::port GBL li $xg [expr {([gy 1]+[cy 0 6])/2}] [pidx gbl GBL] output signal
    set GEO($name,GB) [list $X(1) [g $y0]]
  }
  set GEO($name,M) [list $X(3) [g [gy 7]]]
  set GEO($name,PREN) [g [cy 0 2]]
  railports gbl
  finish $name
}

# ------------------------------------------------------------------ colstrip
# One column's complete periphery (netlist/col_periph.sp), bottom to top:
#   zone | L0B N0 L0A G0 O0 | W | O1 G1 L1B N1 L1A | zone
# Port 0 (lower half): lbl_ckp_a (LBL0B), nand_merge_a, lbl_ckp_a (LBL0A), gbl_a, outdrv_a;
# port 1 (upper half, Y-mirrored except the NAND, so that each port's clocks stay inside its cluster):
# outdrv_b, gbl_b, lbl_ckp_b (LBL1B), nand_merge_b, lbl_ckp_b (LBL1A). The wdrv in the middle.
# The arrays meet the strip with the bitcell's top edge at y = 0 (lower array) and y = Hs (upper array,
# mirrored): their LBL0 / LBL1 / WBL met1 tracks go to met2 in the zones (zone height zh, via row yv).
# Vertical nets on the met2 tracks X0..X4 (see above); each clock net is one full-width met1 line of one
# cell: an LBL's precharge clock PCKpH and delayed clock CKDpH (its lbl_ckp cell's CK and CKD lines), a
# port's GBL pulse PRENp (its gbl cell's line).
# LBL0A runs down X0 from the top zone to its keeper and NAND; LBL1B up X2 from the bottom zone and jogs
# to X1 below L1B; LBL1A jogs from 1.36 to X1 in the top zone; WBL is X4 from edge to edge.
# met3: the bitcells' VGND (x_vg3) and VPWR (x = W) straps run 0..Hs; VPWR lands with a via2 on the x = W
# met2 rail in every cell, VGND with a via2 on wdrv's X3 landing; the DOUT0 (0.90) / DOUT1 (2.75) bars
# from the output drivers down to y = 0, the WD bar (0.90) from the write driver up to y = Hs.
# Nothing on met4/met5. The zones also hold an n-tap bridge (the bitcells' edge n-tap to the strip's
# n-tap column, one nsdm region) and the nwell over it.
set zh 0.30     ;# zone height (array edge to the first cell)
set yv 0.34     ;# via1 row in the zone (met2 0.21 from the array's VPWR met2 rail at the edge)
set SEQ {
  L0B lbl_ckp_a 0   N0 nand_merge_a 0   L0A lbl_ckp_a 0   G0 gbl_a 0   O0 outdrv_a 0
  W wdrv 0
  O1 outdrv_b v     G1 gbl_b v        L1B lbl_ckp_b v   N1 nand_merge_b 0   L1A lbl_ckp_b v
}
proc m2v {x y1 y2 {w 0.14}} { lay::R m2 [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
proc m2h {x1 x2 y {w 0.14}} { lay::R m2 [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}] }
# y of a cell pin in the strip: P(inst,pin) = {x y}
proc place_strip {} {
  global SEQ GEO zh IN P W
  set y $zh
  foreach {inst cell o} $SEQ {
    set h $GEO($cell,H)
    if {$o eq "v"} { getcell $cell v child 0 0 parent 0um [g [expr {$y+$h}]]um } else { getcell $cell 0 child 0 0 parent 0um [g $y]um }
    set IN($inst) [list $cell $o $y $h]
    foreach k [array names GEO $cell,*] {
      set pn [lindex [split $k ,] 1]
      if {$pn eq "H"} continue
      set v $GEO($k)
      if {[llength $v] == 2} { lassign $v px py } else { set px [expr {$W/2}]; set py $v }
      set P($inst,$pn) [list $px [g [expr {$o eq "v" ? $y + $h - $py : $y + $py}]]]
    }
    set y [expr {$y + $h}]
  }
  return [expr {$y + $zh}]
}
proc py {inst pin} { global P; return [lindex $P($inst,$pin) 1] }
proc px {inst pin} { global P; return [lindex $P($inst,$pin) 0] }
# a met2 vertical on x through via1s at the given heights
proc vnet {x ys} {
  set ys [lsort -real $ys]
  m2v $x [lindex $ys 0] [lindex $ys end]
  foreach y $ys { cg::v1 $x $y x }
}
proc colstrip {name} {
  global W X GEO IN P zh yv geom XDOUT XWD CSG
  newcell $name
  set Hs [place_strip]
  set Hs [expr {ceil($Hs/0.01 - 1e-6)*0.01}]
  set yt [expr {$Hs - $yv}]
  # ---- zones: array tracks met1 -> via1 -> met2
  # (met1 0.26 wide from the edge into a 0.26 x 0.32 pad: no notch against the bitcell's LBL0 pad)
  foreach {x} [list $geom(ax) $geom(cx) $geom(bx)] {
    foreach {ya yb yc} [list 0 [expr {$yv+0.16}] $yv $Hs [expr {$yt-0.16}] $yt] {
      vm1 $x $ya $yb [expr {$x == $geom(ax) ? 0.26 : 0.14}]
      vm1 $x [expr {$yc-0.16}] [expr {$yc+0.16}] 0.26
      lay::C v1 $x $yc 0.26
      lay::R m2 [expr {$x-0.16}] [expr {$yc-0.13}] [expr {$x+0.16}] [expr {$yc+0.13}]
    }
  }
  # n-tap bridge at each edge: the bitcell's top-edge n-tap, the strip's n-tap column at x = W (one
  # nsdm region, no implant notch)
  set xt0 [expr {$geom(pL)}]
  lay::R nsd $xt0 0 $W 0.16
  lay::R nsd [expr {$W-0.125}] 0 [expr {$W+0.125}] $zh
  lay::R nsd $xt0 [expr {$Hs-0.16}] $W $Hs
  lay::R nsd [expr {$W-0.125}] [expr {$Hs-$zh}] [expr {$W+0.125}] $Hs
  lay::R nwell [expr {$xt0-0.18}] -0.18 [expr {$W+0.305}] [expr {$zh+0.1}]
  lay::R nwell [expr {$xt0-0.18}] [expr {$Hs-$zh-0.1}] [expr {$W+0.305}] [expr {$Hs+0.18}]
  # VPWR met2 at x = W through the zones (meets the array's VPWR via2 pads at the edges)
  lay::R m2 [expr {$W-0.165}] 0 [expr {$W+0.165}] $zh
  lay::R m2 [expr {$W-0.165}] [expr {$Hs-$zh}] [expr {$W+0.165}] $Hs
  # ---- port 0
  vnet $X(0) [list $yv [py L0B LBL] [py N0 LBLB]]                       ;# LBL0B
  vnet $X(0) [list [py N0 LBLA] [py L0A LBL]]                           ;# LBL0A (from the top, below)
  m2v $X(0) [py L0A LBL] $yt                                            ;#   ... up to the top zone
  vnet $X(3) [list [py L0B KG] [py N0 M] [py L0A KG] [py G0 M]]        ;# M0
  vnet $X(5) [list [py G0 GBL] [py O0 A]]                               ;# GBL0
  # ---- port 1
  set yj [expr {[lindex $IN(L1B) 2] + 0.10}]                            ;# LBL1B: X2 up to here, then X1
  m2v $geom(cx) $yv [expr {$yj+0.07}]; m2h $X(1) [expr {$geom(cx)+0.07}] $yj
  vnet $X(1) [list [py L1B LBL] [py N1 LBLB]]; m2v $X(1) [expr {$yj-0.07}] [py L1B LBL]
  vnet $X(1) [list [py N1 LBLA] [py L1A LBL]]                           ;# LBL1A
  m2v $X(1) [py L1A LBL] [expr {$yt+0.07}]; m2h [expr {$X(1)-0.07}] $geom(cx) $yt
  vnet $X(3) [list [py G1 M] [py L1B KG] [py N1 M] [py L1A KG]]        ;# M1
  vnet $X(1) [list [py O1 A] [py G1 GB]]                                ;# GB1
  # ---- WBL, write driver, outputs
  vnet $X(4) [list $yv [py W WBL] $yt]
  foreach {inst pin} {O0 Y O1 Y W WD} {
    set x [px $inst $pin]; set y [py $inst $pin]
    cg::v1 $x $y x; cg::v2 $x $y y
  }
  lay::R m3 [expr {$XDOUT(a)-0.15}] 0 [expr {$XDOUT(a)+0.15}] [expr {[py O0 Y]+0.165}]
  lay::R m3 [expr {$XDOUT(b)-0.15}] 0 [expr {$XDOUT(b)+0.15}] [expr {[py O1 Y]+0.165}]
  lay::R m3 [expr {$XWD-0.15}] [expr {[py W WD]-0.165}] [expr {$XWD+0.15}] $Hs
  # ---- supply straps (met3, the bitcell's x_vg3 and x = W) and their via2 landings
  lay::R m3 [expr {$geom(x_vg3)-0.165}] 0 [expr {$geom(x_vg3)+0.165}] $Hs
  lay::R m3 [expr {$W-0.165}] 0 [expr {$W+0.165}] $Hs
  cg::v2 [px W VG3] [py W VG3] y
  foreach inst [array names IN] {
    lassign $IN($inst) cell o y h
    cg::v2 $W [expr {$y + $h/2.0}] x
  }
  # ---- ports (on parent paint), order of netlist/col_periph.sp
  set k 0
  foreach {n x y} [list LBL0A $geom(ax) [expr {$Hs-0.1}] LBL1A $geom(cx) [expr {$Hs-0.1}] \
                         LBL0B $geom(ax) 0.1 LBL1B $geom(cx) 0.1] {
    lay::R m1 [expr {$x-0.07}] [expr {$y-0.07}] [expr {$x+0.07}] [expr {$y+0.07}]
    lay::pin $n m1 [expr {$x-0.07}] [expr {$y-0.07}] [expr {$x+0.07}] [expr {$y+0.07}] [incr k] inout signal
  }
  set y [expr {$Hs/2}]
  lay::pin WBL m2 [expr {$X(4)-0.07}] [expr {$y-0.07}] [expr {$X(4)+0.07}] [expr {$y+0.07}] [incr k] inout signal
  foreach {n inst pin} {PREN0 G0 PREN PCK0A L0A CK PCK0B L0B CK CKD0A L0A CKD CKD0B L0B CKD PREN1 G1 PREN PCK1A L1A CK PCK1B L1B CK CKD1A L1A CKD CKD1B L1B CKD} {
    set y [py $inst $pin]
    lay::R m1 0.1 [expr {$y-0.07}] 0.3 [expr {$y+0.07}]
    lay::pin $n m1 0.1 [expr {$y-0.07}] 0.3 [expr {$y+0.07}] [incr k] input signal
    set CSG($n) $y
  }
  foreach {n x y cls} [list WD $XWD [expr {$Hs-0.2}] input DOUT0 $XDOUT(a) 0.2 output DOUT1 $XDOUT(b) 0.2 output] {
    lay::pin $n m3 [expr {$x-0.07}] [expr {$y-0.07}] [expr {$x+0.07}] [expr {$y+0.07}] [incr k] $cls signal
  }
  set y [expr {$Hs/2}]
  lay::pin VPWR m3 [expr {$W-0.07}] [expr {$y-0.07}] [expr {$W+0.07}] [expr {$y+0.07}] [incr k] inout power
  lay::pin VGND m3 [expr {$geom(x_vg3)-0.07}] [expr {$y-0.07}] [expr {$geom(x_vg3)+0.07}] [expr {$y+0.07}] [incr k] inout ground
  set cg::G(H) $Hs
  set cg::G(Hs) $Hs
  finish $name
  # every clock net is one full-width line (NET,all: the same, as a list)
  foreach n {PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B} {
    set CSG($n,all) [list $CSG($n)]
    set GEO($name,$n) $CSG($n)
    set GEO($name,$n,all) $CSG($n,all)
  }
  global clkw
  set GEO($name,clkw) [g $clkw]
  set GEO($name,w) [g $clkw]
  set GEO($name,DOUT0) [g $XDOUT(a)]; set GEO($name,DOUT1) [g $XDOUT(b)]; set GEO($name,WD) [g $XWD]
  set GEO($name,barw) 0.30
  set GEO($name,DOUT0,ytop) [g [expr {[py O0 Y]+0.165}]]
  set GEO($name,DOUT1,ytop) [g [expr {[py O1 Y]+0.165}]]
  set GEO($name,WD,ybot) [g [expr {[py W WD]-0.165}]]
  foreach inst [array names IN] { set GEO($name,inst,$inst) [lrange $IN($inst) 0 2] }
  set GEO($name,x_vg3) $geom(x_vg3); set GEO($name,x_vp3) $W
}

# ------------------------------------------------------------------ test assemblies (env PERIPH_TEST=1)
# colstrip_row4: four colstrips side by side, mirrored in X as the macro's columns (n, h, n, h).
proc colstrip_row4 {} {
  global W
  newcell colstrip_row4
  for {set c 0} {$c < 4} {incr c} {
    getcell colstrip [expr {$c % 2 ? "h" : "0"}] child 0 0 parent [g [expr {($c + $c % 2)*$W}]]um 0um
  }
  select top cell
  drc on
  set n [lay::drc_count]
  puts "CELL colstrip_row4 W [g [expr {4*$W}]] H [g $cg::G(Hs)] DRC $n"
  save colstrip_row4
  gds write colstrip_row4.gds
}
# colstrip_test: column 0 (unmirrored) and its X-mirrored neighbour, each a colstrip with two bitcell
# rows below (the lower array's top rows: the row touching the strip unmirrored, its top edge at y = 0)
# and two above (the upper array's bottom rows: the row touching the strip mirrored in Y, its top edge at
# y = Hs). Writes colstrip_test.sp (its schematic) for LVS.
proc colstrip_test {netd} {
  global W geom CSG XDOUT XWD
  set H $geom(H)
  newcell colstrip_test
  set Hs $cg::G(Hs)
  # rows r = 0..3 from the bottom: bottom-y and orientation (v = mirrored in Y)
  set rows [list [list [expr {-2*$H}] v] [list [expr {-$H}] 0] [list $Hs v] [list [expr {$Hs+$H}] 0]]
  for {set c 0} {$c < 2} {incr c} {
    set xo [g [expr {($c + $c % 2)*$W}]]
    getcell colstrip [expr {$c ? "h" : "0"}] child 0 0 parent ${xo}um 0um
    foreach rw $rows {
      lassign $rw yb o
      if {$o eq "v"} { set oo [expr {$c ? "180" : "v"}]; set yy [expr {$yb + $H}] } else { set oo [expr {$c ? "h" : "0"}]; set yy $yb }
      getcell rf_bitcell_2r1w $oo child 0 0 parent ${xo}um [g $yy]um
    }
  }
  # ports on parent paint
  proc tpin {n layer x y idx cls use} {
    lay::R $layer [expr {$x-0.07}] [expr {$y-0.07}] [expr {$x+0.07}] [expr {$y+0.07}]
    lay::pin $n $layer [expr {$x-0.07}] [expr {$y-0.07}] [expr {$x+0.07}] [expr {$y+0.07}] $idx $cls $use
  }
  set k 0; set pins {}
  set r 0
  foreach rw $rows {
    lassign $rw yb o
    foreach {n yl} {RS0 y_rs0 RS1 y_rs1 WWL y_wwl} {
      set y [expr {$o eq "v" ? $yb + $H - $geom($yl) : $yb + $geom($yl)}]
      tpin ${n}_$r m2 [expr {$W/2}] $y [incr k] input signal; lappend pins ${n}_$r
    }
    incr r
  }
  foreach n {PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B} { tpin $n m1 0.2 $CSG($n) [incr k] input signal; lappend pins $n }
  for {set c 0} {$c < 2} {incr c} {
    proc xc {c x} { global W; return [expr {$c ? 2*$W - $x : $x}] }
    tpin WD_$c m3 [xc $c $XWD] [expr {$Hs-0.2}] [incr k] input signal
    tpin DOUT0_$c m3 [xc $c $XDOUT(a)] 0.2 [incr k] output signal
    tpin DOUT1_$c m3 [xc $c $XDOUT(b)] 0.2 [incr k] output signal
    lappend pins WD_$c DOUT0_$c DOUT1_$c
  }
  tpin VPWR m3 $W [expr {$Hs/2}] [incr k] inout power
  tpin VGND m3 $geom(x_vg3) [expr {$Hs/2}] [incr k] inout ground
  lappend pins VPWR VGND
  select top cell
  drc on
  set n [lay::drc_count]
  puts "CELL colstrip_test W [g [expr {2*$W}]] H [g [expr {$Hs + 4*$H}]] DRC $n"
  save colstrip_test
  gds write colstrip_test.gds
  # schematic
  set sch [list "* colstrip_test: two columns (unmirrored, X-mirrored) of colstrip with 2 bitcell rows below and 2 above" \
                "* (written by layout/periph.tcl, test mode)" ".subckt colstrip_test $pins"]
  for {set c 0} {$c < 2} {incr c} {
    for {set r 0} {$r < 4} {incr r} {
      set ab [expr {$r < 2 ? "B" : "A"}]
      lappend sch "XC${c}_$r WBL_$c WWL_$r RS0_$r RS1_$r LBL0${ab}_$c LBL1${ab}_$c VPWR VGND rf_bitcell_2r1w"
    }
    lappend sch "XP$c LBL0A_$c LBL1A_$c LBL0B_$c LBL1B_$c WBL_$c PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B WD_$c DOUT0_$c DOUT1_$c VPWR VGND col_periph"
  }
  lappend sch ".ends colstrip_test"
  set f [open colstrip_test.sp w]; puts $f [join $sch \n]; close $f
}

# ------------------------------------------------------------------ run
cd $outd
addpath $outd
drc off
lbl_cell lbl_ckp_a a
lbl_cell lbl_ckp_b b
nand_cell nand_merge_a a
nand_cell nand_merge_b b
outdrv_cell outdrv_a a
outdrv_cell outdrv_b b
wdrv_cell wdrv
gbl_cell gbl_a a
gbl_cell gbl_b b
colstrip colstrip
if {[info exists env(PERIPH_TEST)] && $env(PERIPH_TEST)} {
  colstrip_row4
  colstrip_test $netd
}
foreach k [array names X] { set GEO(strip,X$k) $X($k) }
set f [open $outd/periph.geom.tcl w]
foreach k [lsort [array names GEO]] { puts $f [list set pgeom($k) $GEO($k)] }
close $f
quit -noprompt
