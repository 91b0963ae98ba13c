#!/usr/bin/env tclsh
# bench/ugnm.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE?
#
# Unity-gain noise margin of the local read path, port 0, one bit column: every cell stores the
# conducting value (Q = 1 for port 0), a DC noise Vn sits on all 32 read selects of the port (both
# LBLs), the read clock is high (evaluate, precharge off). UGNM = the Vn at which the NAND-merge
# output equals Vn (first crossing of v(M) - Vn going up from Vn = 0, LBLs starting precharged).
#   ugnm_case2  CKP, delayed clock high: PK1 and (conditionally) PK2 on   (quasi-static ramp) [V]
#   ugnm_pk1    CKP, delayed clock low: PK1 alone                         (quasi-static ramp) [V]
#   ugnm_case1  CKP, transient: Vn applied before the clock edge, PK2 driven by the real delay
#               element; largest Vn at which the NAND output stays <= Vn up to T_keeper      [V]
#   ugnm        the CKP design's figure: min(ugnm_case2, ugnm_case1)                          [V]
#   ugnm_pk0    standard keeper PK0 (quasi-static ramp)                                      [V]
# The precharge clocks of both LBL halves (PCK0A, PCK0B) are stimulus sources rising together with the read
# clock pin: in the macro only the half that holds the word is clocked (the other LBL stays precharged),
# so both LBLs evaluating under the same noise bounds the macro's case from above.
source [file join [file dirname [info script]] lib.tcl]
set opts [bench::init ugnm $argv]
if {[llength $opts]} { bench::die "unknown option [lindex $opts 0]" }
set V $bench::vdd
set wires [bench::schematic]

proc common {variant ckd} {
  global V wires
  set L [list [bench::header "UGNM bench, $variant, $bench::corner $bench::temp C $V V"]]
  lappend L "VDD VPWR 0 $V" "VGND VGND 0 0"
  lappend L [bench::context $variant $wires]
  lappend L "VN VN 0 0"
  for {set w 0} {$w < 32} {incr w} { lappend L "VRS0_$w RS0_$w VN 0" "VRS1_$w RS1_$w 0 0" "VWWL_$w WWL_$w 0 0" }
  lappend L "VWD WD 0 0" "VRCLK1 RCLK1 0 0"
  # precharge clocks (and their complements, for the GBL pulse gate) as stimulus: port 0's both halves
  # rise with the clock pin at 1 ns, port 1 parked
  foreach hh {A B} {
    lappend L "VPCK0$hh PCK0$hh 0 PWL(0 0 1n 0 1.05n $V)" "VPCKN0$hh PCKN0$hh 0 PWL(0 $V 1n $V 1.05n 0)"
    lappend L "VPCK1$hh PCK1$hh 0 0" "VPCKN1$hh PCKN1$hh 0 $V"
  }
  set ns {}
  for {set w 0} {$w < 32} {incr w} { lappend ns "v([bench::cellnode xcol $variant $w q])=$V" "v([bench::cellnode xcol $variant $w qb])=0" }
  lappend ns "v(xcol.lbl0a)=$V" "v(xcol.lbl0b)=$V"
  return [list $L $ns]
}

# ---- DC decks: ckp with CKD high, ckp with CKD low, pk0
proc dcdeck {variant ckdhi tag} {
  global V
  lassign [common $variant $ckdhi] L ns
  # Quasi-static sweep: a DC sweep of this bistable loop (32 latches, the LBL keeper loop) jumps
  # between solution branches (seen at ss/110 C); a slow ramp of Vn in a transient follows the
  # physical branch. The clock pin rises at 1 ns, the delayed clock is forced (the delay element is
  # cut off), then Vn ramps 0 -> 0.9 V from 5 ns to 305 ns (3 mV/ns): C_LBL dV/dt at that rate is
  # ~0.1 uA, far below the stack leakage at the UGN point, so the curve is the DC curve.
  lappend L "VRCLK0 RCLK0 0 PWL(0 0 1n 0 1.05n $V)"
  lappend L ".ic [join $ns { }]"
  set L [string map [list "XDLY0A PCK0A CKD0A VPWR VGND dly" "XDLY0A PCK0A CKDXA VPWR VGND dly\nVCKD0A CKD0A 0 PWL(0 0 1.5n 0 1.55n [expr {$ckdhi ? $V : 0}])" \
                          "XDLY0B PCK0B CKD0B VPWR VGND dly" "XDLY0B PCK0B CKDXB VPWR VGND dly\nVCKD0B CKD0B CKD0A 0"] [join $L \n]]
  set L [string map [list "VN VN 0 0\n" "VN VN 0 PWL(0 0 5n 0 305n 0.9)\n"] $L]
  set C [list ".control" "tran 200p 305n 5n" \
    "echo \"$tag ramp\" >> @RES@" \
    "set wr_singlescale" "wrdata $bench::dir/curve_$tag.txt v(vn) v(xcol.m0)" ".endc" ".end"]
  return "$L\n[join $C \n]"
}

# ---- transient case 1: Vn on the selects from t = 0, clock pin rises at 1 ns, real delay element
proc trdeck {} {
  global V
  lassign [common ckp 1] L ns
  lappend L "VRCLK0 RCLK0 0 PWL(0 0 1n 0 1.05n $V)"
  lappend L ".ic [join $ns { }]"
  set C [list ".control" "set wr_singlescale"]
  # per Vn: the time the NAND output crosses Vn (if it does) and the time PK2 turns on (its gate falls)
  foreach vn {0 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75} {
    lappend C "alter VN dc=$vn" "tran 5p 3.5n" \
      "meas tran tck when v(pck0b)=[expr {$V/2}] rise=1" \
      "meas tran tk2 when v(xcol.xl0b.k2)=[expr {$V/2}] fall=1" \
      "meas tran tx when v(xcol.m0)=[expr {$vn > 0 ? $vn : 0.001}] rise=1" \
      "echo \"tck$vn \$&tck\" >> @RES@" "echo \"tk$vn \$&tk2\" >> @RES@" "echo \"tx$vn \$&tx\" >> @RES@"
  }
  lappend C ".endc" ".end"
  return "[join $L \n]\n[join $C \n]"
}

set decks [list c2 [dcdeck ckp 1 ugnm_case2] p1 [dcdeck ckp 0 ugnm_pk1] p0 [dcdeck pk0 1 ugnm_pk0] tr [trdeck]]
set chans {}
foreach tag {ugnm_case2 ugnm_pk1 ugnm_pk0} { file delete -force $bench::dir/curve_$tag.txt }
foreach {n d} $decks {
  set res $bench::dir/ugnm_$n.res; file delete -force $res
  set f [open $bench::dir/ugnm_$n.sp w]; puts $f [string map [list @RES@ $res] $d]; close $f
  lappend chans [open "|sh -c {cd $bench::dir && ngspice -b ugnm_$n.sp > ugnm_$n.log 2>&1; echo \$?}" r]
}
foreach ch $chans { read $ch; catch {close $ch} }
set d {}
foreach {n -} $decks {
  set res $bench::dir/ugnm_$n.res
  if {[file exists $res]} { set f [open $res]; set d [dict merge $d [bench::parse [read $f]]]; close $f }
}
proc num {d k} { if {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} { return [dict get $d $k] }; return "" }

# case 1: the largest grid Vn at which the NAND output has not reached Vn when PK2 turns on
# (a run where PK2 never turns on, or the output crosses before it does, fails the level)
set c1 ""
if {[num $d tck0] ne ""} {
  set c1 0.0
  foreach vn {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75} {
    set tk [num $d tk$vn]; set tx [num $d tx$vn]
    set ok [expr {$tk ne "" && ($tx eq "" || $tx > $tk)}]
    if {!$ok} break
    set c1 $vn
  }
}
# the crossings are taken from the swept curves (curve_<tag>.txt: time, Vn, V(M)): the first point
# where V(M) >= Vn that persists for the next two points, interpolated between the last point below and
# the first point above.
proc crossing {file} {
  if {![file readable $file]} { return "" }
  set f [open $file]; set pts {}
  foreach l [split [read $f] \n] { if {[llength $l] >= 2 && [string is double -strict [lindex $l 0]]} { lappend pts [lrange $l end-1 end] } }
  close $f
  set n [llength $pts]
  for {set i 1} {$i < $n - 2} {incr i} {
    set ok 1
    foreach j [list $i [expr {$i+1}] [expr {$i+2}]] { lassign [lindex $pts $j] x y; if {$y < $x} { set ok 0 } }
    if {$ok} {
      lassign [lindex $pts [expr {$i-1}]] x0 y0; lassign [lindex $pts $i] x1 y1
      set g0 [expr {$y0 - $x0}]; set g1 [expr {$y1 - $x1}]
      if {$g0 >= 0} { return $x1 }
      return [expr {$x0 + ($x1 - $x0)*(0 - $g0)/($g1 - $g0)}]
    }
  }
  return ""
}
foreach tag {ugnm_case2 ugnm_pk1 ugnm_pk0} { dict set d $tag [crossing $bench::dir/curve_$tag.txt] }
set c2 [num $d ugnm_case2]
bench::fig ugnm_case2 $c2 V %.4f
bench::fig ugnm_pk1 [num $d ugnm_pk1] V %.4f
bench::fig ugnm_case1 $c1 V %.4f
bench::fig ugnm [expr {($c1 eq "" || $c2 eq "") ? "" : min($c1, $c2)}] V %.4f
bench::fig ugnm_pk0 [num $d ugnm_pk0] V %.4f
set tk [num $d tk0]; set tck [num $d tck0]
bench::fig t_keeper_ugnm [expr {($tk eq "" || $tck eq "") ? "" : ($tk-$tck)*1e12}] ps
bench::finish
