# layout/lbl16.tcl -- Magic generator of the 16-word LBL slices lbl16_ckp and lbl16_pk0 (port 0)
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lbl16.tcl
#
# Needs the bitcell generated first (layout/rf_bitcell_2r1w.tcl: rf_bitcell_2r1w.mag and its
# geom.tcl in the same folder). Every W/L is read from the netlists: netlist/lbl_periph.sp (lbl_ckp,
# lbl_pk0), netlist/read_path.sp (nand_merge), netlist/drivers.sp (dly), netlist/rf_bitcell_2r1w.sp
# (pull-up width, to find the bitcell's VPWR riser). Env: RF_LAYOUT_OUT (folder, default build/layout),
# LBL_NETDIR (folder of the netlists, default netlist/).
# Writes dly.mag/.gds, lbl16_ckp.mag/.gds, lbl16_pk0.mag/.gds, lbl16.geom.tcl and prints
#   CELL <name> W <um> H <um> DRC <n> ...
#
# Floorplan (x right, y up; the 16 bitcells occupy 0..W x 0..16H, the periphery sits below y=0, which is
# the side facing the macro's central strip; word 0 is the row next to the periphery):
#   rows       row i is mirrored in Y when i is even, so both slice ends show the bitcell's LBL0/VGND/n-tap
#              edge, and every internal abutment is one the 3x3 bitcell tile already proves.
#   zone       y 0..-0.55: LBL1, WBL and the array VGND (picked up from the bitcells' top-edge li) go from
#              met1 to met2; LBL0 stays on met1 (x = the bitcell's LBL0 track) down to the keeper gates.
#   VPWR rail  met1, y -0.70..-0.90, fed by the bitcell VPWR riser; nwell band from y=-0.5 to below R2.
#   R1         horizontal pdiff, vertical gates: LBL0 | PK1(M) | VPWR | PK2(K2) | LBL0 | PRE(CK) | VPWR
#              (PK0 slice: LBL0 | PK0(M) | VPWR | PRE(CK) | LBL0). hvt keepers and the standard-Vt
#              precharge are >= 0.40 apart (hvtp.4). Both LBL0 contacts meet on an li bar above R1.
#   R2 / R3    the keeper NAND (K2) and the merge NAND (M): pfets (R2, in the nwell) over nfets (R3), four
#              shared vertical gates CKD, LBL0, LBL0, LBLX; poly contacts in the R2-R3 gap in two staggered
#              levels, K2 and M cross the gap on li.
#   rails      met1 VGND (over R3), CK, CKD; full width so that slices mirrored in X share them.
#   verticals  met2: CKD, LBL1, VGND, WBL, CK, M, LBLX, VPWR (x = W, shared with the mirrored neighbour).
#   straps     the bitcells' met3 VGND / VPWR straps (layout/rf_bitcell_2r1w.tcl) tie all 16 rows' rails;
#              they continue below y=0 and land with a via2 on the VGND and VPWR met2 verticals.
#   dly        the delay element is its own cell `dly` (its inverters in one row, wider than the column),
#              placed below the rails; in the macro one serves the 8 bits of a port.
#   taps       n-tap beside R1 (and the bitcells' own), p-tap beside R3, taps in dly: every diffusion of
#              the periphery is within ~3 um of a tap.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
namespace import -force lay::R lay::C lay::g

set root $lay::root
set outd [file normalize [expr {[info exists env(RF_LAYOUT_OUT)] ? $env(RF_LAYOUT_OUT) : "$root/build/layout"}]]
set netd [file normalize [expr {[info exists env(LBL_NETDIR)] ? $env(LBL_NETDIR) : "$root/netlist"}]]
file mkdir $outd
if {![file readable $outd/rf_bitcell_2r1w.geom.tcl]} { error "$outd/rf_bitcell_2r1w.geom.tcl missing: run layout/rf_bitcell_2r1w.tcl first" }
source $outd/rf_bitcell_2r1w.geom.tcl
set Wc $geom(Wc); set H $geom(H)
proc max {args} { return [tcl::mathfunc::max {*}$args] }
proc min {args} { return [tcl::mathfunc::min {*}$args] }

# ------------------------------------------------------------------ devices from the schematics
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
    dict set r $n [list $w $l]
  }
  return $r
}
set PF sky130_fd_pr__pfet_01v8; set PH sky130_fd_pr__pfet_01v8_hvt; set NF sky130_fd_pr__nfet_01v8
set D(ckp) [devs_of $netd/lbl_periph.sp lbl_ckp [list \
  XPRE "LBL CK VPWR $PF" XPK1 "LBL KG VPWR $PH" XPK2 "LBL K2 VPWR $PH" \
  XKNP1 "K2 LBL VPWR $PH" XKNP2 "K2 CKD VPWR $PH" XKNN1 "K2 LBL KN $NF" XKNN2 "KN CKD VGND $NF"]]
set D(pk0) [devs_of $netd/lbl_periph.sp lbl_pk0 [list XPRE "LBL CK VPWR $PF" XPK0 "LBL KG VPWR $PH"]]
set D(nand) [devs_of $netd/read_path.sp nand_merge [list \
  XP1 "M LBLA VPWR $PH" XP2 "M LBLB VPWR $PH" XN1 "M LBLA MN $NF" XN2 "MN LBLB VGND $NF"]]
# the delay element's stage count (even) from the netlist: inverter pairs in one row
set NST [llength [lsearch -all -inline [dict keys [lay::spice_devices $netd/drivers.sp dly]] XP*]]
if {$NST < 2 || $NST % 2} { error "dly: $NST stages, the generator draws an even count" }
set dexp {}
set prev A
for {set i 1} {$i <= $NST} {incr i} {
  set o [expr {$i == $NST ? "Y" : "D$i"}]
  lappend dexp XP$i "$o $prev VPWR $PF" XN$i "$o $prev VGND $NF"
  set prev $o
}
set D(dly) [devs_of $netd/drivers.sp dly $dexp]
proc W {set n} { global D; return [lindex [dict get $D($set) $n] 0] }
proc L {set n} { global D; return [lindex [dict get $D($set) $n] 1] }
proc sameL {args} {
  set ls {}; foreach {s n} $args { lappend ls [L $s $n] }
  if {[llength [lsort -unique $ls]] != 1} { error "devices {$args} share one poly line: L must be equal ($ls)" }
  return [lindex $ls 0]
}
# bitcell VPWR riser x (the pull-up contact column of layout/rf_bitcell_2r1w.tcl)
set bdev [lay::spice_devices $netd/rf_bitcell_2r1w.sp rf_bitcell_2r1w]
set px [expr {$geom(pL) + min([lindex [dict get $bdev XPU1] 5], [lindex [dict get $bdev XPU2] 5])/2.0}]

# ------------------------------------------------------------------ drawing helpers (um)
set lic 0.17
# diffusion contact centred at (cx, cy), li pad extended 0.08 along $dir (x|y)
proc dcon {type cx cy {dir y}} {
  C $type $cx $cy
  if {$dir eq "y"} { R li [expr {$cx-0.085}] [expr {$cy-0.165}] [expr {$cx+0.085}] [expr {$cy+0.165}] } \
  else { R li [expr {$cx-0.165}] [expr {$cy-0.085}] [expr {$cx+0.165}] [expr {$cy+0.085}] }
}
# poly contact centred at (cx, cy): poly pad 0.05 along x, 0.08 along y; li pad 0.08 along y
proc pcon {cx cy} {
  R poly [expr {$cx-0.135}] [expr {$cy-0.165}] [expr {$cx+0.135}] [expr {$cy+0.165}]
  C pc $cx $cy
  R li [expr {$cx-0.085}] [expr {$cy-0.165}] [expr {$cx+0.085}] [expr {$cy+0.165}]
}
# li -> met1 (pad 0.26 x 0.32)
proc mc {cx cy} { C mcon $cx $cy; R m1 [expr {$cx-0.13}] [expr {$cy-0.16}] [expr {$cx+0.13}] [expr {$cy+0.16}] }
# met1 -> met2 (pads 0.26 x 0.32 on both)
proc v1 {cx cy} {
  C v1 $cx $cy 0.26
  R m1 [expr {$cx-0.13}] [expr {$cy-0.16}] [expr {$cx+0.13}] [expr {$cy+0.16}]
  R m2 [expr {$cx-0.13}] [expr {$cy-0.16}] [expr {$cx+0.13}] [expr {$cy+0.16}]
}
proc hwire {layer x1 x2 y {w 0.14}} { R $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vwire {layer x y1 y2 {w 0.14}} { R $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# a gate: poly from y1 to y2 at x1..x2; hvt gates get the pfethvt type on the crossing with diffusion
proc gate {x1 x2 y1 y2 {hvt 0} {dy1 0} {dy2 0}} {
  R poly $x1 $y1 $x2 $y2
  if {$hvt} { R pfethvt $x1 $dy1 $x2 $dy2 }
}
proc tap {type cx cy} {
  set sd [expr {$type eq "nsc" ? "nsd" : "psd"}]
  R $sd [expr {$cx-0.125}] [expr {$cy-0.205}] [expr {$cx+0.125}] [expr {$cy+0.205}]
  dcon $type $cx $cy y
}
# strip: lay out regions along x from x0; items {c NAME len} (contacted, contact centred, len = region
# length) / {g NAME L} (gate) / {u len} (uncontacted) / {b len} (diffusion break). Returns a dict
# NAME -> {x1 x2} (gates) or {cx} (contacts); key "end" is the last x.
proc strip {x0 items} {
  set x $x0; set r [dict create]
  foreach it $items {
    lassign $it k n v
    switch $k {
      c { dict set r $n [lay::g [expr {$x + $v/2.0}]]; set x [expr {$x + $v}] }
      g { dict set r $n [list $x [expr {$x + $v}]]; set x [expr {$x + $v}] }
      u - b { set x [expr {$x + $n}] }
    }
  }
  dict set r end $x
  return $r
}
set cend 0.29  ;# end contact region: 0.055 gate space + 0.17 + 0.06 enclosure (+ grid)
set cmid 0.28  ;# contact between two gates
set dsp  0.27  ;# diffusion spacing


# ------------------------------------------------------------------ the delay element (own cell `dly`)
# One row of NST/2 inverter pairs; pair = OUTa | g(IN) | supply | g(OUTa) | OUTb, pairs 0.27 apart.
# N row at the bottom over the VGND rail, P row on top under the VPWR rail (met1). Poly contacts in the
# N-P gap on two levels: upper = input of a pair's first inverter (reached on met1 from the previous
# pair's output), lower = its second inverter (li from OUTa). A and Y come out on met2 stubs at the top.
proc draw_dly {} {
  global cend cmid dsp dg NST
  # each inverter's pfet and nfet share one poly line (one L per stage; the last stage, the CKD driver, may
  # have another L and wider devices: the rows take the widest device)
  for {set i 1} {$i <= $NST} {incr i} { set Ls($i) [sameL dly XP$i dly XN$i] }
  set cout 0.35                          ;# output end region (room for the input contact beside it)
  set yvg 0.15                           ;# VGND rail centre (met1 0.30 wide)
  set ynb 0.45
  set wnmax 0; set wpmax 0
  for {set i 1} {$i <= $NST} {incr i} { set wnmax [max $wnmax [W dly XN$i]]; set wpmax [max $wpmax [W dly XP$i]] }
  set ynt [expr {$ynb + $wnmax}]
  set ylo [expr {$ynt + 0.30}]
  set yhi [expr {$ylo + 0.50}]
  set ypb [expr {$yhi + 0.085 + 0.235}]
  set ypt [expr {$ypb + $wpmax}]
  set yvp [expr {$ypt + 0.30}]
  set ytop [expr {$yvp + 0.15}]
  set ync [expr {$ynt - 0.21}]; set ypc [expr {$ypb + 0.21}]   ;# contact rows
  # the last pair sits far enough right that Y's met2 riser clears the slice's VPWR met2 at the column
  # edge (x = Wc) and the verticals left of it: a dry run of the pair positions first
  global Wc
  set x 0.30
  for {set p 0} {$p < $NST/2} {incr p} {
    set a [expr {2*$p+1}]; set b [expr {2*$p+2}]
    set cm [expr {abs([W dly XN$a]-[W dly XN$b]) > 1e-9 || abs([W dly XP$a]-[W dly XP$b]) > 1e-9 ? 0.53 : $cmid}]
    set co [expr {$Ls($b) < 0.25 - 1e-9 ? 0.46 : $cout}]
    set s [strip $x [list [list c oa $cout] [list g ga $Ls($a)] [list c sup $cm] [list g gb $Ls($b)] [list c ob $co]]]
    set ylast [dict get $s ob]
    set x [expr {[dict get $s end] + $dsp}]
  }
  # the extra room goes before the last pair (A's riser stays left, clear of the LBL1/WBL tracks)
  set xextra [lay::g [expr {max(0.0, $Wc + 0.40 - $ylast)}]]
  set x 0.30; set prevout ""
  for {set p 0} {$p < $NST/2} {incr p} {
    if {$p == $NST/2 - 1} { set x [expr {$x + $xextra}] }
    set a [expr {2*$p+1}]; set b [expr {2*$p+2}]
    # a pair of unequal widths (the CKD driver after a chain stage): the width step sits mid-way in a supply
    # region wide enough that each gate keeps 0.25 of its own diffusion (poly.7); a gate shorter than 0.25
    # gets a wider output region, so that OUTb's li column stays 0.17 from its input contact (li.3)
    set cm [expr {abs([W dly XN$a]-[W dly XN$b]) > 1e-9 || abs([W dly XP$a]-[W dly XP$b]) > 1e-9 ? 0.53 : $cmid}]
    set co [expr {$Ls($b) < 0.25 - 1e-9 ? 0.46 : $cout}]
    set s [strip $x [list [list c oa $cout] [list g ga $Ls($a)] [list c sup $cm] [list g gb $Ls($b)] [list c ob $co]]]
    lassign [dict get $s ga] ga1 ga2; lassign [dict get $s gb] gb1 gb2
    set xe [dict get $s end]
    # diffusion: each device covers its source/drain regions
    R ndiff $x [expr {$ynt - [W dly XN$a]}] [expr {($ga2+$gb1)/2}] $ynt
    R ndiff [expr {($ga2+$gb1)/2}] [expr {$ynt - [W dly XN$b]}] $xe $ynt
    R pdiff $x $ypb [expr {($ga2+$gb1)/2}] [expr {$ypb + [W dly XP$a]}]
    R pdiff [expr {($ga2+$gb1)/2}] $ypb $xe [expr {$ypb + [W dly XP$b]}]
    foreach {g1 g2} [list $ga1 $ga2 $gb1 $gb2] { R poly $g1 [expr {$ynb - 0.13}] $g2 [expr {$ypt + 0.13}] }
    # contacts: outputs joined P-N by an li column, supplies to the rails
    foreach k {oa ob} {
      set cx [dict get $s $k]
      dcon ndc $cx $ync; dcon pdc $cx $ypc
      R li [expr {$cx-0.085}] $ync [expr {$cx+0.085}] $ypc
    }
    set cx [dict get $s sup]
    dcon ndc $cx $ync; dcon pdc $cx $ypc
    R li [expr {$cx-0.085}] $yvg [expr {$cx+0.085}] $ync; mc $cx $yvg
    R li [expr {$cx-0.085}] $ypc [expr {$cx+0.085}] $yvp; mc $cx $yvp
    # first inverter's input: poly contact right of its gate (upper level)
    set xa [expr {[dict get $s oa] + 0.085 + 0.17 + 0.085}]
    pcon $xa $yhi
    # second inverter's input: contact left-shifted on its gate (lower level), li from OUTa
    set xb [expr {$gb1 + 0.07}]
    pcon $xb $ylo
    R li [expr {[dict get $s oa]-0.085}] [expr {$ylo-0.085}] $xb [expr {$ylo+0.085}]
    mc $xa $yhi
    if {$prevout ne ""} {
      mc $prevout $yhi
      R m1 [expr {$prevout-0.13}] [expr {$yhi-0.13}] [expr {$xa+0.13}] [expr {$yhi+0.13}]
    } else { set xA $xa }
    set prevout [dict get $s ob]
    set x [expr {$xe + $dsp}]
  }
  # taps at the right end
  set xt [expr {$x + 0.05 + 0.125}]
  tap nsc $xt $ypc; R li [expr {$xt-0.085}] $ypc [expr {$xt+0.085}] $yvp; mc $xt $yvp
  tap psc $xt $ync; R li [expr {$xt-0.085}] $yvg [expr {$xt+0.085}] $ync; mc $xt $yvg
  set Wd [expr {$xt + 0.125 + 0.30}]
  R nwell 0 [expr {$ypb - 0.18 - 0.10}] $Wd [expr {$ytop + 0.05}]
  hwire m1 0 $Wd $yvg 0.30
  hwire m1 0 $Wd $yvp 0.30
  # A and Y on met2 up to the top edge
  mc $prevout $yhi
  foreach {n xx} [list A $xA Y $prevout] {
    v1 $xx $yhi
    vwire m2 $xx $yhi $ytop
  }
  lay::pin A m2 [expr {$xA-0.07}] [expr {$ytop-0.14}] [expr {$xA+0.07}] $ytop 1 input signal
  lay::pin Y m2 [expr {$prevout-0.07}] [expr {$ytop-0.14}] [expr {$prevout+0.07}] $ytop 2 output signal
  lay::pin VPWR m1 1.0 [expr {$yvp-0.07}] 1.14 [expr {$yvp+0.07}] 3 inout power
  lay::pin VGND m1 1.0 [expr {$yvg-0.07}] 1.14 [expr {$yvg+0.07}] 4 inout ground
  array set dg [list W $Wd H $ytop xA $xA xY $prevout yvg $yvg yvp $yvp]
}

# ------------------------------------------------------------------ the slice
# kind: ckp | pk0
proc draw_slice {kind} {
  global cend cmid dsp geom Wc H px dg sg
  set cell lbl16_$kind
  # ---- R1: precharge and keepers, horizontal pdiff (top at y1t), vertical gates
  set LPRE [L $kind XPRE]
  if {$kind eq "ckp"} {
    set r1 [list [list c LBL0a $cend] [list g PK1 [L ckp XPK1]] [list c VPWRa $cmid] [list g PK2 [L ckp XPK2]] \
                 [list c LBL0b 0.40] [list g PRE $LPRE] [list c VPWRb $cend]]
    set r1dev {PK1 XPK1 1 PK2 XPK2 1 PRE XPRE 0}
  } else {
    set r1 [list [list c LBL0a $cend] [list g PK0 [L pk0 XPK0]] [list c VPWRa 0.40] [list g PRE $LPRE] [list c LBL0b $cend]]
    set r1dev {PK0 XPK0 1 PRE XPRE 0}
  }
  set x1 [expr {$geom(ax) - 0.085 - 0.06}]          ;# LBL0a contact under the LBL0 met1 track
  set s1 [strip $x1 $r1]
  set y1t -1.10
  set w1max 0; foreach {g n hv} $r1dev { set w1max [max $w1max [W $kind $n]] }
  set y1b [expr {$y1t - $w1max}]
  set y1c [expr {$y1t - 0.21}]
  set yr1 [expr {$y1b - 0.235 - 0.085}]               ;# poly-contact row 1 (PRE, PK2)
  set yr2 [expr {$yr1 - 0.51}]                       ;# row 2 (PK1 / PK0) + the M met1 line
  # ---- R2 / R3 gate columns (shared by the pfets above and the nfets below)
  if {$kind eq "ckp"} {
    set Lckd [sameL ckp XKNP2 ckp XKNN2]; set Llba [sameL ckp XKNP1 ckp XKNN1]
  } else { set Lckd [L nand XP1]; set Llba [L nand XP1] }
  set Llbb [sameL nand XP1 nand XN1]; set Llbx [sameL nand XP2 nand XN2]
  set xs 0.85
  set s2 [strip $xs [list [list c V0 $cend] [list g CKD $Lckd] [list c K2 $cmid] [list g LBa $Llba] \
                          [list c V1 [expr {2*$cend+$dsp}]] [list g LBb $Llbb] [list c M $cmid] [list g LBX $Llbx] [list c V2 $cend]]]
  foreach k {CKD LBa LBb LBX} { lassign [dict get $s2 $k] G($k,1) G($k,2) }
  set xend2 [dict get $s2 end]
  if {$kind eq "ckp"} {
    set wK [max [W ckp XKNP1] [W ckp XKNP2]]; set wKn [max [W ckp XKNN1] [W ckp XKNN2]]
  } else { set wK 0; set wKn 0 }
  set wM [max [W nand XP1] [W nand XP2]]; set wMn [max [W nand XN1] [W nand XN2]]
  set wlow [expr {$kind eq "ckp" ? min([W ckp XKNP1],[W ckp XKNP2],[W nand XP1],[W nand XP2]) : min([W nand XP1],[W nand XP2])}]
  # R2 bottom: below the row-2 contact (K2-NAND part) and the row-1 contact (tall part)
  set y2b [min [expr {$yr2 - 0.165 - 0.21 - 0.13 - $wK}] [expr {$yr1 - 0.165 - 0.21 - 0.13 - $wM}]]   ;# poly ends 0.21 from the pads
  set y2c [expr {$y2b + 0.21}]; set y2c2 [expr {$y2b + $wM - 0.21}]
  set ya [expr {$y2b - 0.235 - 0.085}]                ;# level a poly contacts (CKD, LBLX)
  set yc [expr {$ya - 0.33 - 0.17}]                  ;# level c poly contacts (LBL0)
  set yb [expr {$yc - 0.165 - 0.17 - 0.085}]         ;# level b li jogs (K2, M)
  set y3t [expr {$yb - 0.05}]
  set y3c [expr {$y3t - 0.21}]; set y3c2 [expr {$y3t - $wMn + 0.21}]
  set y3b [expr {$y3t - max($wKn,$wMn)}]
  set yckd [expr {$y3c - 0.15 - 0.14 - 0.26}]
  set yck [expr {$yckd - 0.50}]
  set ypb [expr {$yck - 0.30}]
  set ydly [expr {$ypb - 0.25}]                      ;# top of the dly cell
  set yv -0.42                                       ;# zone vias
  set yrail -0.85                                    ;# VPWR rail centre (met1 0.20)

  cellname create $cell
  load $cell
  drc off
  # ---- the 16 bitcells
  for {set i 0} {$i < 16} {incr i} {
    if {$i % 2 == 0} { getcell rf_bitcell_2r1w v child 0 0 parent 0um [g [expr {($i+1)*$H}]]um } \
    else             { getcell rf_bitcell_2r1w 0 child 0 0 parent 0um [g [expr {$i*$H}]]um }
  }
  # ---- wells and taps
  R nwell 0 [expr {$y2b - 0.18}] $Wc -0.50
  R nwell [expr {$geom(pL) - 0.18}] -0.50 $Wc -0.30
  set xnt [expr {$Wc - 0.31}]
  tap nsc $xnt $y1c; mc $xnt $y1c
  set xpt 0.45
  tap psc $xpt $y3c; mc $xpt $y3c

  # ---- zone: array nets onto the periphery's layers
  vwire m1 $geom(ax) $yr2 0                          ;# LBL0 track continues (to level c, below)
  foreach x [list $geom(cx) $geom(bx)] {                ;# LBL1, WBL: met1 -> met2
    vwire m1 $x [expr {$yv-0.16}] 0; v1 $x $yv
  }
  set xvgm [expr {$geom(nL) + 0.195}]                 ;# mcon on the bitcells' top-edge VGND li
  set xvg $geom(x_vg3)                                ;# = the bitcell's met3 VGND strap (LBL1-WBL gap)
  C mcon $xvgm 0; R m1 [expr {$xvgm-0.115}] -0.145 [expr {$xvgm+0.115}] 0.145
  R m1 [expr {$xvg-0.13}] [expr {$yv-0.16}] [expr {$xvg+0.13}] 0; R m1 [expr {$xvgm-0.115}] -0.145 [expr {$xvg+0.13}] 0
  v1 $xvg $yv
  R m1 [expr {$px-0.115}] $yrail [expr {$px+0.115}] 0   ;# bitcell VPWR riser down to the rail
  R m1 0.80 [expr {$yrail-0.10}] $Wc [expr {$yrail+0.10}]
  v1 $Wc $yrail
  vwire m2 $Wc [expr {$kind eq "ckp" ? $ydly - 0.30 : $yrail - 0.16}] 0.07   ;# VPWR met2 (x = W, shared), touches the array rail
  # the bitcells' met3 supply straps (VGND at xvg, VPWR at x = W) run on into the zone and land with a
  # via2 on the periphery's VGND / VPWR met2 verticals (every row's rails are on the straps)
  R m3 [expr {$xvg-0.165}] -1.165 [expr {$xvg+0.165}] 0
  R m2 [expr {$xvg-0.14}] -1.185 [expr {$xvg+0.14}] -0.815; C v2 $xvg -1.0 0.28
  R m3 [expr {$Wc-0.165}] -0.615 [expr {$Wc+0.165}] 0
  R m2 [expr {$Wc-0.14}] [expr {$yrail-0.16}] [expr {$Wc+0.14}] -0.14; C v2 $Wc -0.45 0.28   ;# one m2 block from the rail via1 to row 0's via2 pad

  # ---- R1
  foreach {gn n hv} $r1dev {
    lassign [dict get $s1 $gn] a b
    set w [W $kind $n]
    # diffusion over the gate and up to 0.285 of each side region
    R pdiff [expr {$a - min(0.285, $a - $x1)}] [expr {$y1t - $w}] [expr {$b + min(0.285, [dict get $s1 end] - $b)}] $y1t
    set R1G($gn) [list $a $b]
  }
  # side regions fully covered where they are short
  R pdiff $x1 [expr {$y1t - 0.42}] [dict get $s1 end] $y1t
  foreach {gn n hv} $r1dev {
    lassign $R1G($gn) a b
    set w [W $kind $n]
    set ybot [expr {$gn eq "PRE" ? $yr1 - 0.165 : $yr2 - 0.165}]
    if {$gn eq "PK2"} { set ybot [expr {$yr1 - 0.165}] }
    gate $a $b $ybot [expr {$y1t + 0.13}] $hv [expr {$y1t - $w}] $y1t
  }
  # contacts: LBL0 on an li bar above R1, VPWR straight up to the rail
  set ybar [expr {$y1c + 0.165 + 0.17 + 0.085}]
  foreach k {LBL0a LBL0b VPWRa VPWRb} {
    if {![dict exists $s1 $k]} continue
    set cx [dict get $s1 $k]
    dcon pdc $cx $y1c
    if {[string match LBL0* $k]} { R li [expr {$cx-0.085}] $y1c [expr {$cx+0.085}] [expr {$ybar+0.085}] } \
    else { mc $cx $y1c; R m1 [expr {$cx-0.13}] $y1c [expr {$cx+0.13}] $yrail }
  }
  R li [expr {[dict get $s1 LBL0a]-0.085}] [expr {$ybar-0.085}] [expr {[dict get $s1 LBL0b]+0.085}] [expr {$ybar+0.085}]
  mc $geom(ax) $ybar
  # R1 gate contacts
  lassign $R1G(PRE) a b
  set xpre [expr {($a+$b)/2}]
  pcon $xpre $yr1; mc $xpre $yr1
  set xck 2.62
  R m1 [expr {$xpre-0.13}] [expr {$yr1-0.13}] [expr {$xck+0.13}] [expr {$yr1+0.13}]
  v1 $xck $yr1
  set kg [expr {$kind eq "ckp" ? "PK1" : "PK0"}]
  lassign $R1G($kg) a b
  set xkg [expr {($a+$b)/2}]
  pcon $xkg $yr2; mc $xkg $yr2
  if {$kind eq "ckp"} {
    lassign $R1G(PK2) a b
    set xk2 [expr {$a + 0.135}]
    pcon $xk2 $yr1
    set xK2 [dict get $s2 K2]
    # (the bar covers the contact's li pad down to its lower end: no notch beside the K2 column)
    R li [expr {$xK2-0.085}] [expr {$yr1-0.165}] [expr {$xk2+0.085}] [expr {$yr1+0.085}]
    R li [expr {$xK2-0.085}] $y2c [expr {$xK2+0.085}] [expr {$yr1+0.085}]   ;# K2 column R2 -> PK2
  }
  # M line (row 2): keeper gate, R2 M column, M met2
  set xM [dict get $s2 M]
  set xm2 3.04
  R m1 [expr {$xkg-0.13}] [expr {$yr2-0.07}] [expr {$xm2+0.13}] [expr {$yr2+0.07}]
  R li [expr {$xM-0.085}] $y2c [expr {$xM+0.085}] [expr {$yr2+0.085}]
  mc $xM $yr2
  v1 $xm2 $yr2

  # ---- R2 (pfets, bottom-aligned at y2b) and R3 (nfets, top-aligned at y3t)
  set nand {LBb XP1 XN1 LBX XP2 XN2}
  if {$kind eq "ckp"} { set kn {CKD XKNP2 XKNN2 LBa XKNP1 XKNN1} } else { set kn {} }
  foreach {k pn nn} $kn {
    lassign [list $G($k,1) $G($k,2)] a b
    R pdiff [expr {$a - 0.28}] $y2b [expr {$b + ($k eq "LBa" ? 2*$cend+$dsp : 0.28)}] [expr {$y2b + [W ckp $pn]}]
    R ndiff [expr {$a - ($k eq "CKD" ? $cend : 0.28)}] [expr {$y3t - [W ckp $nn]}] [expr {$b + ($k eq "LBa" ? $cend : 0.28)}] $y3t
    R pfethvt $a $y2b $b [expr {$y2b + [W ckp $pn]}]
    R poly $a [expr {$y3t - [W ckp $nn] - 0.13}] $b [expr {$y2b + [W ckp $pn] + 0.13}]
  }
  foreach {k pn nn} $nand {
    lassign [list $G($k,1) $G($k,2)] a b
    R pdiff [expr {$a - ($k eq "LBb" ? $cend : 0.28)}] $y2b [expr {$b + ($k eq "LBX" ? $cend : 0.28)}] [expr {$y2b + [W nand $pn]}]
    R ndiff [expr {$a - ($k eq "LBb" ? $cend : 0.28)}] [expr {$y3t - [W nand $nn]}] [expr {$b + ($k eq "LBX" ? $cend : 0.28)}] $y3t
    R pfethvt $a $y2b $b [expr {$y2b + [W nand $pn]}]
    R poly $a [expr {$y3t - [W nand $nn] - 0.13}] $b [expr {$y2b + [W nand $pn] + 0.13}]
  }
  # R2 contacts
  set xV1a [expr {$G(LBa,2) + 0.055 + 0.085}]        ;# VPWR next to KNP1 (0.42 part)
  set xV1b [expr {$G(LBb,1) - 0.055 - 0.085}]        ;# VPWR next to P1 (tall part)
  set xV0 [dict get $s2 V0]; set xV2 [dict get $s2 V2]
  set vp [list $xV1b $xV2]
  if {$kind eq "ckp"} { lappend vp $xV0 $xV1a }
  foreach cx $vp { dcon pdc $cx $y2c; mc $cx $y2c }
  foreach cx [list $xV1b $xV2 $xM] { dcon pdc $cx $y2c2; R li [expr {$cx-0.085}] $y2c [expr {$cx+0.085}] $y2c2 }
  dcon pdc $xM $y2c
  set xbar0 [expr {$kind eq "ckp" ? $xV0 - 0.13 : $xV1b - 0.13}]
  R m1 $xbar0 [expr {$y2c-0.13}] [expr {$Wc-0.21}] [expr {$y2c+0.13}]      ;# VPWR bar over R2
  R m1 [expr {$Wc-0.41}] $y2c $Wc $yrail                     ;# ... up to the rail
  if {$kind eq "ckp"} { dcon pdc [dict get $s2 K2] $y2c }
  # R3 contacts
  set xG0 [expr {$G(CKD,1) - 0.055 - 0.085}]
  set xK2n [expr {$G(LBa,2) + 0.055 + 0.085}]
  set xMn [expr {$G(LBb,1) - 0.055 - 0.085}]
  set xG1 [expr {$G(LBX,2) + 0.055 + 0.085}]
  set gn [list $xG1]; if {$kind eq "ckp"} { lappend gn $xG0 }
  foreach cx $gn { dcon ndc $cx $y3c; mc $cx $y3c }
  foreach cx [list $xG1 $xMn] { dcon ndc $cx $y3c2; R li [expr {$cx-0.085}] $y3c2 [expr {$cx+0.085}] $y3c }
  dcon ndc $xMn $y3c
  R m1 0 [expr {$y3c-0.15}] $Wc [expr {$y3c+0.15}]                          ;# VGND rail over R3
  v1 $xvg $y3c
  # li jogs at level b: M (R2 column -> R3 contact), K2 likewise
  R li [expr {$xMn-0.085}] [expr {$yb-0.085}] [expr {$xM+0.085}] [expr {$yb+0.085}]
  R li [expr {$xM-0.085}] [expr {$yb-0.085}] [expr {$xM+0.085}] $y2c
  R li [expr {$xMn-0.085}] $y3c [expr {$xMn+0.085}] [expr {$yb+0.085}]
  if {$kind eq "ckp"} {
    dcon ndc $xK2n $y3c
    R li [expr {$xK2-0.085}] [expr {$yb-0.085}] [expr {$xK2n+0.085}] [expr {$yb+0.085}]
    R li [expr {$xK2-0.085}] [expr {$yb-0.085}] [expr {$xK2+0.085}] $y2c
    R li [expr {$xK2n-0.085}] $y3c [expr {$xK2n+0.085}] [expr {$yb+0.085}]
  }
  # gate contacts: level a (CKD left-shifted, LBLX right-shifted), level c (LBL0)
  set xlx [expr {$G(LBX,2) + 0.12}]
  pcon $xlx $ya; R poly $G(LBX,1) [expr {$ya-0.165}] $xlx [expr {$ya+0.165}]
  mc $xlx $ya
  set xlx2 3.40
  R m1 [expr {$xlx-0.13}] [expr {$ya-0.13}] [expr {$xlx2+0.13}] [expr {$ya+0.13}]
  v1 $xlx2 $ya
  set xl1 [expr {$G(LBb,1) - 0.14}]
  pcon $xl1 $yc; R poly $xl1 [expr {$yc-0.165}] $G(LBb,2) [expr {$yc+0.165}]
  mc $xl1 $yc
  set lbl0end [expr {$xl1+0.13}]
  if {$kind eq "ckp"} {
    set xckd [expr {$G(CKD,1) - 0.12}]
    pcon $xckd $ya; R poly $xckd [expr {$ya-0.165}] $G(CKD,2) [expr {$ya+0.165}]
    mc $xckd $ya; v1 $xckd $ya
    vwire m2 $xckd [expr {$yckd-0.16}] $ya
    v1 $xckd $yckd
    set xl0 [expr {$G(LBa,2) + 0.12}]
    pcon $xl0 $yc; R poly $G(LBa,1) [expr {$yc-0.165}] $xl0 [expr {$yc+0.165}]
    mc $xl0 $yc
  }
  # LBL0 met1: the track down to level c, then across to the contacts
  vwire m1 $geom(ax) [expr {$yc-0.07}] $yr2
  R m1 [expr {$geom(ax)-0.07}] [expr {$yc-0.07}] $lbl0end [expr {$yc+0.07}]
  # ---- rails and verticals
  set xdY [expr {$dg(xY)}]; set xdA [expr {$dg(xA)}]
  if {$kind eq "ckp"} { R m1 0 [expr {$yckd-0.10}] [expr {max($Wc, $xdY+0.13)}] [expr {$yckd+0.10}] }   ;# CKD rail
  R m1 0 [expr {$yck-0.10}] $Wc [expr {$yck+0.10}]                             ;# CK rail
  vwire m2 $xck [expr {$yck-0.16}] $yr1; v1 $xck $yck
  foreach x [list $geom(cx) $geom(bx)] { vwire m2 $x $ypb $yv }               ;# LBL1, WBL
  if {$kind eq "ckp"} {
    vwire m2 $xvg [expr {$ydly + $dg(yvg) - $dg(H) - 0.16}] $yv             ;# VGND down to dly
    v1 $xvg [expr {$ydly + $dg(yvg) - $dg(H)}]
    # (pads 0.32 along x, 0.26 along y: inside dly's 0.30 VPWR rail, no notch with its supply contacts)
    set yvv [expr {$ydly + $dg(yvp) - $dg(H)}]
    C v1 $Wc $yvv 0.26
    foreach l {m1 m2} { R $l [expr {$Wc-0.16}] [expr {$yvv-0.13}] [expr {$Wc+0.16}] [expr {$yvv+0.13}] }
  } else { vwire m2 $xvg [expr {$y3c - 0.16}] $yv }
  vwire m2 $xm2 $ypb $yr2
  vwire m2 $xlx2 $ypb $ya
  # dly below, its A to CK, Y to CKD
  if {$kind eq "ckp"} {
    getcell dly 0 child 0 0 parent 0um [g [expr {$ydly - $dg(H)}]]um
    vwire m2 $xdA [expr {$ydly - 0.2}] $yck; v1 $xdA $yck
    vwire m2 $xdY [expr {$ydly - 0.2}] $yckd; v1 $xdY $yckd
  }
  # ---- pins (order = netlist/lbl16.sp subckt line)
  set k 0
  foreach n {RS0 RS1 WWL} {
    set yl [dict get {RS0 y_rs0 RS1 y_rs1 WWL y_wwl} $n]
    for {set i 0} {$i < 16} {incr i} {
      set yy [expr {$i % 2 == 0 ? ($i+1)*$H - $geom($yl) : $i*$H + $geom($yl)}]
      set xx [expr {$Wc/2}]
      R m2 [expr {$xx-0.07}] [expr {$yy-0.07}] [expr {$xx+0.07}] [expr {$yy+0.07}]
      lay::pin ${n}_$i m2 [expr {$xx-0.07}] [expr {$yy-0.07}] [expr {$xx+0.07}] [expr {$yy+0.07}] [incr k] input signal
    }
  }
  proc endpin {n x y k cls} { lay::pin $n m2 [expr {$x-0.07}] $y [expr {$x+0.07}] [expr {$y+0.14}] $k $cls signal }
  endpin WBL $geom(bx) $ypb [incr k] input
  endpin LBL1 $geom(cx) $ypb [incr k] inout
  lay::pin CK m1 0.10 [expr {$yck-0.07}] 0.24 [expr {$yck+0.07}] [incr k] input signal
  endpin LBLX $xlx2 $ypb [incr k] input
  endpin M $xm2 $ypb [incr k] output
  lay::pin LBL0 m1 [expr {$geom(ax)-0.07}] -0.40 [expr {$geom(ax)+0.07}] -0.26 [incr k] inout signal
  lay::pin VPWR m1 1.0 [expr {$yrail-0.07}] 1.14 [expr {$yrail+0.07}] [incr k] inout power
  lay::pin VGND m1 0.70 [expr {$y3c-0.07}] 0.84 [expr {$y3c+0.07}] [incr k] inout ground
  drc on
  set n [lay::drc_count]
  select top cell
  lassign [lmap v [box values] {expr {$v*0.005}}] bx1 by1 bx2 by2
  puts "CELL $cell W [g [expr {$bx2-$bx1}]] H [g [expr {$by2-$by1}]] PERIPH [g [expr {-$ypb}]] DRC $n BBOX [g $bx1] [g $by1] [g $bx2] [g $by2]"
  save $cell
  gds write $cell.gds
  foreach v {y1t y1b y1c yr1 yr2 y2b y2c ya yb yc y3t y3c yckd yck ypb ydly yrail xkg xM xm2 xck xlx2 xvg x1} {
    set sg($kind,$v) [g [set $v]]
  }
  foreach {k v} [concat {*}[lmap {kk vv} [concat {*}[lmap gn [array names R1G] {list $gn $R1G($gn)}]] {list $kk $vv}]] { set sg($kind,R1G_$k) $v }
}

# ------------------------------------------------------------------ run
cd $outd
addpath $outd
drc off
cellname rename (UNNAMED) dly
load dly
draw_dly
drc on
set ndly [lay::drc_count]
puts "CELL dly W [g $dg(W)] H [g $dg(H)] DRC $ndly"
save dly
gds write dly.gds
draw_slice ckp
draw_slice pk0
set f [open $outd/lbl16.geom.tcl w]
foreach k [lsort [array names sg]] { puts $f [list set lgeom($k) $sg($k)] }
foreach k [lsort [array names dg]] { puts $f [list set lgeom(dly,$k) [g $dg($k)]] }
close $f
quit -noprompt
