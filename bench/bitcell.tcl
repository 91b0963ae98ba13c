#!/usr/bin/env tclsh
# bench/bitcell.tcl -- bitcell static figures: hold SNM (butterfly), write trip with the real write
# driver, and a short transient write 0 / write 1.
#
#   tclsh bench/bitcell.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE?
#
# Figures:
#   snm_hold snm_lobe_a snm_lobe_b   mV   Seevinck largest square, both lobes, hold condition
#   wtrip0_frac wtrip1_frac          VDD  v(WBL) at the flip as a fraction of VDD (write 0: V/VDD;
#                                         write 1: (VDD-V)/VDD); 0 when the write does not complete
#                                         at DC even with the driver at its full rail
#   wtrip_frac                       VDD  the smaller of the two (spec row wtrip)
#   wtrip0_v wtrip1_v                V    v(WBL) at the flip (FAIL when there is no flip)
#   write_ok                         bool 2 ns WWL pulses through wdrv flip the cell 1->0 and 0->1
#
# The cell is NOT copied by hand: its devices are read from DIR/rf_bitcell_2r1w.sp (X lines:
# name d g s b model w= l=), the latch nodes Q and QB are found by name and checked to form a
# cross-coupled pair, and flat copies of the cell are generated into one deck:
#   half A : every device of the cell, node Q replaced by the swept source VIN  -> output QB
#   half B : every device of the cell, node QB replaced by VIN                  -> output Q
#   (the loop is opened at one node; all other devices -- write pass, write stack, read stacks --
#    stay connected with their hold biases, so their leakage loads the free node)
#   w0     : intact cell, WWL = VDD, WBL from a wdrv whose rails are swept down (write 0)
#   w1     : intact cell, WWL = VDD, WBL from a wdrv whose rails are swept up (write 1)
#   tr     : intact cell + wdrv, transient write 0 then write 1
# One ngspice run: the butterfly sweep, 2 x 4 write-trip sweeps and the transient (~6-9 s).
#
# Library use (bench/mc.tcl): set ::bitcell_lib 1 before sourcing this file; only the procs below
# are defined (bitcell::readcell, cellcopy, tripsrc, trip, bitcell::snm with bitcell::curve and
# bitcell::interp, bitcell::snm_dat, tripv, bitcell::spiceinit) and nothing is run.

source [file join [file dirname [info script]] lib.tcl]
namespace eval bitcell {}

# This bench's run folder gets a .spiceinit WITHOUT "set ngbehavior=hsa" (bench::init writes one with
# it). With hsa, the DC sweeps of the cell driven through wdrv lose Newton convergence from point to
# point at several corners (tt -40 1.62: ~50 dynamic-gmin fall-backs in one sweep, each landing on
# an arbitrary branch -- old, saddle or flipped -- so the flip cannot be located); without it the
# same sweeps converge point to point (0-4 fall-backs). Model values are unchanged (the write-0
# flip voltage agrees to 1e-6 V) and the run is faster here.
proc bitcell::spiceinit {dir} {
  set f [open $dir/.spiceinit w]; puts $f "set ng_nomodcheck\nset num_threads=1"; close $f
}

# ---------------------------------------------------------------- read the cell
# bitcell::readcell DIR: parses DIR/rf_bitcell_2r1w.sp into the globals devs (one list per device:
# name d g s b model w l) and pins; dies on a malformed cell or a missing wdrv.
proc bitcell::readcell {nd} {
  global devs pins
  set cellfile $nd/rf_bitcell_2r1w.sp
  if {![file readable $cellfile]} { bench::die "cell netlist $cellfile not found" }
  set f [open $cellfile]; set txt [read $f]; close $f
  # join continuation lines
  regsub -all {\n\+} $txt " " txt
  set pins {}; set devs {}; set insub 0
  foreach line [split $txt \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    set lw [string tolower $line]
    if {[regexp {^\.subckt\s+rf_bitcell_2r1w\s+(.*)$} $lw -> p]} { set pins [string toupper $p]; set insub 1; continue }
    if {[string match .ends* $lw]} { set insub 0; continue }
    if {!$insub} continue
    if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> nm d g s b model params]} {
      if {![regexp -nocase {w\s*=\s*([0-9.eE+-]+)} $params -> w] || ![regexp -nocase {l\s*=\s*([0-9.eE+-]+)} $params -> l]} {
        bench::die "device $nm in $cellfile has no w= / l="
      }
      lappend devs [list [string toupper $nm] [string toupper $d] [string toupper $g] [string toupper $s] [string toupper $b] $model $w $l]
    } else {
      bench::die "cannot parse device line in $cellfile: $line"
    }
  }
  if {![llength $pins]} { bench::die "no .subckt rf_bitcell_2r1w in $cellfile" }
  if {[llength $devs] == 0} { bench::die "rf_bitcell_2r1w in $cellfile has no devices" }
  foreach p {WBL WWL RS0 RS1 LBL0 LBL1 VPWR VGND} {
    if {$p ni $pins} { bench::die "rf_bitcell_2r1w has no pin $p (pins: $pins)" }
  }
  # latch: Q and QB must both exist, and each must be the gate of an nfet and a pfet whose drain or
  # source is the other node (two cross-coupled inverters)
  set nodes {}
  foreach dv $devs { lassign $dv nm d g s b; lappend nodes $d $g $s }
  foreach n {Q QB} { if {$n ni $nodes} { bench::die "node $n not found in rf_bitcell_2r1w (latch nodes must be named Q and QB)" } }
  foreach {in out} {Q QB QB Q} {
    set np 0; set nn 0
    foreach dv $devs {
      lassign $dv nm d g s b model
      if {$g eq $in && ($d eq $out || $s eq $out)} {
        if {[string match -nocase *pfet* $model]} { incr np } elseif {[string match -nocase *nfet* $model]} { incr nn }
      }
    }
    if {!$np || !$nn} { bench::die "no latch: no inverter from $in to $out (pfet $np, nfet $nn) in rf_bitcell_2r1w" }
  }
  if {![llength [glob -nocomplain $nd/*.sp]] || [catch {exec grep -il {^\.subckt[[:space:]]\+wdrv[[:space:]]} {*}[glob $nd/*.sp]}]} {
    bench::die "no .subckt wdrv in $nd"
  }
}

# flat copy of the cell: map = pin/node renames (dict), suffix for the internal nodes
proc cellcopy {tag map} {
  global devs pins
  set L {}
  foreach dv $devs {
    lassign $dv nm d g s b model w l
    set t {}
    foreach n [list $d $g $s $b] {
      if {[dict exists $map $n]} { lappend t [dict get $map $n] } else { lappend t ${n}_$tag }
    }
    lappend L "${nm}_$tag [join $t] $model w=$w l=$l"
  }
  return [join $L \n]
}

# Write trip, DC. The flip is a fold (saddle-node) of the DC solution: Q moves gradually on the
# old-state branch, then jumps. WBL is not stiff (the driver is loaded by the cell), so it jumps too,
# and interpolating "WBL when Q = VDD/2" across the jump would be wrong. The flip voltage is v(WBL)
# at the last point still on the old branch. Flipped means v(Q) - v(QB) changed sign: near the fold
# the old-state Q is far from its rail (0.88 V at tt when writing 0), so a VDD/2 threshold on Q
# alone misplaces the flip.
# The driver's rails move together (write 0: VGND swept VDD -> 0, VPWR = VGND + VDD, WD = VGND;
# write 1: VPWR swept 0 -> VDD, VGND = VPWR - VDD, WD = VPWR): lowering only VPWR starves the hvt
# output pfet (|Vgs| = VPWR, ~0.5 V overdrive at ss near the flip), WBL then hangs on the cell
# current, the DC solution has several branches and the sweep lands on the saddle (seen at ss 27
# 1.80: v(WBL) jumping between 0.51 and 0.99 V with Q at 0.2/0.4 V). With both rails moved the
# driver keeps its real on-resistance: WBL = the rail minus the driver's IR drop into the cell.
# Locating the fold: every sweep starts at the rail value where the old state is forced (the write
# port writes the old value there: write 0 starts with the rail at VDD, write 1 at 0, helped by a
# conductance that fades out over the first 5 points, see tripsrc), so no .nodeset is
# needed (a .nodeset start inside the bistable range was seen to converge to the flipped state or
# to the saddle at ff -40), and continues point to point along the old branch. Near the fold the
# old state's basin shrinks, so a big step there jumps early; the step must only shrink. The rail is
# a B source of a swept dummy s (10 mV steps of s), piecewise linear in s:
#     rail = FROM + DIR*( seg(s, A0) + K1*seg(s - A0, L1) + K2*seg(s - A0 - L1, L2)
#                         + K3*max(s - A0 - L1 - L2, 0) ),   seg(x, L) = min(max(x, 0), L)
# Coarse sweep: 10 mV steps (A0 large) -> bracket [a, b] (a = last old-state point). Each of 3
# refinements ends the present segment at a (so the sweep retraces exactly the points already
# known to stay on the old branch) and appends 30 steps over twice the bracket, [a, a + 2(b - a)]
# (twice: the bracket's far end b may itself have been an early jump): rail steps 10 mV -> 0.67 mV
# -> 44 uV -> 3 uV. Each sweep must start on the old state, end flipped, and its last old point
# must not fall behind the previous one (checked in Tcl).
#   tag: result prefix and node suffix; q/qb/wbl/rail: node names; cmp: gt|lt (flipped when
#   v(q) - v(qb) cmp 0); from dir: rail start and direction (+1/-1)
# en (optional): a node whose voltage (0 or 1) enables the start-state helper (bench/mc.tcl runs the
#   write-0 and write-1 sweeps on one cell, so each helper must be off during the other sweep)
proc tripsrc {tag rail from dir low {en ""}} {
  set L {}
  # start-state helper: a conductance (10 mS, fading to 0 over the first 5 points of s) from node
  # low (QB when writing 0, Q when writing 1) to ground. The write port alone does not always
  # force the old state at the sweep start: with strong pull-ups the driver's IR drop leaves WBL
  # high enough that the opposite write does not complete (pu w=1.26 at ss -40 1.62 started at
  # v(Q)-v(QB) = +0.72 V when writing 1).
  set g [expr {$en eq "" ? "" : "v($en)*"}]
  lappend L "Bh_$tag $low 0 I = ${g}v($low)*0.01*max(0, 1 - v(s_$tag)/0.05)"
  foreach p {a0 l1 l2} { lappend L "V${p}_$tag ${p}_$tag 0 100" }
  foreach p {k1 k2 k3} { lappend L "V${p}_$tag ${p}_$tag 0 1" }
  set sg {min(max(X, 0), Y)}
  set s "v(s_$tag)"; set a0 "v(a0_$tag)"; set l1 "v(l1_$tag)"; set l2 "v(l2_$tag)"
  set e "[string map [list X $s Y $a0] $sg]"
  append e " + v(k1_$tag)*[string map [list X "$s - $a0" Y $l1] $sg]"
  append e " + v(k2_$tag)*[string map [list X "$s - $a0 - $l1" Y $l2] $sg]"
  append e " + v(k3_$tag)*max($s - $a0 - $l1 - $l2, 0)"
  lappend L "Vs_$tag s_$tag 0 0" "B_$tag $rail 0 V = $from + ($dir)*($e)"
  return [join $L \n]
}
proc trip {tag q qb wbl rail cmp from dir} {
  global vdd
  set find "let d = v($q) - v($qb)
let k = d $cmp 0
let n = length(d)
let j = n - mean(k)*n
if j < 1
  let j = 1
end
if j > n - 1
  let j = n - 1
end
let jm = j - 1
let a = v($rail)\[\$&jm\]
let b = v($rail)\[\$&j\]
let sa = v(s_$tag)\[\$&jm\]
let w = v($wbl)\[\$&jm\]
let qe = d\[n-1\]
let qs = d\[0\]
let kn = 2*abs(b - a)/0.3
set sa = \"\$&sa\"
set kn = \"\$&kn\"
echo \"${tag}_qstart \$&qs\" >> @RES@
echo \"${tag}_qend \$&qe\" >> @RES@
echo \"${tag}_a \$&a\" >> @RES@
echo \"${tag}_v \$&w\" >> @RES@"
  set L {}
  lappend L "dc Vs_$tag 0 $vdd 0.01" $find
  # level 1: segment 0 ends at s = sa (= A0); level 2: segment 1 ends at sa (L1 = sa - A0); ...
  lappend L "let a0 = \$sa" "set a0 = \"\$&a0\"" "alter Va0_$tag \$a0" "alter Vk1_$tag \$kn" \
    "let sm = \$sa + 0.3" "set sm = \"\$&sm\"" "dc Vs_$tag 0 \$sm 0.01" $find
  lappend L "let l1 = \$sa - \$a0" "set l1 = \"\$&l1\"" "alter Vl1_$tag \$l1" "alter Vk2_$tag \$kn" \
    "let sm = \$sa + 0.3" "set sm = \"\$&sm\"" "dc Vs_$tag 0 \$sm 0.01" $find
  lappend L "let l2 = \$sa - \$a0 - \$l1" "set l2 = \"\$&l2\"" "alter Vl2_$tag \$l2" "alter Vk3_$tag \$kn" \
    "let sm = \$sa + 0.3" "set sm = \"\$&sm\"" "dc Vs_$tag 0 \$sm 0.01" $find
  # park the rail at its start (old state forced) for the other analyses
  foreach p {a0 l1 l2} { lappend L "alter V${p}_$tag 100" }
  lappend L "alter Vs_$tag 0"
  return [join $L \n]
}


# ---------------------------------------------------------------- largest square (Seevinck)
# Butterfly in the (x = v(Q), y = v(QB)) plane:
#   curve 1 (half A): points (vin, QBa(vin))      -- QB as a function of Q
#   curve 2 (half B): points (Qb(vin), vin)       -- Q as a function of QB, mirrored
# Both curves are monotonically falling, so each lobe is the region between them on one side of the
# metastable point. An axis-parallel square inscribed in a lobe has its diagonal along (1,1), with its
# two ends on the two curves. Rotate the plane by 45 degrees: u = (x - y)/sqrt2 runs along the
# anti-diagonal, w = (x + y)/sqrt2 along the diagonal. For a falling curve u is monotonic along the
# curve, so each curve is a single-valued w(u). At a given u the two curves are |w1 - w2| apart
# along the diagonal, the diagonal of the largest square at that u; its side is |w1 - w2|/sqrt2
# = |(x1+y1) - (x2+y2)|/2. Interpolate both curves (linear) onto a common u grid, and take the
# maximum of (w1 - w2) over the points where it is positive (lobe a) and of (w2 - w1) where it is
# negative (lobe b). The SNM is the smaller of the two lobes.
proc bitcell::interp {us ws u} {
  # us increasing
  set n [llength $us]
  if {$u <= [lindex $us 0] || $u >= [lindex $us end]} { return "" }
  set lo 0; set hi [expr {$n-1}]
  while {$hi - $lo > 1} { set m [expr {($lo+$hi)/2}]; if {[lindex $us $m] <= $u} { set lo $m } else { set hi $m } }
  set u0 [lindex $us $lo]; set u1 [lindex $us $hi]; set w0 [lindex $ws $lo]; set w1 [lindex $ws $hi]
  if {$u1 == $u0} { return $w0 }
  return [expr {$w0 + ($w1-$w0)*($u-$u0)/($u1-$u0)}]
}
proc bitcell::curve {pts} {
  # pts: list of {x y}; returns {us ws} sorted by u
  set s2 [expr {sqrt(2.0)}]
  set uw {}
  foreach p $pts { lassign $p x y; lappend uw [list [expr {($x-$y)/$s2}] [expr {($x+$y)/$s2}]] }
  set uw [lsort -real -index 0 $uw]
  set us {}; set ws {}
  foreach p $uw { lappend us [lindex $p 0]; lappend ws [lindex $p 1] }
  return [list $us $ws]
}
# bitcell::snm C1 C2: C1 = points {Q QB} of half A, C2 = points {Q QB} of half B (both in the
# (Q, QB) plane); returns {lobe_a lobe_b} in mV, or {} {} when the curves are too short
proc bitcell::snm {c1 c2} {
  if {[llength $c1] <= 10} { return [list "" ""] }
  lassign [bitcell::curve $c1] u1 w1
  lassign [bitcell::curve $c2] u2 w2
  set umin [expr {max([lindex $u1 0],[lindex $u2 0])}]
  set umax [expr {min([lindex $u1 end],[lindex $u2 end])}]
  set n 2000; set a 0.0; set b 0.0; set s2 [expr {sqrt(2.0)}]
  for {set i 1} {$i < $n} {incr i} {
    set u [expr {$umin + ($umax-$umin)*$i/double($n)}]
    set wa [bitcell::interp $u1 $w1 $u]; set wb [bitcell::interp $u2 $w2 $u]
    if {$wa eq "" || $wb eq ""} continue
    set side [expr {($wa-$wb)/$s2}]
    if {$side > $a} { set a $side }
    if {-$side > $b} { set b [expr {-$side}] }
  }
  # a lobe of zero size means the butterfly has collapsed (monostable): report 0, not FAIL
  return [list [expr {$a*1000}] [expr {$b*1000}]]
}
# bitcell::snm_dat FILE: the butterfly from the wrdata file of the half-cell sweep
proc bitcell::snm_dat {dat} {
  if {![file readable $dat]} { return [list "" ""] }
  set f [open $dat]; set rows [split [string trim [read $f]] \n]; close $f
  set c1 {}; set c2 {}
  foreach row $rows {
    # wrdata columns: vin v(qba) vin v(qb)
    if {[llength $row] < 4 || ![string is double -strict [lindex $row 0]]} continue
    lassign $row vin qba - qb
    lappend c1 [list $vin $qba]; lappend c2 [list $qb $vin]
  }
  return [bitcell::snm $c1 $c2]
}

# ---------------------------------------------------------------- write trip
# Each sweep (coarse and both refinements) must start with Q at its old value and end with Q at
# the new value; otherwise the figure is FAIL (the state was not forced, or the cell never flips).
# raw: the text of the result file (tag_qstart / tag_qend / tag_a / tag_v lines)
proc tripv {raw tag old} {
  global vdd
  set starts {}; set ends {}; set as {}; set v ""
  foreach l [split $raw \n] {
    lassign $l k x
    if {$k eq "${tag}_qstart"} { lappend starts $x }
    if {$k eq "${tag}_qend"} { lappend ends $x }
    if {$k eq "${tag}_v"} { set v $x }
    if {$k eq "${tag}_a"} { lappend as $x }
  }
  if {[llength $starts] != 4 || [llength $ends] != 4} { puts stderr "bitcell: $tag sweep did not run"; return "" }
  # coarse sweep started on the old state and never flipped over the whole rail range: the write
  # does not complete at all at DC -> fraction 0 (no flip voltage)
  lassign $starts s; lassign $ends e
  if {[string is double -strict $s] && [string is double -strict $e] &&
      (($old && $s > 0.05*$vdd && $e > 0.05*$vdd) || (!$old && $s < -0.05*$vdd && $e < -0.05*$vdd))} {
    puts stderr "bitcell: $tag: the cell does not flip even with the driver rail at [expr {$old ? 0 : $vdd}] V (write fails at DC)"
    return NOFLIP
  }
  foreach s $starts e $ends {
    if {![string is double -strict $s] || ![string is double -strict $e]} { return "" }
    # s, e: v(Q) - v(QB) at the first and last point of the sweep
    if {($old && ($s < 0.05*$vdd || $e > -0.05*$vdd)) || (!$old && ($s > -0.05*$vdd || $e < 0.05*$vdd))} {
      puts stderr "bitcell: $tag sweep: v(Q)-v(QB) from [format %.3f $s] to [format %.3f $e] V, not a clean flip from Q=$old"
      return ""
    }
  }
  # the last old-state point of each refinement must not fall behind the previous one
  set dir [expr {$old ? -1 : 1}]
  foreach p [lrange $as 0 end-1] n [lrange $as 1 end] {
    if {$dir*($n - $p) < -1e-9} { puts stderr "bitcell: $tag refinement fell back from rail $p to $n V"; return "" }
  }
  return $v
}

if {[info exists ::bitcell_lib] && $::bitcell_lib} return

# ---------------------------------------------------------------- run
bench::init bitcell $argv
bitcell::spiceinit $bench::dir
set vdd $bench::vdd
set nd $bench::netdir
bitcell::readcell $nd

# ---------------------------------------------------------------- deck
set hold {WBL 0 WWL 0 RS0 0 RS1 0 LBL0 vdd LBL1 vdd VPWR vdd VGND 0}
set wr   {WWL vdd RS0 0 RS1 0 LBL0 vdd LBL1 vdd VPWR vdd VGND 0}
set dat $bench::dir/snm.dat
set step 0.005
set D [bench::header "bitcell: hold butterfly, write trip, transient write"]
# rshunt: with the KLU solver (bench::header) the DC operating points of this deck need dynamic and
# true gmin stepping at every sweep start (high-impedance internal nodes of the half-cells and read
# stacks at -40 C: ~1 s each, 30 s per run at ff -40 1.80); 1e15 ohm from every node to ground
# (<= 2 fA) removes that and changes no figure.
append D "
.option rshunt=1e15
.param vdd=$vdd
Vdd vdd 0 $vdd
* half A: Q forced by VIN, read QBa ; half B: QB forced by VIN, read Qb
Vin vin 0 0
[cellcopy a [dict merge $hold {Q vin QB qba}]]
[cellcopy b [dict merge $hold {QB vin Q qb}]]
* write 0: wdrv output low, its rails swept down together (see proc trip); cell Q starts at 1
[tripsrc w0 vg0 $vdd -1 qb0]
Vs0 vg0p vg0 $vdd
Xd0 vg0 wbl0 vg0p vg0 wdrv
[cellcopy w0 [dict merge $wr {WBL wbl0 Q q0 QB qb0}]]
* write 1: wdrv output high, its rails swept up together; cell Q starts at 0
[tripsrc w1 vp1 0 1 q1]
Vs1 vp1 vp1n $vdd
Xd1 vp1 wbl1 vp1 vp1n wdrv
[cellcopy w1 [dict merge $wr {WBL wbl1 Q q1 QB qb1}]]
* transient: Q=1 at start; WD=0, WWL pulse 1-3 ns (write 0); WD=1 at 4 ns, WWL pulse 5-7 ns (write 1)
Vwd wdt 0 pwl(0 0 4n 0 4.1n $vdd)
Vwwl wwlt 0 pwl(0 0 1n 0 1.1n $vdd 3n $vdd 3.1n 0 5n 0 5.1n $vdd 7n $vdd 7.1n 0)
Xdt wdt wblt vdd 0 wdrv
[cellcopy tr {WBL wblt WWL wwlt RS0 0 RS1 0 LBL0 vdd LBL1 vdd VPWR vdd VGND 0 Q qt QB qbt}]
.ic v(qt)=$vdd v(qbt)=0
.control
set numdgt=12
set half = [expr {$vdd/2}]
dc Vin 0 $vdd $step
wrdata $dat v(qba) v(qb)
[trip w0 q0 qb0 wbl0 vg0 lt $vdd -1]
[trip w1 q1 qb1 wbl1 vp1 gt 0 1]
tran 10p 9n
meas tran tq0 find v(qt) at=0.5n
meas tran tq1 find v(qt) at=4n
meas tran tq2 find v(qt) at=9n
echo \"tr_q0 \$&tq0\" >> @RES@
echo \"tr_q1 \$&tq1\" >> @RES@
echo \"tr_q2 \$&tq2\" >> @RES@
.endc
.end
"
file delete -force $dat
set rawres [bench::run bitcell $D]
set r [bench::parse $rawres]
proc bench::run_text {} { return $::rawres }
proc get {k} { global r; expr {[dict exists $r $k] ? [dict get $r $k] : ""} }
lassign [bitcell::snm_dat $dat] lobe_a lobe_b
set snm [expr {$lobe_a ne "" ? min($lobe_a,$lobe_b) : ""}]
set raw [bench::run_text]
set w0v [tripv $raw w0 1]; set w1v [tripv $raw w1 0]
set f0 ""; set f1 ""
if {$w0v eq "NOFLIP"} { set f0 0; set w0v "" } elseif {$w0v ne ""} { set f0 [expr {$w0v/$vdd}] }
if {$w1v eq "NOFLIP"} { set f1 0; set w1v "" } elseif {$w1v ne ""} { set f1 [expr {($vdd-$w1v)/$vdd}] }
# the smaller of the two; a write that never completes (0) decides even if the other is unmeasured
if {$f0 ne "" && $f1 ne ""} { set fmin [expr {min($f0,$f1)}] } elseif {$f0 eq "0" || $f1 eq "0"} { set fmin 0 } else { set fmin "" }

# ---------------------------------------------------------------- transient
set ok ""
lassign [list [get tr_q0] [get tr_q1] [get tr_q2]] q0 q1 q2
if {[string is double -strict $q0] && [string is double -strict $q1] && [string is double -strict $q2]} {
  set ok [expr {$q0 > 0.9*$vdd && $q1 < 0.1*$vdd && $q2 > 0.9*$vdd ? 1 : 0}]
}

bench::fig snm_hold $snm mV %.1f
bench::fig snm_lobe_a $lobe_a mV %.1f
bench::fig snm_lobe_b $lobe_b mV %.1f
bench::fig wtrip0_frac $f0 VDD %.3f
bench::fig wtrip1_frac $f1 VDD %.3f
bench::fig wtrip_frac $fmin VDD %.3f
bench::fig wtrip0_v $w0v V %.3f
bench::fig wtrip1_v $w1v V %.3f
bench::fig write_ok $ok bool %d
bench::finish
