#!/usr/bin/env tclsh
# bench/read.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE? ?-variants {ckp pk0}? ?-wires 1?
#
# Read timing of one bit column (both read ports, the write port) at one PVT point, for the design
# with the conditional keeper (ckp) and for the standard keeper (pk0) as the comparison.
# Stimulus at 250 MHz (4 ns period, 50 % duty): the read-clock pins RCLK0/RCLK1 and the write clock
# are high in the second half of each cycle (evaluate / write), low in the first (precharge).
# Data: words 0-15 hold Q = 1, words 16-31 hold Q = 0 (port 0 conducts on Q = 1, port 1 on Q = 0), so
# the word read in cycle A is the worst pattern on each port: one cell conducting and the 15 others of
# its LBL leaking.
#   A (eval 2-4 ns):   port 0 reads word 0 (1),  port 1 reads word 16 (0)
#   B (eval 6-8 ns):   port 0 reads word 16 (0), port 1 reads word 0 (1); write word 15 <- 0
#   C (eval 10-12 ns): both ports read word 15 (0);                        write word 31 <- 1
#   D (eval 14-16 ns): both ports read word 31 (1)
# Figures (ckp design; the pk0 ones carry the suffix _pk0):
#   t_lbl     the clocked PA line of the word read (PACp_i, 50 %: it starts the row driver and the LBL
#             half's precharge clock) -> LBL at 50 %, cycle A, worst of the two ports             [ps]
#   t_clk2q   pin RCLK (50 %) -> DOUT at 50 %, cycles A and B, both ports, worst         [ns]
#   t_eval    pin RCLK -> DOUT settled at 90 % (rise) / 10 % (fall), worst               [ns]
#   t_pre     pin fall -> discharged LBL back at 90 % VDD, worst (the GBL holds the data through the
#             precharge phase; its precharge pulse at the next rising edge is inside t_eval)       [ns]
#   fmax_read 1 / (2 max(t_eval, t_pre))                                                  [MHz]
#   func_ok   every read of A-D correct at the end of its evaluation and after the clock falls [bool]
#   t_local   PAC0_0 (50 %) -> NAND-merge output at 50 %, port 0, cycle A (local read)      [ps]
#   q_cont    charge through the keepers of the falling LBL from PCK0A rise to LBL at 10 % VDD, port 0 [fC]
#   t_keeper  PAC0_1 (50 %) -> PK2 gate of LBL0A at 50 % (falling), port 0, cycle C (word 15, written 0
#             in B: LBL0A stays high while its half is clocked)                                  [ps]
#   tk_ratio  t_keeper / t_lbl(port 0)
#   pk2_gate_min  lowest PK2 gate voltage of the evaluating LBL during cycle A, / VDD (1: PK2 stayed off)
# Only the LBL half that holds the word read is clocked (its precharge clock PCKpA/PCKpB and its delayed
# clock); the other half keeps its precharge on.
source [file join [file dirname [info script]] lib.tcl]
set opts [bench::init read $argv]
set variants {ckp pk0}; set wires [bench::schematic]
foreach {k v} $opts {
  switch -- $k { -variants { set variants $v } -wires { set wires $v } default { bench::die "unknown option $k" } }
}
set V $bench::vdd
set tr 50p
proc pulse_hi {t0 t1} {
  # PWL high from t0 to t1 (ns), edges 50 ps
  global V
  return "0 0 ${t0}n 0 [expr {$t0+0.05}]n $V ${t1}n $V [expr {$t1+0.05}]n 0"
}
proc deck {variant} {
  global V wires
  array set ex [bench::ext]
  set L [list [bench::header "read bench, $variant, $bench::corner $bench::temp C $V V"]]
  lappend L "VDD VPWR 0 $V"
  # clock pins: high 2-4, 6-8, 10-12, 14-16 ns
  foreach p {0 1} { lappend L "VRCLK$p RCLK$p 0 PULSE(0 $V 2n 50p 50p 1.95n 4n)" }
  lappend L "VWCLK WCLK 0 PWL(0 0 6n 0 6.05n $V 7.95n $V 8n 0 10n 0 10.05n $V 11.95n $V 12n 0)"
  lappend L "VWCK WCK 0 0"
  lappend L [bench::context $variant $wires]
  # write clock: buffered like the read clocks
  lappend L "XCKBW WCLK WCKI WCKBI VPWR VGND ckbuf"
  # final decode: port 0 reads words 0, 16, 15, 31 in cycles A-D; port 1 16, 0, 15, 31;
  # the write port writes word 15 in B and word 31 in C
  lappend L [bench::decoder 0 CK0 {0 0 1 16 2 15 3 31} $wires]
  lappend L [bench::decoder 1 CK1 {0 16 1 0 2 15 3 31} $wires]
  lappend L [bench::decoder W WCKI {1 15 2 31} $wires]
  # write data: 0 for cycle B, 1 for cycle C (changes while WCLK is low)
  lappend L "VWD WD 0 PWL(0 0 8.5n 0 8.55n $V)"
  lappend L "VGND VGND 0 0"
  # initial state: words 0-15 Q = 1, 16-31 Q = 0; latches so that each first read toggles its output
  set ic {}
  for {set w 0} {$w < 32} {incr w} {
    set q [expr {$w < 16 ? $V : 0}]; set qb [expr {$w < 16 ? 0 : $V}]
    lappend ic "v([bench::cellnode xcol $variant $w q])=$q" "v([bench::cellnode xcol $variant $w qb])=$qb"
  }
  lappend ic "v(xcol.gbl0)=$V" "v(xcol.gbl1)=$V"
  lappend L ".ic [join $ic { }]"
  # keeper device models as the netlist folder has them (the all-LVT comparison variant differs)
  set km {}
  foreach f [glob -nocomplain -directory $bench::netdir *.sp] {
    set fh [open $f]
    foreach l [split [read $fh] \n] { if {[regexp {^(XPK[012]) .*(sky130_fd_pr__\S+)} $l -> n m]} { dict set km $n $m } }
    close $fh
  }
  foreach n {XPK0 XPK1 XPK2} { if {![dict exists $km $n]} { dict set km $n sky130_fd_pr__pfet_01v8_hvt } }
  set K1 "@m.xcol.xl0a.xpk1.m[dict get $km XPK1]\[id\]"
  set K2 "@m.xcol.xl0a.xpk2.m[dict get $km XPK2]\[id\]"
  set K0 "@m.xcol.xl0a.xpk0.m[dict get $km XPK0]\[id\]"
  set keepers [expr {$variant eq "ckp" ? [list $K1 $K2] : [list $K0]}]
  if {[llength [bench::keepers $variant]]} { set keepers [bench::keepers $variant] }
  lappend L ".save v(rclk0) v(rclk1) v(ck0) v(ck1) v(pac0_0) v(pac0_1) v(pac1_2) v(pck0a) v(pck1b) v(pck0b) v(pren0) v(dout0) v(dout1) v(xcol.lbl0a) v(xcol.lbl0b) v(xcol.lbl1a) v(xcol.lbl1b) v(xcol.gbl0) v(xcol.gbl1) [join $keepers { }] [expr {[info exists ex(ckp,k2)] ? "" : "v(xcol.xl0a.k2)"}] v(ckd0a) v(rs0_0) v(xcol.m0)[expr {[info exists ex(ckp,k2)] && $variant eq "ckp" ? " v(xcol.xs0a.$ex(ckp,k2))" : ""}]"
  set h [expr {$V/2}]; set hi [expr {0.9*$V}]; set lo [expr {0.1*$V}]
  set C {}
  lappend C ".control" "set wr_singlescale" "tran 5p 17.5n" 
  # LBL evaluation: the LBL's precharge clock -> LBL 50 %, cycle A
  lappend C "meas tran t_lbl0 trig v(pac0_0) val=$h rise=1 targ v(xcol.lbl0a) val=$h fall=1"
  lappend C "meas tran t_lbl1 trig v(pac1_2) val=$h rise=1 targ v(xcol.lbl1b) val=$h fall=1"
  # clock to read data: A (port 0 rises, port 1 falls), B (port 0 falls, port 1 rises)
  lappend C "meas tran tcq0a trig v(rclk0) val=$h rise=1 targ v(dout0) val=$h rise=1"
  lappend C "meas tran tcq1a trig v(rclk1) val=$h rise=1 targ v(dout1) val=$h fall=1"
  lappend C "meas tran tcq0b trig v(rclk0) val=$h rise=2 targ v(dout0) val=$h fall=1"
  lappend C "meas tran tcq1b trig v(rclk1) val=$h rise=2 targ v(dout1) val=$h rise=1"
  lappend C "meas tran tev0a trig v(rclk0) val=$h rise=1 targ v(dout0) val=$hi rise=1"
  lappend C "meas tran tev1a trig v(rclk1) val=$h rise=1 targ v(dout1) val=$lo fall=1"
  lappend C "meas tran tev0b trig v(rclk0) val=$h rise=2 targ v(dout0) val=$lo fall=1"
  lappend C "meas tran tev1b trig v(rclk1) val=$h rise=2 targ v(dout1) val=$hi rise=1"
  # precharge after cycle A: pin falls at 4 ns
  lappend C "meas tran tpl0 trig v(rclk0) val=$h fall=1 targ v(xcol.lbl0a) val=$hi rise=1"
  lappend C "meas tran tpl1 trig v(rclk1) val=$h fall=1 targ v(xcol.lbl1b) val=$hi rise=1"
  # local read: PCK -> NAND-merge output (driver + LBL + merge, the paper's "total local read")
  lappend C "meas tran t_local trig v(pac0_0) val=$h rise=1 targ v(xcol.m0) val=$h rise=1"
  # stage breakdown, port 0, cycle A (pin -> CK -> RS -> LBL -> M -> GBL -> DOUT)
  lappend C "meas tran b_ck trig v(rclk0) val=$h rise=1 targ v(ck0) val=$h rise=1"
  lappend C "meas tran b_rs trig v(ck0) val=$h rise=1 targ v(rs0_0) val=$h rise=1"
  lappend C "meas tran b_pac trig v(ck0) val=$h rise=1 targ v(pac0_0) val=$h rise=1"
  lappend C "meas tran b_pck trig v(pac0_0) val=$h rise=1 targ v(pck0a) val=$h rise=1"
  lappend C "meas tran b_lbl trig v(rs0_0) val=$h rise=1 targ v(xcol.lbl0a) val=$h fall=1"
  lappend C "meas tran b_m trig v(xcol.lbl0a) val=$h fall=1 targ v(xcol.m0) val=$h rise=1"
  lappend C "meas tran b_g trig v(xcol.m0) val=$h rise=1 targ v(xcol.gbl0) val=$h fall=1"
  lappend C "meas tran b_o trig v(xcol.gbl0) val=$h fall=1 targ v(dout0) val=$h rise=1"
  # keeper timing and contention, port 0, cycle A
  lappend C "meas tran t_ckd trig v(pac0_0) val=$h rise=1 targ v(ckd0a) val=$h rise=1"
  # T_keeper: PAC0_1 (word 15's clocked PA line, it rises only in C) -> PK2 gate of LBL0A in cycle C, when port 0 reads word 15 (written 0 in B): the
  # LBL stays high while its half is clocked (only the half that holds the word is clocked, so an LBL
  # of the other half never sees its keeper clock). The same on the schematic and on the extracted
  # slice (LBL0A's keeper NAND output by its extracted name). PCK0A rises in A and C (B and D read half B).
  set k2n [expr {[info exists ex(ckp,k2)] && $variant eq "ckp" ? "xcol.xs0a.$ex(ckp,k2)" : "xcol.xl0a.k2"}]
  lappend C "meas tran t_k2 trig v(pac0_1) val=$h rise=1 targ v($k2n) val=$h fall=1 td=10n"
  # PK2 of the LBL that falls in cycle A must stay off (its gate high) through the evaluation
  lappend C "meas tran k2min min v($k2n) from=2n to=4n"
  lappend C "meas tran t_ck0r when v(pck0a)=$h rise=1"
  lappend C "meas tran t_lbl10 when v(xcol.lbl0a)=$lo fall=1"
  lappend C "let ik = [join $keepers { + }]"
  lappend C "meas tran q_cont integ ik from=t_ck0r to=t_lbl10"
  # functional samples: end of each evaluation and 1 ns into the next precharge
  set k 0
  foreach {t0 e0 e1} {3.95 1 0 7.95 0 1 11.95 0 0 15.95 1 1} {
    set t1 [expr {$t0 + 1.05}]
    lappend C "meas tran d0e$k find v(dout0) at=${t0}n" "meas tran d1e$k find v(dout1) at=${t0}n"
    lappend C "meas tran d0h$k find v(dout0) at=${t1}n" "meas tran d1h$k find v(dout1) at=${t1}n"
    lappend C "echo \"exp$k $e0$e1\" >> @RES@"
    incr k
  }
  set ms {t_lbl0 t_lbl1 tcq0a tcq1a tcq0b tcq1b tev0a tev1a tev0b tev1b tpl0 tpl1 b_pac b_pck t_ckd t_k2 k2min q_cont t_local b_ck b_rs b_lbl b_m b_g b_o}
  for {set i 0} {$i < 4} {incr i} { lappend ms d0e$i d1e$i d0h$i d1h$i }
  foreach m $ms { lappend C "echo \"$m \$&$m\" >> @RES@" }
  lappend C "echo \"done 1\" >> @RES@" ".endc" ".end"
  return [join [concat $L $C] \n]
}

# run the variants in parallel (one ngspice each)
set chans {}
foreach v $variants {
  set d [deck $v]
  set sp $bench::dir/read_$v.sp
  set res $bench::dir/read_$v.res
  file delete -force $res
  set f [open $sp w]; puts $f [string map [list @RES@ $res] $d]; close $f
  lappend chans $v [open "|sh -c {cd $bench::dir && ngspice -b read_$v.sp > read_$v.log 2>&1; echo \$?}" r]
}
foreach {v ch} $chans { read $ch; catch {close $ch} }

proc num {d k} { if {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} { return [dict get $d $k] }; return "" }
proc maxof {args} { set m ""; foreach a $args { if {$a eq ""} { return "" }; if {$m eq "" || $a > $m} { set m $a } }; return $m }

foreach v $variants {
  set res $bench::dir/read_$v.res
  set d {}
  if {[file exists $res]} { set f [open $res]; set d [bench::parse [read $f]]; close $f }
  set sfx [expr {$v eq "ckp" ? "" : "_$v"}]
  set tl [maxof [num $d t_lbl0] [num $d t_lbl1]]
  set tcq [maxof [num $d tcq0a] [num $d tcq1a] [num $d tcq0b] [num $d tcq1b]]
  set tev [maxof [num $d tev0a] [num $d tev1a] [num $d tev0b] [num $d tev1b]]
  set tpre [maxof [num $d tpl0] [num $d tpl1]]
  # functional: every sample on the expected side of VDD/2
  set ok [expr {[dict exists $d done] ? 1 : 0}]
  for {set i 0} {$i < 4 && $ok} {incr i} {
    if {![dict exists $d exp$i]} { set ok 0; break }
    lassign [split [dict get $d exp$i] ""] e0 e1
    foreach {k e} [list d0e$i $e0 d1e$i $e1 d0h$i $e0 d1h$i $e1] {
      set x [num $d $k]
      if {$x eq "" || ($e == 1 && $x < $V/2) || ($e == 0 && $x > $V/2)} { set ok 0 }
    }
  }
  bench::fig t_lbl$sfx [expr {$tl eq "" ? "" : $tl*1e12}] ps
  bench::fig t_clk2q$sfx [expr {$tcq eq "" ? "" : $tcq*1e9}] ns
  bench::fig t_eval$sfx [expr {$tev eq "" ? "" : $tev*1e9}] ns
  bench::fig t_pre$sfx [expr {$tpre eq "" ? "" : $tpre*1e9}] ns
  set fm [expr {($tev eq "" || $tpre eq "") ? "" : 1e-6/(2*max($tev, $tpre))}]
  bench::fig fmax_read$sfx $fm MHz
  bench::fig func_ok$sfx $ok bool %d
  set tloc [num $d t_local]
  bench::fig t_local$sfx [expr {$tloc eq "" ? "" : $tloc*1e12}] ps
  set q [num $d q_cont]
  bench::fig q_cont$sfx [expr {$q eq "" ? "" : abs($q)*1e15}] fC
  if {$v eq "ckp"} {
    set tk [num $d t_k2]
    bench::fig t_keeper [expr {$tk eq "" ? "" : $tk*1e12}] ps
    bench::fig tk_ratio [expr {($tk eq "" || [num $d t_lbl0] eq "") ? "" : $tk/[num $d t_lbl0]}] ratio %.3f
    # lowest voltage of the PK2 gate of the LBL that evaluates in cycle A: near VDD when PK2 stayed off
    set k2 [num $d k2min]
    bench::fig pk2_gate_min [expr {$k2 eq "" ? "" : $k2/$V}] VDD %.3f
  }
}
bench::finish
