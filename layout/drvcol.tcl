# layout/drvcol.tcl -- Magic generator of the macro's left driver column `drvcol` (row drivers and the
# read ports' clocking: clock buffers, clock-gated PA lines, LBL-half precharge clocks, GBL precharge-pulse
# gates, delay elements) and its leaf cells rowdrv, ckbuf, pagate, halfclk, gblpre, drvdly.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/drvcol.tcl
#
# Needs build/layout/rf_bitcell_2r1w.geom.tcl (run layout/rf_bitcell_2r1w.tcl first). Reads
# build/layout/periph.geom.tcl (pgeom(colstrip,H) = strip height Hs, pgeom(colstrip,NET) = centre y of
# the strip line NET relative to the strip bottom for the ten strip nets below, its width
# pgeom(colstrip,NET,w), pgeom(colstrip,clkw) or pgeom(colstrip,w), default 0.20) when it holds all ten;
# otherwise (with a WARNING when it has a colstrip without them) a placeholder strip: Hs = 28, the ten
# lines at 1.0 .. 10.0 um. The strip section needs Hs >= HSNEED (printed; about 23.5 um): with a lower Hs
# the generator stops and names that figure. The periphery's lines must lie 0.45 um or more inside the
# strip and 0.60 um or more apart (each is met on its own router row). Every W/L comes from
# netlist/drivers.sp, whose subckt topologies the generator checks.
# Env: RF_WORDS (32 | 16, default 32), RF_LAYOUT_OUT (folder, default build/layout), LBL_NETDIR
# (netlists, default netlist/), DRVCOL_PGEOM (another periph geom file), DRVCOL_NODRC=1 (skip the
# generator's own Magic DRC of drvcol; signoff/drc.tcl does it), DRVCOL_STAGE=cells (leaf cells only),
# DRVCOL_KEEP=1 (write drvcol even when the strip router leaves nets open, to look at it),
# DRVCOL_DEBUG=1 (print the slots of a terminal the router does not reach).
# Writes the leaf cells' and drvcol's .mag/.gds, drvcol.geom.tcl (array dgeom) and drvcol.sp (the
# column's schematic for LVS: subckt drvcol with the pins below, instances exactly as
# netlist/rf32x8_2r1w.sp without the bit columns XCOL -- checked line by line for 32 words), and prints
#   CELL <name> W <um> H <um> DRC <n>   (drvcol: ... WORDS <n> STRIP <pgeom source> HSNEED <um>)
# LVS:  tclsh signoff/lvs.tcl drvcol -sch "build/layout/drvcol.sp netlist/drivers.sp" -subckt drvcol
#
# drvcol pins (subckt order): RCLK0 RCLK1 WCLK, R0_PA* R0_PB0..7, R1_PA* R1_PB0..7, W_PA* W_PB0..7 (the
# macro pins, on the bottom edge y = 0: PA/PB met2, the three clocks met3, all at x = gx0 + k*0.35),
# RS0_w RS1_w WWL_w (met2 at x = XD, the bitcell's line heights, every word), the strip nets PREN0 PCK0A
# PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B (met1 stubs ending at x = XD at the periphery's line
# heights and width), VPWR VGND (met3 straps).
#
# drvcol.geom.tcl, array dgeom (um, column frame, origin lower left):
#   XD, H (column height), Ys, Hs (strip bottom and height), P, gx0 (track grid x = gx0 + k*P), words,
#   pgeom_src
#   pin,NAME      x of each bottom-edge pin          track,NAME    x of every met2 track (PAC tracks too)
#   strap,VGND / strap,VPWR   x of the met3 straps (0.33 wide, y -0.365 .. H + 0.365)
#   stub,NET      {y_abs y_rel_to_Ys width} of the ten strip-net stubs (met1 from strip,xstub0 to XD)
#   out,RS0_w ..  y of every word-line stub at x = XD
#   land,RCLKn|WCLK  {x y} of a clock's via2 landing     bar,VPWR/VGND  y of the strip supply bars
#   cell,INST     {cell x y orientation} of every strip instance (lower left of its box)
#   strip,xstub0 / strip,hsneed / strip,chrows / strip,rounds   start of the stubs, the strip height the
#                 section needs, router rows per channel between the bands, router rounds
#   ox,A|B|C, port,A|B|C  region origins / ports         rowdrv,xPA ..  pin pads of rowdrv (cell frame)
#   cell,CELL,W / cell,CELL,H  leaf cell widths / heights
#   wire,NET      met1 + met2 the strip router drew for NET (um; strip nets, port clocks, PA/PAC lines)
#
# ---- cells
#   rowdrv   one row driver (NAND3 + inverter), pitched to one bitcell row (H = 2.58): a "chain" with
#            HORIZONTAL gates stacked in y (PA, PB, CK, RSN, RSN; the output inverter in 2 fingers),
#            N diffusion left, P right. Bottom edge: RSN contacts (private), top edge: VGND/VPWR
#            contacts, p-tap, and the supply via stacks (mcon/via1/via2) half-shared with the row
#            mirrored in Y; n-tap beside the narrow P part. Inputs on met1 pads at the left (PA, CK one
#            column, PB staggered), RS on a met1 bar over the c4 contacts.
#   the strip cells (ckbuf, pagate, halfclk, gblpre, drvdly = the delay element `dly`) are horizontal
#            standard-cell rows drawn from slot lists (see "strip cells" below); drvdly is named so
#            because the lbl16 slices own build/layout/dly.mag (LVS flattens it against dly).
# ---- column (x from 0 to XD, y from 0: lower array, strip, upper array as the lead's floorplan)
#   regions  A (port 1, RS1), B (write, WWL), C (port 0, RS0) side by side, one rowdrv per row each, with
#            the region's vertical met2 tracks on the 0.35 um grid over the cell; a row's three inputs
#            are met1 stubs from the cell's pads to its tracks (via1): PA and PB to its group's PA line and
#            its PB line, CK to the clock-gated PA line PACp_g of its group g (read ports) or to WCK
#            (write port). Read region, lower array: PB0..7, PA0..3 (the upper groups' lines cross to
#            the upper array, the lower groups' end in the strip at their pagates), PAC2/PAC3 (from the
#            strip down, PAC3 past the PA2 rows); upper array: PB, PA0/PA1, PAC0/PAC1 in the PAC3/PAC2
#            columns (14 tracks, one more than before the clock gating). The read region's columns are
#            placed so that a pagate's input and output sit near its lines; the write region's lower-only
#            PA columns are spread among its through tracks: they are the strip router's met2 lanes.
#   outputs  C: RS bar straight right; B: RS bar, jog at the B/C boundary to y_mid; A: RS bar left to
#            a jog at the column's left edge down to y_lo; the three met1 lines cross to the output zone, go to met2
#            (via1) and end as met2 lines at the bitcell's RS0/RS1/WWL heights at x = XD.
#   supply   every rowdrv has its VGND and VPWR stack at the shared top edge; vertical met3 straps
#            (0.33 wide) over all six stacks (3 VGND, 3 VPWR) through the full height; two met1 bars in
#            the strip tie the six straps (one net each without the lead's met4 stripes).
#   strip    see "the strip section": 21 cells in five bands (port 1's on the left, port 0's on the
#            right), wired by a grid router; the ten strip-net stubs at the right, x_stub0 .. XD, right
#            of every cell. RCLK0/RCLK1/WCLK come up on met3 from their bottom pins (over a pinless column
#            of their region) to a via2 landing at their clock buffer's input row.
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
# paint; while RREC is set, every met1 rectangle is also recorded in RSH with the net being drawn (RNET):
# the strip cells' met1 is what the strip router must avoid (or may join, for the cell's own pins)
set RREC 0; set RNET ""; set RSH {}
proc R {layer x1 y1 x2 y2} {
  lay::R $layer $x1 $y1 $x2 $y2
  if {$::RREC && $layer eq "m1"} { lappend ::RSH [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}] $::RNET] }
}
proc max {args} { return [tcl::mathfunc::max {*}$args] }
proc min {args} { return [tcl::mathfunc::min {*}$args] }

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
# The style of the old ckbuf/drvdly rows (draw_invrow), generalised to NAND/NOR stages: a cell is one
# horizontal row, VGND rail (met1, y 0..0.30), N diffusion top-aligned at yN1 (each device its own width
# downwards), a 0.60 gap with the gate contacts at y1 = yN1 + 0.275 (0.19 from ndiff, 0.235 from pdiff),
# P diffusion bottom-aligned at yP0 = yN1 + 0.60, VPWR rail centred at yvp = yP1 + 0.25, top hc = yP1 +
# 0.40; nwell over the P half; a p-tap and an n-tap at the right end; 0.20 margins, the width rounded up
# to the router's 0.35 column pitch.
# Stages left to right, each a diffusion island (0.27 apart) given as a slot list: even slots are contact
# columns {Nnet Pnet} (net: contacted, "~": shared and uncontacted, "-": no diffusion), odd slots gate
# columns {Ndev Pdev} ("DEV/k": one of k fingers of W/k). isle checks every slot against the schematic
# (the nets on both sides of a device are its drain and source) and cell_done that every device is drawn
# once (all its fingers). VGND contacts strap down to the VGND rail on li, VPWR contacts up; a column with
# the same net on both sides (an inverter's output) has its li across the gap. Contact columns are 0.28
# wide (0.34 where a device width steps, 0.40 between a standard and an hvt pfet: hvtp.4), uncontacted
# ones 0.25. Each cell draws its own gate contacts (in the gap, over a column whose li does not cross the
# gap, with a poly bar to its gates), li/met1 wiring and pins.
# Pins: every pin is a 0.26 met1 line at y1 + k*0.40 (k = -2..2, "row k") that reaches the cell's left or
# right edge, so that the strip router (met1 rows 0.40 apart) meets it there or wherever its column is
# free; an output bar runs on row +1 (y3 = y1 + 0.40), inside the P diffusion's height.
#   ckbuf    INV -> INV (2 fingers): A (left, row 0), CK (right, row +1); CKN (stage 1 output) is a li
#            pin. Its N and P rows are padded to the gblpre's (1.68): the two share a band, rails in line
#   drvdly   the delay element `dly`: three inverters and the 2-finger driver: A (left, row +1, where an
#            abutting halfclk's PCK bar meets it), Y (right, row +1)
#   pagate   NAND2 (PA over CK) + INV (2 fingers): PA (left, row 0), CK (right, row -1), PAC (right, +1)
#   halfclk  NOR2 (A, B) + INV: A (left, row +1), B (left, row +2), PCKN (left, row -1), PCK (right, +1)
#   gblpre   NAND3 (CK over PCKNA over PCKNB): CK (left, row 0), PCKNA (left, row -1), PCKNB (left,
#            row -2), PREN (right, row +1)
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
proc rc_geom {set islands {rows {0 0}}} {
  global RC RCQ
  array unset RC
  # rows: minimum N and P row heights (a cell padded to another's rails)
  lassign $rows wn wp
  foreach sl $islands {
    for {set i 1} {$i < [llength $sl]} {incr i 2} {
      lassign [lindex $sl $i] a b
      if {$a ne "-"} { set wn [max $wn [lindex [rc_dev $set $a] 2]] }
      if {$b ne "-"} { set wp [max $wp [lindex [rc_dev $set $b] 2]] }
    }
  }
  set RC(set) $set; set RC(used) {}
  set ::RREC 1; set ::RSH {}; set ::RNET ?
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
# cell width from the right end of its last island: the taps and a 0.20 margin, rounded up to the router's
# column pitch (cells sit between slot boundaries, so that their edge pins meet the router's slots end-on)
proc rc_wc {xe} { global P; return [g [expr {ceil(($xe + 0.27 + 0.25 + 0.20)/$P - 1e-6)*$P}]] }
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
# met1 lines: horizontal ones (pin rows) 0.26 tall like the router's row slots, ending exactly at x1/x2;
# vertical ones 0.14 wide, half a width past y1/y2 (square corners)
proc m1h {x1 x2 y {w 0.26}} { R m1 [min $x1 $x2] [expr {$y - $w/2.0}] [max $x1 $x2] [expr {$y + $w/2.0}] }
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
  set wc [rc_wc $xend]
  R nwell 0 [expr {$RC(yP0) - 0.18}] $wc $RC(hc)
  set ::RNET VGND; R m1 0 0 $wc 0.30
  set ::RNET VPWR; R m1 0 [expr {$RC(yvp) - 0.15}] $wc [expr {$RC(yvp) + 0.15}]
  set ::RREC 0
  foreach sh $::RSH { if {[lindex $sh 4] eq "?"} { error "$name: a met1 shape without a net ($sh)" } }
  set CELLS($name,m1) $::RSH
  rcpin VPWR [expr {$wc - 0.13}] $RC(yvp) inout
  rcpin VGND [expr {$wc - 0.13}] $RC(yvg) inout
  set CELLS($name,pins) {}
  foreach pn $pins {
    lassign $pn p side y cls
    set x [expr {$side eq "L" ? 0.07 : $wc - 0.07}]
    rcpin $p $x $y $cls
    lappend CELLS($name,pins) [list $p $side [g [expr {$y - $RC(y1)}]]]
  }
  array set CELLS [list $name,W $wc $name,H [g $RC(hc)] $name,y1 $RC(y1) $name,yvp $RC(yvp) $name,hc $RC(hc) $name,yP0 $RC(yP0)]
  return [finish_cell $name $wc $RC(hc)]
}
# ---- ckbuf: A -> INV -> CKN -> INV (fingers no wider than 1.26 P / 0.63 N) -> CK
proc draw_ckbuf {} {
  global RC
  set nf [nfing ckbuf XN2 XP2 0.63 1.26]
  set s1 [list {VGND VPWR} {XN1 XP1} {CKN CKN}]
  set s2 [inv_slots XN2 XP2 $nf CK]
  # rows padded to the gblpre's (NAND3 stacks, 1.68): the two share a band, their rails in line
  set gw [list [W gblpre XN1] [max [W gblpre XP1] [W gblpre XP2] [W gblpre XP3]]]
  rc_geom ckbuf [list $s1 $s2] $gw; set RC(cell) ckbuf
  set a [isle 0.20 $s1]
  set b [isle [expr {[dict get $a x1] + 0.27}] $s2]
  set y1 $RC(y1); set y3 $RC(y3)
  gcon [dict get $a cx,0] [dict get $a cx,0] [lindex [dict get $a g,1] 1]
  gcon [dict get $b cx,0] [dict get $b cx,0] [lindex [dict get $b g,[expr {2*$nf-1}]] 1]
  R li [expr {[dict get $a cx,2] - 0.085}] [expr {$y1 - 0.085}] [expr {[dict get $b cx,0] + 0.085}] [expr {$y1 + 0.085}]
  # A: met1 pad on the contact, line to the left edge
  set ::RNET A; mcon [dict get $a cx,0] $y1 x; m1h 0 [dict get $a cx,0] $y1
  # CKN: li pin on stage 1's output
  lay::pin CKN li [expr {[dict get $a cx,2] - 0.07}] [expr {$y1 - 0.07}] [expr {[dict get $a cx,2] + 0.07}] [expr {$y1 + 0.07}] [pidx ckbuf CKN] output signal
  set xe [dict get $b x1]
  set wc [rc_wc $xe]
  set ds {}; for {set i 2} {$i <= 2*$nf} {incr i 4} { lappend ds [dict get $b cx,$i] }
  foreach x $ds { C mcon $x $y3 }
  set ::RNET CK; R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  return [cell_done ckbuf $xe [list [list A L $y1 input] [list CK R $y3 output]]]
}
# ---- drvdly: the delay element dly, its inverters in a row (the driver in fingers no wider than 0.84),
# its rows padded to the halfclk's (the pair abuts in a band)
proc draw_drvdly {} {
  global RC TOPO
  set nst [expr {[llength $TOPO(dly)]/4}]
  set sl {}
  for {set k 1} {$k < $nst} {incr k} { lappend sl [list {VGND VPWR} [list XN$k XP$k] [list D$k D$k]] }
  set nf [nfing dly XN$nst XP$nst 0.84 0.84]
  lappend sl [inv_slots XN$nst XP$nst $nf Y]
  # rows padded to the halfclk's (it abuts the delay element in its band: their rails in line)
  set nfh [nfing halfclk XIN XIP 0.84 0.84]
  set hw [list [max [W halfclk XN1] [W halfclk XN2] [expr {[W halfclk XIN]/double($nfh)}]] \
               [max [W halfclk XP1] [W halfclk XP2] [expr {[W halfclk XIP]/double($nfh)}]]]
  rc_geom dly $sl $hw; set RC(cell) drvdly
  set y1 $RC(y1); set y3 $RC(y3)
  set x 0.20; set is {}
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
  set ::RNET A; mcon [dict get $a cx,0] $y1 x; m1v [dict get $a cx,0] $y1 $y3; m1h 0 [dict get $a cx,0] $y3
  set xe [dict get $b x1]
  set wc [rc_wc $xe]
  set ds {}; for {set i 2} {$i <= 2*$nf} {incr i 4} { lappend ds [dict get $b cx,$i] }
  foreach x $ds { C mcon $x $y3 }
  set ::RNET Y; R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  return [cell_done drvdly $xe [list [list A L $y3 input] [list Y R $y3 output]]]
}
# ---- pagate: NAND2 (N: PACN | PA | n1 | CK | VGND; P: VPWR | PA | PACN | CK | VPWR) + INV.
# PA's contact over the NAND's left column, CK's over its right one; PACN: N left contact -> li in the
# N row -> li up the middle column (between the two gate contacts) -> P middle contact; met1 from there
# (y1+0.8) over to the inverter's gate contact. CK leaves down into the N row (y1-0.4) to the right edge.
proc draw_pagate {} {
  global RC RCQ
  set nf [nfing pagate XIN XIP 0.63 1.26]
  set s1 [list {PACN VPWR} {XN1 XP1} {~ PACN} {XN2 XP2} {VGND VPWR}]
  set s2 [inv_slots XIN XIP $nf PAC]
  rc_geom pagate [list $s1 $s2]; set RC(cell) pagate
  set y1 $RC(y1); set y3 $RC(y3); set yne [expr {$y1 - $RCQ}]; set yph [expr {$y1 + 2*$RCQ}]
  set a [isle 0.20 $s1]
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
  set ::RNET PACN; mcon $c1 $yph x; mcon $ci $y1 x
  m1h $c1 $ci $yph; m1v $ci $y1 $yph
  # PA: left edge at y1; CK: down to y1-0.4 and out to the right edge
  set ::RNET PA; mcon $c0 $y1 x; m1h 0 $c0 $y1
  set ::RNET CK; mcon $c2 $y1 x; m1v $c2 $y1 $yne
  set xe [dict get $b x1]
  set wc [rc_wc $xe]
  m1h $c2 $wc $yne
  set ds {}; for {set i 2} {$i <= 2*$nf} {incr i 4} { lappend ds [dict get $b cx,$i] }
  foreach x $ds { C mcon $x $y3 }
  set ::RNET PAC; R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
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
  set a [isle 0.20 $s1]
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
  set ::RNET PCKN; mcon $c1 $yne x; mcon $ci $y1 x
  m1h 0 $ci $yne; m1v $ci $yne $y1
  # A: left edge at y1; B: up to y1+0.8 and out to the left edge
  set ::RNET A; mcon $c0 $y1 x; m1v $c0 $y1 $y3; m1h 0 $c0 $y3
  set ::RNET B; mcon $c2 $y1 x; m1v $c2 $y1 $yph; m1h 0 $c2 $yph
  set xe [dict get $b x1]
  set wc [rc_wc $xe]
  set ds {}; for {set i 2} {$i <= 2*$nf} {incr i 4} { lappend ds [dict get $b cx,$i] }
  foreach x $ds { C mcon $x $y3 }
  set ::RNET PCK; R m1 [expr {[lindex $ds 0] - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  return [cell_done halfclk $xe [list [list A L $y3 input] [list B L $yph input] [list PCKN L $yne output] [list PCK R $y3 output]]]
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
  set a [isle 0.20 $s1 {slot,4 0.50}]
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
  set wc [rc_wc $xe]
  foreach x [list $c1 $c3] { C mcon $x $y3 }
  set ::RNET PREN; R m1 [expr {$c1 - 0.16}] [expr {$y3 - 0.13}] $wc [expr {$y3 + 0.13}]
  # inputs
  set ::RNET CK; mcon $c0 $y1 x; m1h 0 $c0 $y1
  set ::RNET PCKNA; mcon $xa $y1 x; m1v $xa $y1 $yne; m1h 0 $xa $yne
  set ::RNET PCKNB; mcon $c3 $y1 x; m1v $c3 $y1 $yne2; m1h 0 $c3 $yne2
  return [cell_done gblpre $xe [list [list CK L $y1 input] [list PCKNA L $yne input] [list PCKNB L $yne2 input] [list PREN R $y3 output]]]
}


# ================================================================== the column
set P 0.35                                 ;# track grid pitch (pins on x = gx0 + k*P, gx0 set below)
set gx0 0.20
# the strip nets: met1 stubs at x = XD to the periphery strip's lines (colstrip), per read port
set STRIPNETS {PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B}
# ---- strip geometry from the periphery (or a placeholder)
proc load_pgeom {} {
  global outd env STRIPNETS PG
  set f [expr {[info exists env(DRVCOL_PGEOM)] ? $env(DRVCOL_PGEOM) : "$outd/periph.geom.tcl"}]
  array set pgeom {}
  if {[file readable $f]} { source $f }
  set miss {}
  foreach n $STRIPNETS { if {![info exists pgeom(colstrip,$n)]} { lappend miss $n } }
  if {[info exists pgeom(colstrip,H)] && ![llength $miss]} {
    set PG(src) $f
    set PG(H) $pgeom(colstrip,H)
    foreach n $STRIPNETS {
      set PG($n) [lindex $pgeom(colstrip,$n) 0]
      set PG($n,w) 0.20
      foreach k [list colstrip,$n,w colstrip,clkw colstrip,w] { if {[info exists pgeom($k)]} { set PG($n,w) $pgeom($k); break } }
    }
  } else {
    # placeholder strip until the periphery has the new lines: Hs = 28, lines 1.0 .. 10.0 um up
    if {[info exists pgeom(colstrip,H)]} { puts "WARNING: $f has no colstrip line for [join $miss {, }]: placeholder strip" }
    set PG(src) placeholder
    set PG(H) 28.0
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
proc inlist {l x} { foreach v $l { if {abs($v - $x) < 1e-6} { return 1 } }; return 0 }

# ---- the track columns of a region: {name lower upper} = the net of the column's met2 track in the
# lower array (words NH..NW-1) and in the upper array (words 0..NH-1), "" where it has none.
# Read region (32 words): PAC3 PAC2 PA3 PA2 (lower only; the PAC3 and PAC2 columns carry PAC0 and PAC1
# in the upper array), PA0 PA1 (through), PB0..7. Write region: WCK (through) PA2 PA3 (lower only) PA0
# PA1 (through) PB0..7. 16 words: PAC1 PA1 | PA0 | PB (PAC0 above in PAC1's column); WCK PA1 PA0 PB.
# build_drvcol orders them left to right: read region: the far lower group's PA line first, the first
# upper group's next, the PAC columns 7 and 8 tracks further (under the left pagate's output), the
# other PA lines 11 and 12; write region: WCK, the landing column of WCLK, the other lower-only
# columns spread among the through tracks.
proc region_cols {r} {
  global NW
  set NPA [expr {$NW/8}]; set half [expr {$NW/2}]
  set up {}; set lo {}
  for {set g 0} {$g < $NPA} {incr g} { if {$g*8 < $half} { lappend up $g } else { lappend lo $g } }
  set pb {}; for {set i 0} {$i < 8} {incr i} { lappend pb [list PB$i PB$i PB$i] }
  if {$r eq "B"} {
    set c [list {WCK WCK WCK}]
    foreach g $lo { lappend c [list PA$g PA$g ""] }
    foreach g $up { lappend c [list PA$g PA$g PA$g] }
    return [concat $c $pb]
  }
  set c {}
  set ups $up
  foreach g [lsort -integer -decreasing $lo] {
    set u ""
    if {[llength $ups]} { set u PAC[lindex $ups 0]; set ups [lrange $ups 1 end] }
    lappend c [list PAC$g PAC$g $u]
  }
  if {[llength $ups]} { error "read region: more upper PA groups than free columns" }
  foreach g [lsort -integer -decreasing $lo] { lappend c [list PA$g PA$g ""] }
  foreach g $up { lappend c [list PA$g PA$g PA$g] }
  return [concat $c $pb]
}
# stub height class of a column (adjacent columns of two regions take their stubs at different heights)
proc lev {n} { return [expr {[string match PA?* $n] && ![string match PAC* $n] ? 1 : ([string match PB* $n] ? 2 : 3)}] }

proc build_drvcol {} {
  global NW H Ys Hs P gx0 RG PG STRIPNETS geom TX TAPS RY DG outd netd COL COLS ST OX XDv
  set half [expr {$NW/2}]
  set Ys [expr {$half*$H}]
  set Hs $PG(H)
  set ytop [expr {$Ys + $Hs + $half*$H}]
  # ---------------------------------------------------------------- regions and tracks
  array set PFX {A R1 B W C R0}; array set OUTN {A RS1 B WWL C RS0}
  # A's output jogs at its left edge (x = ox_A - 0.125, 0.07 inside the column), left of its pads; the
  # grid origin puts A's VGND stack on the grid at the smallest ox_A
  set ox_min 0.195
  set gx0 [expr {fmod($ox_min + $RG(xvg), $P)}]
  set tmin $gx0
  set rl {A B C}
  for {set ri 0} {$ri < 3} {incr ri} {
    set r [lindex $rl $ri]
    foreach k [array names TX $r,*] { unset TX($k) }
    set ox [expr {[gceil [expr {$ox_min + $RG(xvg)}]] - $RG(xvg)}]
    set OX($r) $ox
    set ST($r,VGND) [expr {$ox + $RG(xvg)}]; set ST($r,VPWR) [expr {$ox + $RG(xvp)}]
    if {![gridpt $ST($r,VPWR)]} { error "VPWR stack off the grid" }
    if {$r eq "A"} { set XJ(A) [expr {$ox - 0.125}]; set tmin [max $tmin [expr {$XJ(A) + 0.37}]] }
    set x [gceil [max $tmin [expr {$ox + 0.08}]]]
    # grid positions of the region's tracks (the stack columns skipped); the columns that are free in
    # the strip (lower-only lines) spread among the through tracks, the strip router's vertical lanes
    set cols [region_cols $r]
    set pos {}
    while {[llength $pos] < [llength $cols]} {
      if {abs($x - $ST($r,VGND)) > 1e-6 && abs($x - $ST($r,VPWR)) > 1e-6} { lappend pos $x }
      set x [expr {$x + $P}]
    }
    set freec {}; set thru {}
    foreach c $cols { lassign $c nm lo up; if {$lo ne $up} { lappend freec $c } else { lappend thru $c } }
    if {$r ne "B"} {
      # read region: the far lower group's PA line first, the first upper group's next to it (the left
      # edges of the left pagates of the bottom and top bands), the PAC columns 7 and 8 tracks further
      # (under those pagates' output bars), the other PA lines 11 and 12 (near the right pagates)
      set want [dict create]
      set NPA [expr {$NW/8}]
      set g3 [expr {$NPA - 1}]; set g2 [expr {$NPA/2}]
      dict set want PA$g3 0; dict set want PA0 1; dict set want PAC$g3 7
      if {$NPA == 4} { dict set want PAC$g2 8; dict set want PA$g2 11; dict set want PA1 12 }
      set order [lrepeat [llength $cols] ""]
      foreach c $cols { lassign $c nm; if {[dict exists $want $nm]} { lset order [dict get $want $nm] $c } }
      set rest {}
      foreach c $cols { if {![dict exists $want [lindex $c 0]]} { lappend rest $c } }
      set cols {}
      foreach c $order { if {$c eq ""} { set c [lindex $rest 0]; set rest [lrange $rest 1 end] }; lappend cols $c }
      set freec {}; set thru $cols
    }
    set taken {}; set anchors [list $ST($r,VGND) $ST($r,VPWR) [expr {[lindex $pos 0] - $P}] [expr {[lindex $pos end] + $P}]]
    foreach c $freec {
      lassign $c nm lo up
      set best ""; set bd -1
      foreach xx $pos {
        if {[inlist $taken $xx]} continue
        set d 1e9; foreach a $anchors { set d [min $d [expr {abs($xx - $a)}]] }
        # the write region's first lower-only column is the landing of WCLK, just right of WCK
        if {$r eq "B" && $nm eq [lindex $freec 0 0]} { set d [expr {abs($xx - [lindex $pos 1]) < 1e-6 ? 1e9 : -1}] }
        if {$d > $bd + 1e-6} { set bd $d; set best $xx }
      }
      set TX($r,$nm) $best; lappend taken $best; lappend anchors $best
    }
    set COLS($r) {}
    set ti 0
    foreach xx $pos {
      set c ""
      foreach f $freec { if {abs($TX($r,[lindex $f 0]) - $xx) < 1e-6} { set c $f } }
      if {$c eq ""} { set c [lindex $thru $ti]; incr ti; set TX($r,[lindex $c 0]) $xx }
      lappend COLS($r) $c
    }
    set first [lindex $COLS($r) 0 0]; set lastn [lindex $COLS($r) end 0]
    # B after A, C after B: the boundary tracks one grid step apart only when they take their stubs at
    # different heights (else one step more)
    if {$r ne "A" && [lev $first] == [lev $LASTN([lindex $rl [expr {$ri-1}]])] && ![info exists bumped($r)]} {
      set bumped($r) 1; set tmin [expr {$tmin + $P}]; incr ri -1; continue
    }
    set last $TX($r,$lastn)
    set LASTN($r) $lastn; set LAST($r) $last
    set ox_min [max [expr {$ox + $RG(xw1) + 0.34 - $RG(xn0)}] [expr {$last + 0.215}]]
    set tmin [expr {$last + $P - 0.01}]
    # the column of each net in each half
    foreach c $COLS($r) {
      lassign $c nm lo up
      if {$lo ne ""} { set COL($r,lo,$lo) $nm }
      if {$up ne ""} { set COL($r,up,$up) $nm }
    }
  }
  set XJ(B) [expr {$OX(B) + $RG(xrs2) + 0.25}]
  if {$XJ(B) + 0.21 > $OX(C) + $RG(xrs1) - 1e-9} { error "no room for B's output jog" }
  # ---------------------------------------------------------------- output zone, strip width
  set xc [max [expr {$LAST(C) + 0.37}] [expr {$ST(C,VPWR) + 0.44}] [expr {$OX(C) + $RG(xrs2) + 0.3}]]
  set xab [expr {$xc + 0.43}]
  set XD [strip_plan [expr {$xab + 0.44}]]
  set XDv $XD
  # row-frame heights of the three output lines
  set ylo [min [expr {$RG(g1) - 0.13 - 0.14 - 0.07}] [expr {$geom(y_rs1) + 0.06}]]
  if {abs($geom(y_rs1) - $ylo) > 0.06 + 1e-9} { error "A's output line ($ylo) too far from RS1 ($geom(y_rs1))" }
  set ymid_lo [expr {$RG(g3) + 0.13 + 0.14 + 0.07}]; set ymid_hi [expr {$RG(yrs) - 0.115 - 0.14 - 0.07}]
  if {$ymid_lo > $ymid_hi + 1e-9} { error "no room for B's output line" }
  set ymid [g [expr {($ymid_lo + $ymid_hi)/2.0}]]
  set yrs $RG(yrs)
  # ---------------------------------------------------------------- rows
  foreach k [array names TAPS] { unset TAPS($k) }
  for {set w 0} {$w < $NW} {incr w} {
    lassign [rowpos $w] RY(yb) RY(m)
    set hf [expr {$w < $half ? "up" : "lo"}]
    set orient [expr {$RY(m) ? "v" : "0"}]
    set yo [expr {$RY(m) ? $RY(yb) + $H : $RY(yb)}]
    set gr [expr {$w >> 3}]
    foreach r {A B C} {
      getcell rowdrv $orient child 0 0 parent [g $OX($r)]um [g $yo]um
      # a read row's clock input is its group's clock-gated PA line, a write row's the write clock
      set ckn [expr {$r eq "B" ? "WCK" : "PAC$gr"}]
      foreach {in n} [list PA PA$gr PB PB[expr {$w & 7}] CK $ckn] {
        set cn $COL($r,$hf,$n)
        set xp [expr {$OX($r) + $RG(x$in)}]; set yy [Yr $RG(y$in)]
        set xt $TX($r,$cn)
        hline m1 $xp $xt $yy 0.26
        via1 $xt $yy x y
        lappend TAPS($r,$cn,$hf) $yy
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
  build_strip [array get PFX] $XD
  # ---------------------------------------------------------------- tracks (met2) and bottom pins
  # a track runs over its taps (0.16 past the outermost); a net that continues in the strip runs to the
  # strip router's first / last row; a through net (the same net above and below) runs across
  foreach r {A B C} {
    foreach c $COLS($r) {
      lassign $c nm lo up
      set x $TX($r,$nm)
      set pinned [expr {[regexp {^P[AB]\d} $lo]}]
      foreach hf {lo up} {
        set n [expr {$hf eq "lo" ? $lo : $up}]
        if {$n eq ""} continue
        set ys [expr {[info exists TAPS($r,$nm,$hf)] ? $TAPS($r,$nm,$hf) : {}}]
        if {$hf eq "lo"} {
          set y0 [expr {$pinned ? 0.0 : [min {*}$ys] - 0.16}]
          if {$lo eq $up} {
            set y1 [expr {[max {*}$TAPS($r,$nm,up)] + 0.16}]
          } elseif {[strip_enters $r $lo lo]} {
            set y1 $::SR(ylo)
          } else {
            set y1 [expr {[max {*}$ys] + 0.16}]
          }
        } else {
          if {$lo eq $up} continue
          set y1 [expr {[max {*}$ys] + 0.16}]
          set y0 [expr {[strip_enters $r $up up] ? $::SR(yhi) : [min {*}$ys] - 0.16}]
        }
        vline m2 $x $y0 $y1 0.14
      }
      if {$pinned} {
        set pn $PFX($r)_$lo
        lay::pin $pn m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.14 [portidx $pn] input signal
        set DG(pin,$pn) [g $x]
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
    foreach c $COLS($r) {
      lassign $c nm lo up
      set DG(track,$PFX($r)_$nm) [g $TX($r,$nm)]
      if {$up ne "" && $up ne $lo} { set DG(track,$PFX($r)_$up) [g $TX($r,$nm)] }
    }
  }
  foreach k {xPA yPA xPB yPB xCK yCK xvg xvp} { set DG(rowdrv,$k) [g $RG($k)] }
  return $XD
}
# does net n of region r's half hf continue into the strip (to the strip router)?
proc strip_enters {r n hf} {
  if {$r eq "B"} { return [expr {$n eq "WCK"}] }
  return [expr {[string match PA* $n]}]
}
# ================================================================== the strip section
# Between the arrays (y = Ys .. Ys + Hs) drvcol holds the clocking of the ports (netlist/drivers.sp):
# per read port its clock buffer (ckbuf), the clock-gated PA lines (pagate, one per PA group), the two
# LBL-half precharge clocks (halfclk), the GBL precharge-pulse gate (gblpre) and the two delay elements
# (drvdly); the write port's clock buffer. The cells sit in five horizontal bands (strip_bands), port 1's
# on the left (near region A's PA/PAC tracks), port 0's on the right (region C), under the met2 tracks
# that cross the strip: the far and near lower groups' pagates at the bottom (their PA lines come up from
# the lower array, their PAC lines go down into it), the B halves' halfclk + delay element (abutting:
# the halfclk's PCK output bar meets the delay element's input), the clock buffers and gblpre in the
# middle, the A halves' halfclk + delay element, the upper groups' pagates at the top. Cells in a band
# are packed left to right, a requested gap widened until it holds a column free of through tracks;
# bands are stacked with as many free router rows between them as the strip height allows (STRIPCHMAX
# down to STRIPCHMIN); one nwell covers each band. Every cell's left edge is on a slot boundary of the
# router grid and its pin rows are router rows. Everything between them is wired by a grid router:
#   met1 on rows y = Ys + SRY0 + j*RCQ (0.40 apart), met2 on the track columns x = gx0 + k*P, via1 at
#   their crossings, met1 jogs (0.14) between two rows where nothing fixed is near. A met1 slot (row j,
#   column k) covers x_k +- P/2 and is drawn 0.26 tall (as the pins: no steps along a row); a met2 slot
#   covers y_j +- RCQ/2, drawn 0.14 wide (0.26 at a via). Slots of two nets on one row / column keep a
#   free slot between them; two vias keep one free column or row between them in both directions. Every
#   fixed shape (the cells' met1, rails, their extensions and via stacks, the supply bars, the tracks that
#   cross the strip, the track ends, the clock landings, the stubs) marks the slots it overlaps as its
#   net's and blocks the slots within 0.14 of it (a slot that touches a shape end-on, or ends within 0.14
#   of its own net's shape while overlapping it across by 0.14, is its net's: a filler closes the gap).
#   Nets are routed one connection at a time (Dijkstra from the net's tree to its next terminal, the
#   driver first); a net that finds no path goes first in the next round, up to SRROUNDS rounds.
# Fixed parts: the tracks that cross the strip (PB, the through PA lines, WCK) run straight across; the
# PA/PAC tracks that end in the strip (lower-only PA lines up to it, lower PAC lines down from it, upper
# PAC lines up from it) reach ENDROWS rows into it, where the router meets them; RCLK0/RCLK1 come up from
# their bottom pins on met3 over a pinless column of their region (a lower PAC line, free in the strip
# between its ends) to a via2 landing at the row of their clock buffer's input, WCLK over WCK and steps on
# met3 to the free column right of it; each strip net has a met1 stub from x_stub0 (0.70 right of every
# cell, NSPINE router columns before x = XD) to x = XD at the periphery's height, which the router meets
# on a row that overlaps it; every cell's VGND/VPWR rail reaches a met3 strap of its net (via1 + via2
# stack; the rail extended over the gap when no strap of the net crosses the cell; else a bridge to the
# next cell's rail); two met1 bars (VGND at the strip bottom, VPWR at its top) tie the straps of each net.
# When the router does not get through, drvcol is built again with one more stub column (up to 3 more).
set SRY0 0.30                   ;# first router row above the strip bottom (rows near the bars and the arrays' shapes are
                                ;# blocked where those are; in the stub columns they reach lines near the strip edges)

# ---- the cell bands, from the strip bottom up: {lowest router row of y1, orientation, cells left to
# right}; a cell is an instance name or "+N" (N free slots before the next cell). Port 1 (region A) on
# the left, port 0 (region C) on the right.
proc strip_bands {} {
  global NW
  if {$NW == 32} {
    return [list \
      [list 0 0 [list XPGR1_3 +1 XPGR1_2 +1 XPGR0_3 +1 XPGR0_2]] \
      [list 0 0 [list XHC1B XDLY1B +1 XHC0B XDLY0B]] \
      [list 0 0 [list XCKB1 +1 XGP1 +1 XCKBW +1 XCKB0 +1 XGP0]] \
      [list 0 0 [list XHC1A XDLY1A +1 XHC0A XDLY0A]] \
      [list 0 0 [list XPGR1_0 +1 XPGR1_1 +1 XPGR0_0 +1 XPGR0_1]]]
  }
  return [list \
    [list 0 0 [list XPGR1_1 +1 XPGR0_1]] \
    [list 0 0 [list XHC1B XDLY1B +1 XHC0B XDLY0B]] \
    [list 0 0 [list XCKB1 +1 XGP1 +1 XCKBW +1 XCKB0 +1 XGP0]] \
    [list 0 0 [list XHC1A XDLY1A +1 XHC0A XDLY0A]] \
    [list 0 0 [list XPGR1_0 +1 XPGR0_0]]]
}
# router rows kept free between two bands (between the upper rail of one band and the lower rail of the
# next): as many as the strip height allows, STRIPCHMIN .. STRIPCHMAX (strip_plan)
set STRIPCHMIN 1; set STRIPCHMAX 4
set ENDROWS 6
set NSPINE 3                    ;# router columns between the cells and x = XD (the stub columns: the stubs run over them)

# strip instances: the macro schematic's instances that are not row drivers; cell, pin -> net
proc strip_insts {} {
  global SINST SUBOF PINS
  array unset SINST
  set names {}
  foreach l [col_instances] {
    set w [split $l]
    set sub [lindex $w end]
    if {$sub eq "rowdrv"} continue
    set inst [lindex $w 0]
    set cell [expr {$sub eq "dly" ? "drvdly" : $sub}]
    set SINST($inst,cell) $cell
    set m [dict create]
    foreach pn $PINS($sub) net [lrange $w 1 end-1] { dict set m $pn $net }
    set SINST($inst,nets) $m
    lappend names $inst
  }
  return $names
}
# cell extents relative to its pin-reference row y1 (orientation 0/h: y1; v/180: mirrored)
proc cell_below {c o} { global CELLS; return [expr {$o in {v 180} ? $CELLS($c,hc) - $CELLS($c,y1) : $CELLS($c,y1)}] }
proc cell_above {c o} { global CELLS; return [expr {$o in {v 180} ? $CELLS($c,y1) : $CELLS($c,hc) - $CELLS($c,y1)}] }
# placement: PL(inst) = {cell orient x y} (lower left of the cell's box); returns {xright ytop}
proc strip_place {} {
  global PL SINST CELLS Ys Hs SRY0 RCQ P gx0 STRIPCH SRB
  array unset PL
  set insts [strip_insts]
  set bands [strip_bands]
  set used {}
  set ytop_prev ""
  set xr 0
  set bi 0
  foreach b $bands {
    lassign $b row0 o cells
    set below 0; set above 0
    foreach c $cells { if {![string match +* $c]} { set below [max $below [cell_below $SINST($c,cell) $o]]; set above [max $above [cell_above $SINST($c,cell) $o]] } }
    # the band's y1 row: its lowest bottom at least 0.84 above the strip bottom (VGND bar), or the
    # previous band's top + the channel
    set ch [lindex $STRIPCH $bi]
    if {$ytop_prev eq ""} { set ymin [expr {$Ys + 0.84 + $below}] } else { set ymin [expr {$ytop_prev + 0.27 + $ch*$RCQ + 0.27 + $below - $RCQ + 0.001}] }
    set row [expr {max($row0, int(ceil(($ymin - $Ys - $SRY0)/$RCQ - 1e-6)))}]
    set y1 [expr {$Ys + $SRY0 + $row*$RCQ}]
    set SRB($bi) [list $row $o]
    set k 1; set gap 0; set kend 1
    foreach c $cells {
      if {[regexp {^\+(\d+)$} $c -> n]} { incr k $n; set gap 1; continue }
      set cell $SINST($c,cell)
      # a gap holds at least one column that is free in the strip (not a through track)
      if {$gap} { while {![gap_free $kend $k]} { incr k } }
      set gap 0
      set x [expr {$gx0 + ($k - 0.5)*$P}]
      set yb [expr {$y1 - [cell_below $cell $o]}]
      set PL($c) [list $cell $o $x $yb]
      lappend used $c
      set k [expr {$k + int(round($CELLS($cell,W)/$P))}]; set kend $k
      set xr [max $xr [expr {$x + $CELLS($cell,W)}]]
    }
    set ytop_prev [expr {$y1 + $above}]
    # one nwell over the band (the cells' P halves and the gaps between them: nwells closer than 1.27
    # merge), from 0.145 above y1 (where every strip cell's nwell starts) to the tallest cell's top
    set nx1 [lindex $PL([lindex [lsearch -all -inline -not -glob $cells +*] 0]) 2]; set nx2 [expr {$::gx0 + ($k - 0.5)*$P}]
    set SRB($bi,nw) [expr {$o in {v 180} ? [list $nx1 [expr {$y1 - $above}] $nx2 [expr {$y1 - 0.145}]] : [list $nx1 [expr {$y1 + 0.145}] $nx2 [expr {$y1 + $above}]]}]
    foreach c $cells {
      if {[string match +* $c]} continue
      set cell $SINST($c,cell)
      set yb [lindex $PL($c) 3]
      set nw [expr {$o in {v 180} ? $yb + $CELLS($cell,hc) - $CELLS($cell,yP0) + 0.18 : $yb + $CELLS($cell,hc)}]
      set SRB(nwtop) [expr {$bi == 0 ? $nw : [max $SRB(nwtop) $nw]}]
    }
    incr bi
  }
  foreach i $insts { if {$i ni $used} { error "strip: instance $i not placed (strip_bands)" } }
  foreach i $used { if {$i ni $insts} { error "strip: strip_bands places $i, which the schematic does not have" } }
  return [list $xr $ytop_prev]
}
# is one of the router columns ka .. kb-1 (the slots between two cells' edges) free of through tracks?
proc gap_free {ka kb} {
  global COLS TX gx0 P
  for {set i $ka} {$i < $kb} {incr i} {
    set x [expr {$gx0 + $i*$P}]; set thru 0
    foreach r {A B C} { foreach c $COLS($r) { lassign $c nm lo up; if {$lo eq $up && abs($TX($r,$nm) - $x) < 1e-6} { set thru 1 } } }
    if {!$thru} { return 1 }
  }
  return 0
}
# x of the strip's right part: cells, then the stub columns (NSPINE) and x = XD; returns XD (at least xmin)
proc strip_plan {xmin} {
  global SR P gx0 NSPINE Ys Hs STRIPCH RCQ SRB
  # channel rows between the bands: as many as the strip height allows (at most STRIPCHMAX, at least
  # STRIPCHMIN); the last band's top rail 0.14 from the VPWR bar, its nwell 1.27 from the upper array's
  # (which reaches 0.33 into the strip)
  set STRIPCH [lrepeat 8 $::STRIPCHMIN]
  lassign [strip_place] xr ytop
  set SR(hsneed) [expr {max($ytop + 0.84, $SRB(nwtop) + 1.6) - $Ys}]
  if {$SR(hsneed) > $Hs + 1e-6} { error "strip: Hs = $Hs too small for the driver column's strip section: it needs Hs >= [format %.2f $SR(hsneed)] um" }
  for {set c $::STRIPCHMAX} {$c >= $::STRIPCHMIN} {incr c -1} {
    set STRIPCH [lrepeat 8 $c]
    lassign [strip_place] xr ytop
    if {max($ytop + 0.84, $SRB(nwtop) + 1.6) - $Ys <= $Hs + 1e-6} break
  }
  set SR(chrows) $c
  # stubs from a slot boundary 0.70 right of the cells (the slot that meets a stub end-on is drawn to
  # the stub's height)
  set ks [expr {int(ceil(($xr + 0.70 - $gx0)/$P + 0.5 - 1e-6))}]
  set SR(xstub0) [expr {$gx0 + ($ks - 0.5)*$P}]
  set SR(kspine) $ks
  set XD [max $xmin [expr {$gx0 + ($ks + $NSPINE - 1)*$P + 0.45}]]
  return [expr {ceil($XD/0.01 - 1e-6)*0.01}]
}

# ---------------------------------------------------------------- the router
set VIACOST 3
set SRROUNDS 12
set JOGCOST 2
proc sr_get {a key} { upvar #0 $a A; return [expr {[info exists A($key)] ? $A($key) : ""}] }
proc sr_x {k} { global SR P; return [expr {$SR(x0) + $k*$P}] }
proc sr_y {j} { global SR RCQ; return [expr {$SR(y0) + $j*$RCQ}] }
# a fixed shape: layer m1|m2, box, net, pin id (inst/pin, or "" when no router terminal)
proc sr_shape {layer x1 y1 x2 y2 net {pid ""}} { global SRSH; lappend SRSH($layer) [list $x1 $y1 $x2 $y2 $net $pid] }
# slot status from the fixed shapes: "" free, "s NET" its net's, "#" blocked; terminals' slot lists
proc sr_mark {} {
  global SR SRSH M1 M2 SRPIN P RCQ ORIG SRF
  array unset M1; array unset M2; array unset SRPIN; array unset ORIG; array unset SRF; array unset ::SRSTUB
  foreach layer {m1 m2} {
    if {$layer eq "m1"} { set hx [expr {$P/2.0}]; set hy 0.13 } else { set hx 0.13; set hy [expr {$RCQ/2.0}] }
    if {![info exists SRSH($layer)]} continue
    foreach sh $SRSH($layer) {
      lassign $sh x1 y1 x2 y2 net pid
      set k1 [expr {int(ceil(($x1 - 0.14 - $hx - $SR(x0))/$P - 1e-6))}]; set k2 [expr {int(floor(($x2 + 0.14 + $hx - $SR(x0))/$P + 1e-6))}]
      set j1 [expr {int(ceil(($y1 - 0.14 - $hy - $SR(y0))/$RCQ - 1e-6))}]; set j2 [expr {int(floor(($y2 + 0.14 + $hy - $SR(y0))/$RCQ + 1e-6))}]
      for {set j [max 0 $j1]} {$j <= min($j2, $SR(nj)-1)} {incr j} {
        set yc [sr_y $j]
        set dy [max [expr {$yc - $hy - $y2}] [expr {$y1 - $yc - $hy}]]
        for {set k [max 0 $k1]} {$k <= min($k2, $SR(nk)-1)} {incr k} {
          set xc [sr_x $k]
          set dx [max [expr {$xc - $hx - $x2}] [expr {$x1 - $xc - $hx}]]
          set key [expr {$layer eq "m1" ? "$j,$k" : "$k,$j"}]
          if {$dx < -1e-6 && $dy < -1e-6} { set kind 1 } \
          elseif {(abs($dx) <= 1e-6 && $dy < -1e-6) || (abs($dy) <= 1e-6 && $dx < -1e-6)} { set kind 1 } \
          elseif {$dx < 0.14 - 1e-6 && $dy < 0.14 - 1e-6} {
            # end-on within 0.14 (overlapping by at least 0.14 across): the slot may join the shape with a
            # filler over the gap; any other case is a spacing conflict
            set kind 0
            set bx1 [expr {$xc - $hx}]; set bx2 [expr {$xc + $hx}]; set by1 [expr {$yc - $hy}]; set by2 [expr {$yc + $hy}]
            if {$dx > 0 && $dy < -1e-6 && [min $by2 $y2] - [max $by1 $y1] >= 0.14 - 1e-6} {
              set kind 2; lappend SRF($layer,$key) [list $net [expr {$x2 < $bx1 ? $x2 : $bx2}] [max $by1 $y1] [expr {$x2 < $bx1 ? $bx1 : $x1}] [min $by2 $y2]]
            } elseif {$dy > 0 && $dx < -1e-6 && [min $bx2 $x2] - [max $bx1 $x1] >= 0.14 - 1e-6} {
              set kind 2; lappend SRF($layer,$key) [list $net [max $bx1 $x1] [expr {$y2 < $by1 ? $y2 : $by2}] [min $bx2 $x2] [expr {$y2 < $by1 ? $by1 : $y1}]]
            }
          } else continue
          lappend SRK($layer,$key) [list $net $kind]
          if {$kind && $pid ne ""} { lappend SRP($pid) [expr {$layer eq "m1" ? [list 1 $j $k] : [list 2 $k $j]}] }
          if {$kind == 1 && [string match stub/* $pid]} { set ::SRSTUB($j,$k) [list $x1 $y1 $x2 $y2] }
        }
      }
    }
  }
  foreach key [array names SRK] {
    lassign [split $key ,] layer a b
    set nets [lsort -unique [lmap e $SRK($key) {lindex $e 0}]]
    set near [llength [lsearch -all -index 1 $SRK($key) 0]]
    set st [expr {[llength $nets] == 1 && !$near ? "s [lindex $nets 0]" : "#"}]
    if {$layer eq "m1"} { set M1($a,$b) $st } else { set M2($a,$b) $st }
    set ORIG($layer,$a,$b) $st
  }
  foreach pid [array names SRP] {
    set SRPIN($pid) {}
    foreach nd [lsort -unique $SRP($pid)] {
      lassign $nd L a b
      set st [expr {$L == 1 ? [sr_get M1 $a,$b] : [sr_get M2 $a,$b]}]
      if {[string match "s *" $st]} { lappend SRPIN($pid) $nd }
    }
  }
}
# may net claim slot (L a b)? L 1: a = row, b = column (met1); L 2: a = column, b = row (met2)
proc sr_ok {L a b net} {
  global SR
  if {$L == 1} { set j $a; set k $b } else { set k $a; set j $b }
  if {$k < 0 || $k >= $SR(nk) || $j < 0 || $j >= $SR(nj)} { return 0 }
  if {$L == 1} { set st [sr_get M1 $j,$k]; set n1 [sr_get M1 $j,[expr {$k-1}]]; set n2 [sr_get M1 $j,[expr {$k+1}]] } \
  else         { set st [sr_get M2 $k,$j]; set n1 [sr_get M2 $k,[expr {$j-1}]]; set n2 [sr_get M2 $k,[expr {$j+1}]] }
  if {$st ne "" && $st ne "s $net" && $st ne "r $net"} { return 0 }
  foreach nb [list $n1 $n2] { if {[string index $nb 0] eq "r" && $nb ne "r $net"} { return 0 } }
  return 1
}
proc sr_viaok {k j net} {
  global VIA
  if {![sr_ok 1 $j $k $net] || ![sr_ok 2 $k $j $net] || [info exists ::VBAR($k,$j)]} { return 0 }
  foreach dk {-1 0 1} {
    foreach dj {-1 0 1} {
      if {($dk || $dj) && [info exists VIA([expr {$k+$dk}],[expr {$j+$dj}])]} { return 0 }
    }
  }
  return 1
}
# shortest path (Dijkstra, bucket queue) from any of srcs to any of tgts; returns the node list
proc sr_path {net srcs tgts} {
  global VIACOST
  foreach t $tgts { set T($t) 1 }
  set maxc 0
  foreach s $srcs {
    lassign $s L a b
    if {[sr_ok $L $a $b $net]} { set dist($s) 0; lappend B(0) $s }
  }
  for {set c 0} {$c <= $maxc} {incr c} {
    if {![info exists B($c)]} continue
    for {set i 0} {$i < [llength $B($c)]} {incr i} {
      set nd [lindex $B($c) $i]
      if {$dist($nd) < $c} continue
      if {[info exists T($nd)]} {
        set p [list $nd]
        while {[info exists prev($nd)]} { set nd $prev($nd); lappend p $nd }
        return $p
      }
      lassign $nd L a b
      set nbs {}
      if {$L == 1} {
        foreach d {-1 1} { set b2 [expr {$b+$d}]; if {[sr_ok 1 $a $b2 $net]} { lappend nbs [list 1 $a $b2] 1 } }
        # a met1 jog to the next row (0.14 wide on the column line)
        # (only between slots that, with their neighbours on the row, are clear of every fixed shape:
        # the jog's sides face nothing but 0.26 row slots)
        if {[sr_jogfree $a $b]} {
          foreach d {-1 1} { set a2 [expr {$a+$d}]; if {[sr_jogfree $a2 $b] && [sr_ok 1 $a2 $b $net]} { lappend nbs [list 1 $a2 $b] $::JOGCOST } }
        }
        if {[sr_viaok $b $a $net]} { lappend nbs [list 2 $b $a] $VIACOST }
      } else {
        foreach d {-1 1} { set b2 [expr {$b+$d}]; if {[sr_ok 2 $a $b2 $net]} { lappend nbs [list 2 $a $b2] 1 } }
        if {[sr_viaok $a $b $net]} { lappend nbs [list 1 $b $a] $VIACOST }
      }
      foreach {n2 w} $nbs {
        set nc [expr {$c + $w}]
        if {![info exists dist($n2)] || $nc < $dist($n2)} {
          set dist($n2) $nc; set prev($n2) $nd; lappend B($nc) $n2
          if {$nc > $maxc} { set maxc $nc }
        }
      }
    }
    unset B($c)
  }
  return {}
}
proc sr_jogfree {j k} {
  foreach kk [list [expr {$k-1}] $k [expr {$k+1}]] { if {[sr_get ORIG m1,$j,$kk] ne ""} { return 0 } }
  return 1
}
proc sr_claim {net path} {
  global M1 M2 VIA JOG
  set pn ""
  foreach nd $path {
    lassign $nd L a b
    if {$L == 1} { set M1($a,$b) "r $net" } else { set M2($a,$b) "r $net" }
    if {$pn ne ""} {
      lassign $pn pL pa pb
      if {$pL != $L} { if {$L == 1} { set VIA($b,$a) $net } else { set VIA($a,$b) $net } } \
      elseif {$L == 1 && $pa != $a} { set JOG([min $a $pa],$b) $net }
    }
    set pn $nd
  }
}
# route a net: its terminals (slot lists) joined one at a time to the growing tree
proc sr_route {net terms} {
  global SRTREE
  set tree [lindex $terms 0]
  if {![llength $tree]} { error "strip router: $net: its first terminal has no free slot" }
  set i 1
  foreach t [lrange $terms 1 end] {
    if {![llength $t]} { error "strip router: $net: terminal $i has no free slot" }
    set p [sr_path $net $tree $t]
    # the vias of one path are not checked against each other while searching: bar a via that meets
    # another of the same path and search again
    for {set tries 0} {[llength $p] && $tries < 20} {incr tries} {
      set vs {}; set pn ""
      foreach nd $p { if {$pn ne "" && [lindex $nd 0] != [lindex $pn 0]} { lassign $nd L a b; lappend vs [expr {$L == 1 ? [list $b $a] : [list $a $b]}] }; set pn $nd }
      set bad ""
      foreach v1 $vs { foreach v2 $vs { if {$v1 ne $v2 && abs([lindex $v1 0] - [lindex $v2 0]) <= 1 && abs([lindex $v1 1] - [lindex $v2 1]) <= 1} { set bad $v1 } } }
      if {$bad eq ""} break
      set ::VBAR([join $bad ,]) 1
      set p [sr_path $net $tree $t]
    }
    array unset ::VBAR
    if {![llength $p]} {
      if {[info exists ::env(DRVCOL_DEBUG)]} {
        puts "DEBUG $net terminal $i: [llength $t] slots:"
        foreach nd [lrange $t 0 5] { lassign $nd L a b; puts "   $nd [expr {$L == 1 ? "x=[format %.3f [sr_x $b]] y=[format %.3f [sr_y $a]] st=[sr_get M1 $a,$b] m2=[sr_get M2 $b,$a] via=[sr_viaok $b $a $net]" : "x=[format %.3f [sr_x $a]] y=[format %.3f [sr_y $b]] st=[sr_get M2 $a,$b]"}]" }
        puts "   tree: [llength $tree] nodes, e.g. [lrange $tree 0 3]"
      }
      return "no path to terminal $i"
    }
    sr_claim $net $p
    set tree [concat $tree $p $t]
    incr i
  }
  set SRTREE($net) $tree
  return ""
}
# draw the routed slots: met1 0.14 (0.26 at a via or on a terminal), met2 0.14 (0.26), via1
proc sr_draw {} {
  global M1 M2 VIA ORIG P RCQ JOG SRF
  foreach key [array names M1] {
    if {[string index $M1($key) 0] ne "r"} continue
    lassign [split $key ,] j k
    # every row slot 0.26 tall (the pins' and the via pads' height: no steps along a row), reaching over
    # a stub off the row
    set xa [expr {[sr_x $k] - $P/2.0}]; set xb [expr {[sr_x $k] + $P/2.0}]
    set ya [expr {[sr_y $j] - 0.13}]; set yb [expr {[sr_y $j] + 0.13}]
    R m1 $xa $ya $xb $yb
    if {[info exists ::SRSTUB($j,$k)]} {
      lassign $::SRSTUB($j,$k) sx1 sy1 sx2 sy2
      # (over the whole slot when it only touches the stub's end: no neck at the join)
      if {[min $xb $sx2] > [max $xa $sx1] + 1e-6} { R m1 [max $xa $sx1] [min $ya $sy1] [min $xb $sx2] [max $yb $sy2] } \
      else { R m1 $xa [min $ya $sy1] $xb [max $yb $sy2] }
    }
  }
  foreach key [array names M2] {
    if {[string index $M2($key) 0] ne "r"} continue
    lassign [split $key ,] k j
    set w [expr {[info exists VIA($k,$j)] ? 0.13 : 0.07}]
    R m2 [expr {[sr_x $k] - $w}] [expr {[sr_y $j] - $RCQ/2.0}] [expr {[sr_x $k] + $w}] [expr {[sr_y $j] + $RCQ/2.0}]
  }
  foreach key [array names VIA] {
    lassign [split $key ,] k j
    C v1 [sr_x $k] [sr_y $j] 0.26
  }
  foreach key [array names JOG] {
    lassign [split $key ,] j k
    R m1 [expr {[sr_x $k] - 0.07}] [sr_y $j] [expr {[sr_x $k] + 0.07}] [sr_y [expr {$j+1}]]
  }
  # fillers: a routed slot that ends within 0.14 of its own net's shape joins it
  foreach key [array names SRF] {
    lassign [split $key ,] layer a b
    set st [expr {$layer eq "m1" ? [sr_get M1 $a,$b] : [sr_get M2 $a,$b]}]
    if {[string index $st 0] ne "r"} continue
    foreach f $SRF($key) { lassign $f n x1 y1 x2 y2; if {"r $n" eq $st} { R $layer $x1 $y1 $x2 $y2 } }
  }
}

# ---------------------------------------------------------------- the strip: place, fix, route, draw
proc xf {o x y W Hc cx cy} {
  switch -- $o {
    0   { return [list [expr {$x + $cx}] [expr {$y + $cy}]] }
    h   { return [list [expr {$x + $W - $cx}] [expr {$y + $cy}]] }
    v   { return [list [expr {$x + $cx}] [expr {$y + $Hc - $cy}]] }
    180 { return [list [expr {$x + $W - $cx}] [expr {$y + $Hc - $cy}]] }
  }
}
# a via stack met1 -> met3 on a strap (the strap's met3 is drawn with the straps)
proc railstack {x y net} {
  via1 $x $y x y; via2 $x $y y
  sr_shape m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}] $net
}
proc build_strip {pfxl XD} {
  global PL SINST CELLS Ys Hs SRY0 RCQ P gx0 SR ST TX COLS STRIPNETS PG DG SRSH VIA M1 M2 SRPIN NW
  array set PFX $pfxl
  array unset SRSH; array unset VIA; array unset ::JOG
  set SR(x0) $gx0; set SR(nk) [expr {int(floor(($XD - 0.30 - $gx0)/$P + 1e-6)) + 1}]
  set SR(y0) [expr {$Ys + $SRY0}]; set SR(nj) [expr {int(floor(($Hs - 2*$SRY0)/$RCQ + 1e-6)) + 1}]
  if {$Ys + $Hs - [sr_y [expr {$SR(nj)-1}]] < $SRY0 - 1e-6} { incr SR(nj) -1 }
  # the PA/PAC tracks that end in the strip reach ENDROWS rows into it (past the first band's rail stacks)
  set SR(ylo) [sr_y $::ENDROWS]; set SR(yhi) [sr_y [expr {$SR(nj) - 1 - $::ENDROWS}]]
  set straps {}
  foreach r {A B C} { foreach n {VGND VPWR} { lappend straps [list $ST($r,$n) $n] } }
  # ---- cells and their met1 (with the instance's nets)
  set cm1 {}
  foreach inst [lsort [array names PL]] {
    lassign $PL($inst) cell o x y
    set W $CELLS($cell,W); set Hc $CELLS($cell,hc)
    lassign [xf $o $x $y $W $Hc 0 0] ax ay
    getcell $cell $o child 0 0 parent [g $ax]um [g $ay]um
    set DG(cell,$inst) [list $cell [g $x] [g $y] $o]
    set nets $SINST($inst,nets)
    foreach sh $CELLS($cell,m1) {
      lassign $sh x1 y1 x2 y2 n
      lassign [xf $o $x $y $W $Hc $x1 $y1] u1 v1
      lassign [xf $o $x $y $W $Hc $x2 $y2] u2 v2
      if {[dict exists $nets $n]} { set net [dict get $nets $n]; set pid [expr {$n in {VPWR VGND} ? "" : "$inst/$n"}] } \
      else { set net "$inst/$n"; set pid "" }
      sr_shape m1 [min $u1 $u2] [min $v1 $v2] [max $u1 $u2] [max $v1 $v2] $net $pid
      lappend cm1 [list [min $u1 $u2] [min $v1 $v2] [max $u1 $u2] [max $v1 $v2] $net $pid $inst]
    }
  }
  # ---- rails: every cell's VGND/VPWR rail on a met3 strap of its net: a strap that crosses the cell, else
  # the nearest one that its rail, extended, reaches without meeting another cell (one via stack per
  # strap and rail height; stacks on one strap 0.80 apart at least), else a bridge over the gap to the
  # next cell of the band whose rail of that net has one
  array unset STK
  set pend {}
  foreach inst [lsort [array names PL]] {
    lassign $PL($inst) cell o x y
    set W $CELLS($cell,W); set Hc $CELLS($cell,hc)
    foreach n {VGND VPWR} cy [list 0.15 $CELLS($cell,yvp)] {
      set yr [lindex [xf $o $x $y $W $Hc 0 $cy] 1]
      set cands {}
      foreach st $straps {
        lassign $st sx sn
        if {$sn ne $n} continue
        set d [expr {$sx >= $x + 0.30 && $sx <= $x + $W - 0.30 ? -1 : ($sx < $x ? $x - $sx : $sx - $x - $W)}]
        lappend cands [list $sx $d]
      }
      set ok 0
      foreach cd [lsort -real -index 1 $cands] {
        lassign $cd sx d
        set clash 0
        if {[info exists STK($sx)]} { foreach yy $STK($sx) { if {abs($yy - $yr) > 1e-6 && abs($yy - $yr) < 0.80} { set clash 1 } } }
        if {$clash} continue
        if {$d >= 0} {
          set x1 [min $x [expr {$sx - 0.20}]]; set x2 [max [expr {$x + $W}] [expr {$sx + 0.20}]]
          foreach sh $cm1 {
            lassign $sh a1 b1 a2 b2 net pid ii
            if {$ii eq $inst || ($net eq $n && abs($b1 - ($yr - 0.15)) < 1e-6 && abs($b2 - ($yr + 0.15)) < 1e-6)} continue
            if {[max [expr {$a1 - $x2}] [expr {$x1 - $a2}]] < 0.14 && [max [expr {$b1 - $yr - 0.15}] [expr {$yr - 0.15 - $b2}]] < 0.14} { set clash 1; break }
          }
          if {$clash} continue
          hline m1 $x1 $x2 $yr 0.30
          sr_shape m1 $x1 [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}] $n
          lappend cm1 [list $x1 [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}] $n "" ext]
        }
        if {![info exists STK($sx)] || ![inlist $STK($sx) $yr]} { railstack $sx $yr $n; lappend STK($sx) $yr }
        set ok 1; break
      }
      if {!$ok} { lappend pend [list $inst $n $yr] }
    }
  }
  foreach pe $pend {
    lassign $pe inst n yr
    lassign $PL($inst) cell o x y
    set W $CELLS($cell,W)
    # the neighbour in the band: the nearest cell left or right whose y-range meets this rail
    set best ""; set bd 1e9
    foreach j2 [array names PL] {
      if {$j2 eq $inst} continue
      lassign $PL($j2) c2 o2 x2 y2
      if {$yr < $y2 || $yr > $y2 + $CELLS($c2,hc)} continue
      set d [expr {$x2 >= $x + $W ? $x2 - $x - $W : $x - $x2 - $CELLS($c2,W)}]
      if {$d >= 0.14 && $d < $bd} { set bd $d; set best $j2 }
    }
    if {$best eq ""} { error "strip: no strap and no neighbour for the $n rail of $inst" }
    # (a bridge is checked against the other cells and rail extensions like an extension)
    lassign $PL($best) c2 o2 x2 y2
    set y2r [lindex [xf $o2 $x2 $y2 $CELLS($c2,W) $CELLS($c2,hc) 0 [expr {$n eq "VGND" ? 0.15 : $CELLS($c2,yvp)}]] 1]
    set ga [expr {$x2 >= $x + $W ? $x + $W : $x2 + $CELLS($c2,W)}]; set gb [expr {$x2 >= $x + $W ? $x2 : $x}]
    set b1 [expr {[min $yr $y2r] - 0.15}]; set b2 [expr {[max $yr $y2r] + 0.15}]
    foreach sh $cm1 {
      lassign $sh a1 c1 a2 c2 net pid ii
      if {$ii eq $inst || $ii eq $best} continue
      if {[max [expr {$a1 - $gb}] [expr {$ga - $a2}]] < 0.14 && [max [expr {$c1 - $b2}] [expr {$b1 - $c2}]] < 0.14} { error "strip: the $n rail bridge of $inst meets another shape" }
    }
    R m1 $ga $b1 $gb $b2
    sr_shape m1 $ga $b1 $gb $b2 $n
    lappend cm1 [list $ga $b1 $gb $b2 $n "" ext]
  }
  foreach key [array names ::SRB *,nw] { R nwell {*}$::SRB($key) }
  # ---- supply bars: VGND near the strip bottom, VPWR near its top, over all straps of their net
  set bx0 [expr {[min {*}[lmap s $straps {lindex $s 0}]] - 0.20}]; set bx1 [expr {[max {*}[lmap s $straps {lindex $s 0}]] + 0.20}]
  foreach n {VGND VPWR} yy [list [expr {$Ys + 0.55}] [expr {$Ys + $Hs - 0.55}]] {
    hline m1 $bx0 $bx1 $yy 0.30
    sr_shape m1 $bx0 [expr {$yy - 0.15}] $bx1 [expr {$yy + 0.15}] $n
    foreach s $straps { lassign $s sx sn; if {$sn eq $n} { railstack $sx $yy $n } }
    set DG(bar,$n) [g $yy]
  }
  # ---- the tracks in the strip (drawn with the tracks): through, or ending at the first / last row
  array set PN {A 1 C 0}
  foreach r {A B C} {
    foreach c $COLS($r) {
      lassign $c nm lo up
      set x $TX($r,$nm)
      foreach hf {lo up} {
        set n [expr {$hf eq "lo" ? $lo : $up}]
        if {$n eq ""} continue
        set net [expr {[string match PAC* $n] ? "PAC$PN($r)_[string range $n 3 end]" : ($n eq "WCK" ? "WCK" : "$PFX($r)_$n")}]
        set pid [expr {[string match PB* $n] ? "" : "trk/$net"}]
        if {$lo eq $up} {
          if {$hf eq "up"} continue
          sr_shape m2 [expr {$x - 0.07}] $Ys [expr {$x + 0.07}] [expr {$Ys + $Hs}] $net $pid
        } elseif {[strip_enters $r $n $hf]} {
          if {$hf eq "lo"} { sr_shape m2 [expr {$x - 0.07}] $Ys [expr {$x + 0.07}] $SR(ylo) $net $pid } \
          else { sr_shape m2 [expr {$x - 0.07}] $SR(yhi) [expr {$x + 0.07}] [expr {$Ys + $Hs}] $net $pid }
        }
      }
    }
  }
  # ---- port clocks: met3 from the bottom pin (a pinless column of the region) to a via2 landing at the
  # row of the clock buffer's input
  foreach {ck r inst} {RCLK1 A XCKB1 WCLK B XCKBW RCLK0 C XCKB0} {
    set xr ""
    foreach c $COLS($r) {
      lassign $c nm lo up
      if {!($r eq "B" ? $lo eq "WCK" : [string match PAC* $lo])} continue
      set ok 1
      foreach s $straps { if {abs([lindex $s 0] - $TX($r,$nm)) < 0.63} { set ok 0 } }
      if {$ok} { set xr $TX($r,$nm); break }
    }
    if {$xr eq ""} { error "no pinless column in region $r for $ck (0.63 from the straps)" }
    lassign $PL($inst) cell o x y
    set ya [lindex [xf $o $x $y $CELLS($cell,W) $CELLS($cell,hc) 0 $CELLS($cell,y1)] 1]
    # the landing column: the pin's own when its met2 is free in the strip (a PAC column), else (WCK,
    # which crosses the strip) the next column to the right whose met2 is free there, reached by a
    # met3 step at the landing height
    set xl $xr
    if {$r eq "B"} {
      set xl ""
      foreach c $COLS($r) { lassign $c nm lo up; if {$up eq "" && $TX($r,$nm) > $xr} { set xl $TX($r,$nm); break } }
      if {$xl eq ""} { error "no landing column for $ck" }
      foreach s $straps { if {abs([lindex $s 0] - $xl) < 0.63 || ([lindex $s 0] > $xr && [lindex $s 0] < $xl)} { error "$ck: its met3 step to x = $xl meets a strap" } }
    }
    vline m3 $xr 0 [expr {$ya + 0.165}] 0.30
    if {$xl != $xr} { R m3 [expr {$xr - 0.15}] [expr {$ya - 0.365}] [expr {$xl + 0.165}] [expr {$ya + 0.365}] }
    via2 $xl $ya y
    sr_shape m2 [expr {$xl - 0.14}] [expr {$ya - 0.185}] [expr {$xl + 0.14}] [expr {$ya + 0.185}] $ck land/$ck
    lay::pin $ck m3 [expr {$xr - 0.15}] 0 [expr {$xr + 0.15}] 0.30 [portidx $ck] input clock
    set DG(pin,$ck) [g $xr]; set DG(land,$ck) [list [g $xl] [g $ya]]
  }
  # ---- stubs: met1 at the periphery's heights from x_stub0 to x = XD
  set ys {}
  foreach n $STRIPNETS {
    set yk [expr {$Ys + $PG($n)}]; set wk $PG($n,w)
    # (a router row must overlap the stub and keep 0.14 from every other stub: lines 0.60 apart at least)
    if {$PG($n) < $::SRY0 + 0.15 || $PG($n) > $Hs - $::SRY0 - 0.15} { error "strip line $n at $PG($n) is closer than [expr {$::SRY0 + 0.15}] um to the strip edge" }
    foreach o $ys { if {abs($o - $yk) < 0.60 - 1e-6} { error "strip lines closer than 0.60 um (at [format %.3f [expr {$o - $Ys}]] and $PG($n)): the driver column's router reaches each on its own row" } }
    lappend ys $yk
    hline m1 $SR(xstub0) $XD $yk $wk
    sr_shape m1 $SR(xstub0) [expr {$yk - $wk/2.0}] $XD [expr {$yk + $wk/2.0}] $n stub/$n
    lay::pin $n m1 [expr {$XD - 0.14}] [expr {$yk - $wk/2.0}] $XD [expr {$yk + $wk/2.0}] [portidx $n] output clock
    set DG(stub,$n) [list [g $yk] [g $PG($n)] $wk]
  }
  # ---- route
  sr_mark
  array unset TERMS
  # terminals: the driving pin first (cell outputs, the landings, the tracks of the PA inputs)
  set drv {ckbuf CK pagate PAC halfclk {PCK PCKN} gblpre PREN drvdly Y}
  foreach pid [lsort [array names SRPIN]] {
    if {[regexp {^(trk|end|land|stub)/(.*)$} $pid -> kind net]} {
      set first [expr {$kind eq "land" || ($kind eq "trk" && ([string match *_PA* $net]))}]
    } else {
      lassign [split $pid /] inst pin
      set net [dict get $SINST($inst,nets) $pin]
      set first [expr {$pin in [dict get $drv $SINST($inst,cell)]}]
    }
    if {$first} { set TERMS($net) [linsert [expr {[info exists TERMS($net)] ? $TERMS($net) : {}}] 0 $SRPIN($pid)] } \
    else { lappend TERMS($net) $SRPIN($pid) }
    lappend TNAME($net) $pid
  }
  # short nets first
  set order {}
  foreach net [array names TERMS] {
    if {[llength $TERMS($net)] < 2} continue
    set xs {}; set js {}
    foreach t $TERMS($net) { foreach nd [lrange $t 0 0] { lassign $nd L a b; lappend xs [expr {$L == 1 ? $b : $a}]; lappend js [expr {$L == 1 ? $a : $b}] } }
    lappend order [list $net [expr {[max {*}$xs] - [min {*}$xs] + [max {*}$js] - [min {*}$js]}]]
  }
  # a net that finds no path goes first in the next round (at most SRROUNDS rounds, from scratch)
  set order [lmap e [lsort -integer -index 1 $order] {lindex $e 0}]
  for {set round 1} {$round <= $::SRROUNDS} {incr round} {
    array unset M1; array unset M2; array unset ::VIA; array unset ::JOG
    foreach key [array names ::ORIG] {
      lassign [split $key ,] layer a b
      if {$layer eq "m1"} { set M1($a,$b) $::ORIG($key) } else { set M2($a,$b) $::ORIG($key) }
    }
    set fails {}; set fnets {}
    foreach net $order {
      set r [sr_route $net $TERMS($net)]
      if {$r ne ""} { lappend fails "$net ($r; [join $TNAME($net) { }])"; lappend fnets $net }
    }
    if {![llength $fnets]} break
    set order [concat $fnets [lmap n $order {expr {$n in $fnets ? [continue] : $n}}]]
  }
  set DG(strip,rounds) [min $round $::SRROUNDS]
  sr_draw
  # routed wire per net in the strip (met1 slots x P + met2 slots x RCQ; the cells' own pins not counted)
  foreach key [array names M1] { if {[string index $M1($key) 0] eq "r"} { set n [lindex $M1($key) 1]; set WL($n) [expr {([info exists WL($n)] ? $WL($n) : 0) + $P}] } }
  foreach key [array names M2] { if {[string index $M2($key) 0] eq "r"} { set n [lindex $M2($key) 1]; set WL($n) [expr {([info exists WL($n)] ? $WL($n) : 0) + $RCQ}] } }
  foreach n [array names WL] { set DG(wire,$n) [g $WL($n)] }
  set DG(strip,xstub0) [g $SR(xstub0)]; set DG(strip,hsneed) [g $SR(hsneed)]; set DG(strip,chrows) $SR(chrows)
  if {[llength $fails]} {
    set msg "strip router: [llength $fails] net(s) not routed: [join $fails {; }]"
    # (DRVCOL_KEEP=1: go on and write the unfinished layout, to look at it)
    if {[info exists ::env(DRVCOL_KEEP)] && $::env(DRVCOL_KEEP)} { puts "ERROR: $msg" } else { error $msg }
  }
}

# ---- the column's pins (subckt order) and schematic
proc colpins {} {
  global NW STRIPNETS
  set pins {RCLK0 RCLK1 WCLK}
  foreach p {R0 R1 W} { for {set i 0} {$i < $NW/8} {incr i} { lappend pins ${p}_PA$i }; for {set i 0} {$i < 8} {incr i} { lappend pins ${p}_PB$i } }
  foreach g {RS0 RS1 WWL} { for {set w 0} {$w < $NW} {incr w} { lappend pins ${g}_$w } }
  return [concat $pins $STRIPNETS {VPWR VGND}]
}
proc portidx {n} { global COLPINS; set i [lsearch -exact $COLPINS $n]; if {$i < 0} { error "no column pin $n" }; return [expr {$i+1}] }
# the instances of the macro schematic that are not bit columns (bench/gen_macro.tcl's rules): clock
# buffers, clock-gated PA lines, LBL-half clocks and delay elements, GBL precharge gates, row drivers
proc col_instances {} {
  global NW
  set NPA [expr {$NW/8}]
  set L [list "XCKB0 RCLK0 CK0 CKB0 VPWR VGND ckbuf" "XCKB1 RCLK1 CK1 CKB1 VPWR VGND ckbuf" "XCKBW WCLK WCK WCKB VPWR VGND ckbuf"]
  foreach {p ck pc} {R0 CK0 PAC0 R1 CK1 PAC1} {
    for {set i 0} {$i < $NPA} {incr i} { lappend L "XPG${p}_$i ${p}_PA$i $ck ${pc}_$i VPWR VGND pagate" }
  }
  foreach p {0 1} {
    foreach h {A B} k {0 1} {
      set g0 [expr {$k*$NPA/2}]; set g1 [expr {($k+1)*$NPA/2 - 1}]
      lappend L "XHC$p$h PAC${p}_$g0 PAC${p}_$g1 PCK$p$h PCKN$p$h VPWR VGND halfclk" "XDLY$p$h PCK$p$h CKD$p$h VPWR VGND dly"
    }
    lappend L "XGP$p CK$p PCKN${p}A PCKN${p}B PREN$p VPWR VGND gblpre"
  }
  foreach {p pc rl} {R0 PAC0 RS0 R1 PAC1 RS1 W WCK WWL} {
    for {set w 0} {$w < $NW} {incr w} {
      set ck [expr {$p eq "W" ? $pc : "${pc}_[expr {$w >> 3}]"}]
      lappend L "XRD${p}_$w ${p}_PA[expr {$w >> 3}] ${p}_PB[expr {$w & 7}] $ck ${rl}_$w VPWR VGND rowdrv"
    }
  }
  return $L
}
proc write_schematic {file} {
  global NW netd COLPINS
  set inst [col_instances]
  if {$NW == 32} {
    # the same instances as the macro schematic (all but the bit columns XCOL)
    set f [open $netd/rf32x8_2r1w.sp]; set t [read $f]; close $f
    set ref {}
    foreach l [split $t \n] { if {[regexp {^X} $l] && ![regexp {^XCOL} $l]} { lappend ref [string trim $l] } }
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
set ncell [dict create rowdrv [draw_rowdrv]]
foreach c {ckbuf drvdly pagate halfclk gblpre} {
  cellname create $c; load $c; drc off
  dict set ncell $c [draw_$c]
}
dict for {c n} $ncell { if {$n} { puts "ERROR: leaf cell DRC ($c $n)" } }
if {[info exists env(DRVCOL_STAGE)] && $env(DRVCOL_STAGE) eq "cells"} { quit -noprompt }
load_pgeom
set COLPINS [colpins]
# the stub columns: NSPINE, one more (drvcol 0.35 wider) while the strip router does not get through
set nspine0 $NSPINE
while 1 {
  cellname create drvcol; load drvcol; drc off
  if {![catch {build_drvcol} XD]} break
  if {![string match "strip router:*" $XD] || $NSPINE >= $nspine0 + 3} { error $XD }
  puts "INFO: $XD -- again with [incr NSPINE] stub columns"
  load rowdrv; cellname delete drvcol
}
lay::box 0 0 $XD $DG(H)
property FIXED_BBOX [lmap v [box values] {expr {$v/2}}]
set ncol "-"
if {!([info exists env(DRVCOL_NODRC)] && $env(DRVCOL_NODRC))} { drc on; set ncol [lay::drc_count] }
puts "CELL drvcol W [g $XD] H $DG(H) DRC $ncol WORDS $NW STRIP $PG(src) HSNEED $DG(strip,hsneed)"
save drvcol
gds write drvcol.gds
write_schematic $outd/drvcol.sp
set f [open $outd/drvcol.geom.tcl w]
puts $f "# drvcol geometry (layout/drvcol.tcl, $NW words): um, column frame (origin lower left)"
foreach k {XD H Ys Hs P words} { puts $f [list set dgeom($k) $DG($k)] }
foreach k [lsort [array names DG]] { if {$k ni {XD H Ys Hs P words}} { puts $f [list set dgeom($k) $DG($k)] } }
puts $f [list set dgeom(cell,rowdrv,W) $RG(W)]
foreach c {ckbuf drvdly pagate halfclk gblpre} { puts $f [list set dgeom(cell,$c,W) [g $CELLS($c,W)]]; puts $f [list set dgeom(cell,$c,H) $CELLS($c,H)] }
close $f
quit -noprompt
