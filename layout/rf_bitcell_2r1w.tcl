# layout/rf_bitcell_2r1w.tcl -- Magic generator of the 2R1W register-file bitcell (SKY130 logic rules)
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rf_bitcell_2r1w.tcl
#
# Reads every W/L from netlist/rf_bitcell_2r1w.sp (env RF_NETLIST overrides the file, RF_LAYOUT_OUT the
# output folder, default build/layout/). Writes rf_bitcell_2r1w.mag/.gds/.lef (the cell),
# rf_bitcell_2r1w.geom.tcl (key coordinates), rf_bitcell_tile.mag/.gds (3 x 3 array, rows mirrored in
# Y, columns mirrored in X, so every kind of abutment occurs) and rf_bitcell_tile.sp (its schematic
# for LVS), and prints
#   CELL rf_bitcell_2r1w W <um> H <um> AREA <um2> DRC <n> DRAWN <w> x <h>
# W x H is the abutment box (the array pitch); DRAWN is the extent including the half-shared edge
# contacts, taps and well that overlap the neighbours.
#
# Floorplan (x to the right, y up; the abutment box is 0..W x 0..H):
#   columns   C_R (read stacks, both ports, nfet + nfet_lvt) | N (write + latch nfets) | P (hvt pfets)
#             C_R: LBL1@y=0  RS1  R1  QB(lvt)  VGND  Q(lvt)  R0  RS0  LBL0@y=H
#             N  : WBL@y=0   WWL  Q   QB       VGND  Q       QB  WWL WS WBL  VGND@y=H
#             P  :                Q   QB       VPWR  Q       QB               (n-tap @y=H)
#   rows      the Q and QB gate lines run straight through all three columns; they are crossed in the
#             N-P gap by two li tracks (Q up from the bottom, QB down from the top).
#   edges     left  (x=0): p-tap, RS0/RS1 poly contacts and the RS0/RS1/VGND via stacks, shared by the
#                         column mirrored in X;
#             right (x=W): WWL poly contacts + li strap + via, shared by the mirrored column;
#             bottom(y=0): LBL1 and WBL diffusion contacts, shared by the row mirrored in Y;
#             top   (y=H): LBL0, VGND diffusion contacts, n-tap, VPWR via, shared likewise.
#   metal     li local; met1 vertical: LBL0, LBL1, WBL (spread over the width), VPWR riser;
#             met2 horizontal: RS1, WWL, VGND, RS0, VPWR (at y=H, shared).
#             met3 vertical supply straps, one per net per cell: VGND at x_vg3 (over the LBL1-WBL gap,
#             via2 on the cell's VGND met2 line), VPWR on the right edge x=W (shared with the column
#             mirrored in X, via2 on the VPWR met2 rail at y=H). Every array of cells thus has all its
#             rows' rails tied by metal; without them the rows' rails met only through the nwell and
#             the substrate (tens of kohm in the RC extraction).
#   taps      every cell holds half a p-tap (left edge) and half an n-tap (top edge): latch-up
#             distance is < 2 um anywhere in an array, no tap row needed.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
namespace import -force lay::R lay::C lay::g

set root $lay::root
set netf [expr {[info exists env(RF_NETLIST)] ? $env(RF_NETLIST) : "$root/netlist/rf_bitcell_2r1w.sp"}]
set outd [file normalize [expr {[info exists env(RF_LAYOUT_OUT)] ? $env(RF_LAYOUT_OUT) : "$root/build/layout"}]]
file mkdir $outd
set cell rf_bitcell_2r1w

# ------------------------------------------------------------------ devices from the schematic
set devs [lay::spice_devices $netf $cell]
# expected topology: name {drain gate source model}; sizes come from the file
set expect {
  XPU1 {QB Q VPWR sky130_fd_pr__pfet_01v8_hvt}   XPU2 {Q QB VPWR sky130_fd_pr__pfet_01v8_hvt}
  XPD1 {QB Q VGND sky130_fd_pr__nfet_01v8}       XPD2 {Q QB VGND sky130_fd_pr__nfet_01v8}
  XWP  {WBL WWL Q sky130_fd_pr__nfet_01v8}       XWS1 {QB WWL WS sky130_fd_pr__nfet_01v8}
  XWS2 {WS WBL VGND sky130_fd_pr__nfet_01v8}
  XR0S {LBL0 RS0 R0 sky130_fd_pr__nfet_01v8}     XR0D {R0 Q VGND sky130_fd_pr__nfet_01v8_lvt}
  XR1S {LBL1 RS1 R1 sky130_fd_pr__nfet_01v8}     XR1D {R1 QB VGND sky130_fd_pr__nfet_01v8_lvt}
}
foreach {n e} $expect {
  if {![dict exists $devs $n]} { error "$netf: device $n missing (the generator draws the 11-device cell)" }
  lassign [dict get $devs $n] d gg s b m w l
  lassign $e ed eg es em
  # source/drain may be swapped in the netlist
  if {$gg ne $eg || $m ne $em || [lsort [list $d $s]] ne [lsort [list $ed $es]]} {
    error "$netf: $n is '$d $gg $s $m', the generator expects '$ed $eg $es $em'"
  }
  set W($n) $w; set L($n) $l
  if {$w < 0.42} { error "$n: W=$w < 0.42 (model minimum)" }
}
if {[dict size $devs] != 11} { error "$netf: [dict size $devs] devices, the generator draws 11" }
# one gate length per poly row
proc rowL {args} {
  global L
  set l [lindex [lmap n $args {set L($n)}] 0]
  foreach n $args { if {$L($n) != $l} { error "devices $args share one poly line: L must be equal ([lmap n $args {set L($n)}])" } }
  return $l
}
set L1 [rowL XR1S XWP]; set L2 [rowL XR1D XPD2 XPU2]; set L3 [rowL XR0D XPD1 XPU1]
set L4 [rowL XWS1];     set L5 [rowL XWS2];           set Lr0 [rowL XR0S]
proc max {args} { return [tcl::mathfunc::max {*}$args] }
proc min {args} { return [tcl::mathfunc::min {*}$args] }

# ------------------------------------------------------------------ rules used (um, sky130 logic)
set dsp 0.27;  set lic 0.17;  set lgs 0.055; set pend 0.13; set psp 0.21; set pds 0.075
set pcd 0.19;  set pcpd 0.235; set lisp 0.17; set liext 0.08; set nwd 0.34; set nwe 0.18; set lvsd 0.415
set tap 0.125  ;# half width of the boundary taps (licon 0.17 + 2 x 0.04)

# ------------------------------------------------------------------ columns (x)
set wR  [max $W(XR0S) $W(XR0D) $W(XR1S) $W(XR1D)]
set wRmin [min $W(XR0S) $W(XR0D) $W(XR1S) $W(XR1D)]
set crL [expr {$tap + $dsp}]                 ;# p-tap at x=0 (shared) -> read column; LVTN gap 2*(crL-0.18) >= 0.38
set crR [expr {$crL + $wR}]
set nL  [expr {$crR + 2*$pend + $psp}]       ;# poly end caps of different nets face each other in this gap
set wNu [max $W(XPD1) $W(XPD2) $W(XWS1) $W(XWS2)]
set wNall [max $wNu $W(XWP)]
set qbx [expr {$nL + $wNu + $pcd}]           ;# QB / WBL poly contacts (left li track of the N-P gap)
set qx  [expr {$qbx + $lic + 2*$liext + $lisp}]   ;# Q poly contact (right li track)
set wP  [max $W(XPU1) $W(XPU2)]
set wPmin [min $W(XPU1) $W(XPU2)]
set pL  [max [expr {$qx + $lic + $pcpd}] [expr {$nL + $wNall + $nwd + $nwe}]]
set pR  [expr {$pL + $wP}]
set Wc  [expr {$pR + 0.37}]                  ;# HVTP (gate+0.18) of mirrored columns >= 0.38 apart
set px  [expr {$pL + $wPmin/2.0}]            ;# P contact centre
set ax  [expr {$crL + 0.04 + $lic/2}]        ;# LBL0 track (over the read column)
set bx  [expr {$qbx + $lic/2}]               ;# WBL track
set cx  [expr {($ax + $bx)/2.0}]             ;# LBL1 track, half way
set vx  [expr {($crR + $nL)/2.0 - $lic/2}]   ;# VGND li riser in the C_R-N gap

# ------------------------------------------------------------------ rows (y)
set g1b 0.14;                     set g1t [expr {$g1b + $L1}]
set p1b [max 0.155 [expr {($g1b+$g1t)/2 - $lic/2}]]     ;# RS1 / WWL_a poly contact (pad 0.21 from the mirrored row)
set qlb [expr {$g1t + $pds + 0.06}]; set qlt [expr {$qlb + $lic}]   ;# Q diffusion contacts (N, P)
set qbl [expr {$qlt + $lisp}]                                         ;# QB poly contact bottom
set g2b [max [expr {$qbl + $lic/2 - $L2/2}] [expr {$g1t + $lvsd}] [expr {$qlt + $lgs}]]
set g2t [expr {$g2b + $L2}]
set qbl [max $qbl [expr {($g2b+$g2t)/2 - $lic/2}]]
set n2b [expr {$g2t + $lgs}];     set n2t [expr {$n2b + $lic}]
set g3b [max [expr {$n2t + $lgs}] [expr {$qbl + $lic + 0.05 + $psp}]]
set g3t [expr {$g3b + $L3}]
set qlic [max [expr {($g3b+$g3t)/2 - $lic/2}] [expr {$qbl + $lic + 0.05 + 0.125 + 0.05}]]   ;# Q poly contact
set n3b [max [expr {$g3t + $lgs}] [expr {$qlic + $lic + $lisp}]]
set n3t [expr {$n3b + $lic}]
set g4b [expr {$n3t + 0.06 + $pds}]; set g4t [expr {$g4b + $L4}]     ;# WWL_b passes over the P column
set wbl [expr {$g4t + $psp + 0.05}]                                   ;# WBL poly contact bottom
set g5b [max [expr {$g4t + $psp}] [expr {$wbl + $lic/2 - $L5/2}]]
set g5t [expr {$g5b + $L5}]
set H [max [expr {$g5t + $lgs + $lic/2}] [expr {$g4t + $pds + $tap}] [expr {$n3t + 0.06 + $dsp + $tap}] \
           [expr {$g3t + $lvsd + $Lr0 + $lgs + $lic/2}] [expr {$wbl + $lic + 0.05 + 0.105}]]
# the abutment box sits on the 0.01 um grid (Magic's FIXED_BBOX resolution)
set H [expr {ceil($H/0.01 - 1e-6)*0.01}]
set Wc [expr {ceil($Wc/0.01 - 1e-6)*0.01}]
set r0t [expr {$H - $lic/2 - $lgs}]; set r0b [expr {$r0t - $Lr0}]     ;# RS0 gate, next to the LBL0 contact
set p0b [expr {$H - 0.105 - 0.05 - $lic}]                             ;# RS0 poly contact
set n2c [expr {($n2b+$n2t)/2}]; set n3c [expr {($n3b+$n3t)/2}]; set qlc [expr {($qlb+$qlt)/2}]
set p1c [expr {$p1b + $lic/2}]
set g4c [expr {($g4b+$g4t)/2}]
# met2 straps
set y_rs1 $p1c; set y_vgnd $n2c; set y_wwl [expr {($y_rs1 + $y_vgnd)/2}]
set y_rs0 [expr {$H - 0.35}]; set y_vpwr $H   ;# RS0 0.14 from the VPWR via2 pad (0.28 tall) at y=H
if {$y_vgnd - $y_rs1 < 0.68} { error "no room for the WWL strap between RS1 and VGND" }

# ------------------------------------------------------------------ draw
cd $outd
drc off
cellname rename (UNNAMED) $cell
set bot -0.145; set top [expr {$H + 0.145}]   ;# shared boundary contacts: diffusion runs 0.06 past them

# read column: device rectangles cover their source/drain regions (overhang rule poly.7)
R ndiff $crL $bot [expr {$crL+$W(XR1S)}] $g2b
R ndiff $crL $g1t [expr {$crL+$W(XR1D)}] $g3b
R ndiff $crL $g2t [expr {$crL+$W(XR0D)}] $r0b
R ndiff $crL $g3t [expr {$crL+$W(XR0S)}] $top
# N column
R ndiff $nL $bot [expr {$nL+$W(XWP)}]  [expr {$g1t + 0.25}]
R ndiff $nL $g1t [expr {$nL+$W(XPD2)}] $g3b
R ndiff $nL $g2t [expr {$nL+$W(XPD1)}] $g4b
R ndiff $nL $g3t [expr {$nL+$W(XWS1)}] $g5b
R ndiff $nL $g4t [expr {$nL+$W(XWS2)}] $top
# P column
R pdiff $pL [expr {$qlb - 0.06}] [expr {$pL+$W(XPU2)}] $g3b
R pdiff $pL $g2t [expr {$pL+$W(XPU1)}] [expr {$n3t + 0.06}]
R nwell [expr {$pL - $nwe}] 0 $Wc [expr {$H + $tap + $nwe}]
# taps: p-tap on the left edge (mid height), n-tap on the top edge (P column)
R psd -$tap [expr {$n2b - 0.12}] $tap [expr {$n2t + 0.12}]
R nsd [expr {$px - 0.21}] [expr {$H - $tap}] [expr {$px + 0.21}] [expr {$H + $tap}]

# poly lines
R poly -0.165 $g1b [expr {$crR + $pend}] $g1t                     ;# RS1
R poly [expr {$nL - $pend}] $g1b [expr {$Wc + 0.165}] $g1t          ;# WWL (write pass), under P to the right edge
R poly [expr {$crL - $pend}] $g2b [expr {$pR + $pend}] $g2t         ;# QB
R poly [expr {$crL - $pend}] $g3b [expr {$pR + $pend}] $g3t         ;# Q
R poly [expr {$nL - $pend}] $g4b [expr {$Wc + 0.165}] $g4t          ;# WWL (write stack), over P to the right edge
R poly [expr {$nL - $pend}] $g5b [expr {$qbx + $lic + $liext}] $g5t ;# WBL gate
R poly -0.165 $r0b [expr {$crR + $pend}] $r0t                     ;# RS0
# poly contact pads (licon + 0.05, 0.08 along x)
proc pcpad {x0 yb} { R poly [expr {$x0-0.08}] [expr {$yb-0.05}] [expr {$x0+0.25}] [expr {$yb+0.22}]; R pc $x0 $yb [expr {$x0+0.17}] [expr {$yb+0.17}]
                     R li [expr {$x0-0.08}] $yb [expr {$x0+0.25}] [expr {$yb+0.17}] }
pcpad -0.085 $p1b                      ;# RS1 (left edge)
pcpad [expr {$Wc-0.085}] $p1b          ;# WWL_a (right edge)
pcpad $qbx $qbl                        ;# QB
pcpad $qx $qlic                        ;# Q
pcpad [expr {$Wc-0.085}] [expr {$g4c - $lic/2}]   ;# WWL_b (right edge)
pcpad $qbx $wbl                        ;# WBL gate
pcpad -0.085 $p0b                      ;# RS0 (left edge)
# threshold implants: the lvt read devices and the hvt pull-ups
R nfetlvt $crL $g2b [expr {$crL+$W(XR1D)}] $g2t
R nfetlvt $crL $g3b [expr {$crL+$W(XR0D)}] $g3t
R pfethvt $pL $g2b [expr {$pL+$W(XPU2)}] $g2t
R pfethvt $pL $g3b [expr {$pL+$W(XPU1)}] $g3t

# diffusion contacts and their li
proc dc {type x0 yb {ext x}} {
  R $type $x0 $yb [expr {$x0+0.17}] [expr {$yb+0.17}]
  if {$ext eq "x"} { R li [expr {$x0-0.08}] $yb [expr {$x0+0.25}] [expr {$yb+0.17}] } else { R li $x0 [expr {$yb-0.08}] [expr {$x0+0.17}] [expr {$yb+0.25}] }
}
set wq  [min $W(XWP) $W(XPD2)]
set wqb [min $W(XPD1) $W(XWS1)]
set pcx [expr {$px - $lic/2}]
# C_R
dc ndc [expr {$crL+0.04}] [expr {$H - $lic/2}]                 ;# LBL0 (top edge)
dc ndc [expr {$crL+$wRmin-0.21}] [expr {-$lic/2}]               ;# LBL1 (bottom edge)
dc ndc [expr {$crL+$wRmin/2-$lic/2}] $n2b                       ;# VGND
# N
dc ndc [expr {$nL+$W(XWP)-0.21}] [expr {-$lic/2}]               ;# WBL (bottom edge)
dc ndc [expr {$nL+$wq-0.21}] $qlb                               ;# Q
dc ndc [expr {$nL+0.04}] $n2b                                   ;# VGND
dc ndc [expr {$nL+$wqb-0.21}] $n3b                              ;# QB
dc ndc [expr {$nL+0.04}] [expr {$H - $lic/2}]                   ;# VGND (top edge)
# P
dc pdc $pcx $qlb                                                ;# Q
dc pdc $pcx $n2b y                                              ;# VPWR
dc pdc $pcx $n3b                                                ;# QB
# taps
dc psc [expr {-$lic/2}] $n2b
dc nsc $pcx [expr {$H - $lic/2}]

# li routing
R li [expr {$crL+$wRmin-0.29}] [expr {-$lic/2}] [expr {$cx+$lic/2}] [expr {$lic/2}]          ;# LBL1 -> its track
R li [expr {$nL+$W(XWP)-0.29}] [expr {-$lic/2}] [expr {$bx+$lic/2}] [expr {$lic/2}]        ;# WBL  -> its track
R li [expr {$nL+$wq-0.29}] $qlb [expr {$px+0.165}] $qlt                                       ;# Q  : N -> P
R li [expr {$qx-0.08}] $qlb [expr {$qx+0.25}] [expr {$qlic+$lic}]                             ;# Q  : up to the Q gate line
R li [expr {$nL+$wqb-0.29}] $n3b [expr {$px+0.165}] $n3t                                      ;# QB : N -> P
R li [expr {$qbx-0.08}] $qbl [expr {$qbx+0.25}] $n3t                                          ;# QB : down to the QB gate line
R li -0.165 $n2b [expr {$nL+0.29}] $n2t                                                       ;# VGND: tap, C_R, N
R li $vx $n2b [expr {$vx+$lic}] [expr {$H+$lic/2}]                                            ;# VGND riser
R li $vx [expr {$H-$lic/2}] [expr {$nL+0.29}] [expr {$H+$lic/2}]                              ;# VGND top contact
R li [expr {$Wc-0.165}] $p1b [expr {$Wc+0.165}] [expr {$g4c+$lic/2}]                         ;# WWL strap on the right edge
R li -0.165 [expr {$y_rs0-$lic/2}] 0.165 [expr {$p0b+$lic}]                                   ;# RS0 pad -> its via

# mcon / met1 / via1 / met2
proc stack {x y {v1 1}} {
  C mcon $x $y
  R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  if {$v1} { C v1 $x $y 0.26; R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] }
}
stack 0 $y_rs1; stack 0 $y_vgnd; stack 0 $y_rs0
stack $Wc $y_wwl
stack $px $H; C mcon $px $n2c
R m1 [expr {$px-0.115}] [expr {$n2c-0.145}] [expr {$px+0.115}] [expr {$H}]                    ;# VPWR riser
# bitlines (met1 0.14, pads at the contacts)
foreach {x ys} [list $ax [list $H] $cx [list 0] $bx [list 0 [expr {$wbl+$lic/2}]]] {
  R m1 [expr {$x-0.07}] 0 [expr {$x+0.07}] $H
  foreach y $ys { C mcon $x $y; R m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}] }
}
foreach y [list $y_rs1 $y_wwl $y_vgnd $y_rs0 $y_vpwr] { R m2 0 [expr {$y-0.07}] $Wc [expr {$y+0.07}] }
# met3 supply straps (0.33 wide = via2 0.28 + 2 x 0.025, over the minimum 0.30) with their via2; the
# met2 pads 0.37 x 0.28 (via2.4a: 0.085 on both sides along x, 0.04 along y; 0.28 tall keeps RS0 and
# WWL 0.14 away)
set x_vg3 [expr {($cx + $bx)/2.0}]; set x_vp3 $Wc
R m2 [expr {$x_vg3-0.185}] [expr {$y_vgnd-0.14}] [expr {$x_vg3+0.185}] [expr {$y_vgnd+0.14}]
C v2 $x_vg3 $y_vgnd 0.28
R m3 [expr {$x_vg3-0.165}] 0 [expr {$x_vg3+0.165}] $H
R m2 [expr {$x_vp3-0.185}] [expr {$H-0.14}] [expr {$x_vp3+0.185}] [expr {$H+0.14}]
C v2 $x_vp3 $H 0.28
R m3 [expr {$x_vp3-0.165}] 0 [expr {$x_vp3+0.165}] [expr {$H+0.165}]

# pins
set mid [expr {$Wc/2}]
lay::pin LBL0 m1 [expr {$ax-0.07}] [expr {$H/2-0.07}] [expr {$ax+0.07}] [expr {$H/2+0.07}] 1 inout signal
lay::pin LBL1 m1 [expr {$cx-0.07}] [expr {$H/2-0.07}] [expr {$cx+0.07}] [expr {$H/2+0.07}] 2 inout signal
lay::pin WBL  m1 [expr {$bx-0.07}] [expr {$H/2-0.07}] [expr {$bx+0.07}] [expr {$H/2+0.07}] 3 input signal
lay::pin RS0  m2 [expr {$mid-0.07}] [expr {$y_rs0-0.07}] [expr {$mid+0.07}] [expr {$y_rs0+0.07}] 4 input signal
lay::pin RS1  m2 [expr {$mid-0.07}] [expr {$y_rs1-0.07}] [expr {$mid+0.07}] [expr {$y_rs1+0.07}] 5 input signal
lay::pin WWL  m2 [expr {$mid-0.07}] [expr {$y_wwl-0.07}] [expr {$mid+0.07}] [expr {$y_wwl+0.07}] 6 input signal
lay::pin VPWR m2 [expr {$mid-0.07}] [expr {$H-0.07}] [expr {$mid+0.07}] $H 7 inout power
lay::pin VGND m2 [expr {$mid-0.07}] [expr {$y_vgnd-0.07}] [expr {$mid+0.07}] [expr {$y_vgnd+0.07}] 8 inout ground

lay::box 0 0 $Wc $H
property FIXED_BBOX [lmap v [box values] {expr {$v/2}}]   ;# abutment box, in Magic's 0.01 um units
drc on
set ndrc [lay::drc_count]
select top cell
lassign [lmap v [box values] {expr {$v*0.005}}] bx1 by1 bx2 by2
puts "CELL $cell W [g $Wc] H [g $H] AREA [format %.3f [expr {$Wc*$H}]] DRC $ndrc DRAWN [g [expr {$bx2-$bx1}]] x [g [expr {$by2-$by1}]]"
save $cell
gds write $cell.gds
lef write $cell.lef
# key coordinates for tests and for the generators that tile this cell
set f [open $outd/$cell.geom.tcl w]
foreach v {Wc H crL crR nL pL pR ax bx cx vx qbx qx g1b g1t g2b g2t g3b g3t g4b g4t g5b g5t r0b r0t n2b n2t y_rs1 y_wwl y_vgnd y_rs0 y_vpwr x_vg3 x_vp3} {
  puts $f "set geom($v) [g [set $v]]"
}
close $f

# ------------------------------------------------------------------ tile: 3 x 3, rows mirrored in Y, columns in X
# (3 x 3 so that every abutment occurs: left/left, right/right, top/top, bottom/bottom edges and corners)
set NT 3
addpath $outd
cellname create rf_bitcell_tile
load rf_bitcell_tile
drc off
for {set r 0} {$r < $NT} {incr r} {
  for {set c 0} {$c < $NT} {incr c} {
    set o [expr {$c % 2 ? ($r % 2 ? "180" : "h") : ($r % 2 ? "v" : "0")}]
    # the child's origin lands on the far corner when mirrored
    set x [g [expr {($c + $c % 2) * $Wc}]]; set y [g [expr {($r + $r % 2) * $H}]]
    getcell $cell $o child 0 0 parent ${x}um ${y}um
  }
}
# tile ports: one per column bitline, per row word line, and the supplies (for LVS of the abutment)
proc tx {c x} { global Wc; return [expr {$c % 2 ? ($c+1)*$Wc - $x : $c*$Wc + $x}] }
proc ty {r y} { global H;  return [expr {$r % 2 ? ($r+1)*$H - $y : $r*$H + $y}] }
# a parent label only connects to paint of the parent: put a copy of the wire under it
proc tpin {n layer x1 y1 x2 y2 idx cls use} { R $layer $x1 $y1 $x2 $y2; lay::pin $n $layer $x1 $y1 $x2 $y2 $idx $cls $use }
set k 0
set sch [list "* rf_bitcell_tile: $NT x $NT rf_bitcell_2r1w, rows mirrored in Y, columns in X (written by layout/rf_bitcell_2r1w.tcl)" \
              ".include [file normalize $netf]" ""]
set pins {}
for {set c 0} {$c < $NT} {incr c} {
  foreach {n x} [list LBL0 $ax LBL1 $cx WBL $bx] {
    set xx [tx $c $x]; lappend pins ${n}_$c
    tpin ${n}_$c m1 [expr {$xx-0.07}] [expr {$H/2-0.07}] [expr {$xx+0.07}] [expr {$H/2+0.07}] [incr k] inout signal
  }
}
for {set r 0} {$r < $NT} {incr r} {
  foreach {n y} [list RS0 $y_rs0 RS1 $y_rs1 WWL $y_wwl] {
    set yy [ty $r $y]; lappend pins ${n}_$r
    tpin ${n}_$r m2 [expr {$Wc/2-0.07}] [expr {$yy-0.07}] [expr {$Wc/2+0.07}] [expr {$yy+0.07}] [incr k] input signal
  }
}
tpin VPWR m2 [expr {$Wc/2-0.07}] [expr {$H-0.07}] [expr {$Wc/2+0.07}] [expr {$H+0.07}] [incr k] inout power
tpin VGND m2 [expr {$Wc/2-0.07}] [expr {$y_vgnd-0.07}] [expr {$Wc/2+0.07}] [expr {$y_vgnd+0.07}] [incr k] inout ground
lappend sch ".subckt rf_bitcell_tile $pins VPWR VGND"
for {set r 0} {$r < $NT} {incr r} {
  for {set c 0} {$c < $NT} {incr c} {
    lappend sch "X$r$c WBL_$c WWL_$r RS0_$r RS1_$r LBL0_$c LBL1_$c VPWR VGND rf_bitcell_2r1w"
  }
}
lappend sch ".ends rf_bitcell_tile"
set f [open $outd/rf_bitcell_tile.sp w]; puts $f [join $sch \n]; close $f
drc on
set ntile [lay::drc_count]
puts "CELL rf_bitcell_tile W [g [expr {$NT*$Wc}]] H [g [expr {$NT*$H}]] DRC $ntile"
save rf_bitcell_tile
gds write rf_bitcell_tile.gds
# the saved tile must really hold NT x NT instances (getcell fails quietly when the cell is not found)
set f [open $outd/rf_bitcell_tile.mag]; set nuse [regexp -all -line {^use rf_bitcell_2r1w } [read $f]]; close $f
if {$nuse != $NT*$NT} { puts "ERROR: rf_bitcell_tile holds $nuse instances, expected [expr {$NT*$NT}]"; exit 1 }
quit -noprompt
