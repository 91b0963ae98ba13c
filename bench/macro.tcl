#!/usr/bin/env tclsh
# bench/macro.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE? ?-dut SUBCKT? ?-tstep T? ?-cload F?
#
# The whole macro driven through its pins only (schematic netlist/ with rf32x8_2r1w, or the extracted
# macro: build/netdir/macropex from `make pex`). No initial condition is set inside the macro: the data
# are written through the write port first, so the bench runs unchanged on an extracted netlist.
# 4 ns cycles (250 MHz), clock pins high in the second half (evaluate / write), predecoded lines and
# write data change 0.5 ns after the cycle starts:
# Initial state: every cell Q = 1 (.ic on the storage nodes, found as for the standby point below); a
# write port driver writes one word per cycle (a 0 goes through the write bitline, and one driver cannot
# pull WBL low against several cells' pull-ups: 0.66 V with 8; nor lift it for several 1s at ss/1.62 V).
#   cycles 0, 1  write word 16 <- 00, then word 17 <- 00
#            -> port 0 reading word 0 is the worst pattern (one cell conducting, the 15 others of LBL0A
#               storing the conducting value); LBL0B reading word 16 stays high with 14 of its 15 other
#               cells leaking
#   cycle 2  A: port 0 reads word 0 (FF), port 1 word 16 (00)
#   cycle 3  B: port 0 reads word 16 (00), port 1 word 0 (FF)
#   cycles 4-7 C-F: port 0 reads words 1, 2, 16, 17; port 1 reads 1, 16, 17, 2: each port's outputs make
#            each of the transitions 0->1, 1->1, 1->0, 0->0 once (the average over random data)
#   cycle 8  G: port 0 reads word 18 (FF: LBL0B discharges right after F, in which it stayed high and its
#            PK2 turned on), port 1 reads word 18 (00)
#   standby: a separate DC operating point (i_standby below)
# Figures:
#   func_mac   every DOUT bit of cycles A-F right 0.4 ns after the following rising edge  [bool]
#   t_clk2q    RCLK pin rise (50 %) -> DOUT at 50 %, every output transition of B-F, both ports, worst [ns]
#   t_lbl      word 0's clocked PA line PAC0_0 (50 %: it starts the row driver and the upper LBL half's
#              precharge clock) -> LBL0A of bit 0 at 50 % (falling), cycle A                       [ps]
#   t_ckd      word 16's clocked PA line PAC0_2 (50 %) -> the lower half's keeper clock CKD0B (50 %,
#              rising), cycle B                                                                     [ps]
#   t_keeper   PAC0_2 (50 %) -> PK2 gate of LBL0B of bit 0 (stays high in B: word 16 is 00) at 50 %
#              falling, cycle B (only the half that holds the word is clocked)                      [ps]
#   tk_ratio   t_keeper / t_lbl (the design rule ckp_race, held post-layout on this bench; the two halves
#              are mirror images)                                                                   [ratio]
#   pk2_gate_min  lowest PK2 gate voltage of the LBL that discharges, / VDD: LBL0A of bit 0 in the
#              evaluation phases of A, C, D and LBL0B in G (which follows F, where LBL0B stayed high and
#              its PK2 was on: the keeper clock must be down again before the next evaluation)     [VDD]
#   e_read     supply charge x VDD per 8-bit port access: mean over C-F of the cycle's energy / 2
#              (both ports read in each), clock buffers, delay elements, row drivers included; a cycle's
#              energy: from its clock's rising edge to the next one (its evaluation and the precharge
#              after it)                                                                         [pJ]
#   e_cyc4..7, e_lbl8, e_lbl8x, e_fall8   the energy of each cycle C-F and its split (below, at e_read) [pJ]
#   i_standby  (-standby 1 only) VPWR current at the DC operating point of the standby state (below).
#              Off by default: the operating point of the flat extracted macro with its 256 latches does
#              not converge reliably (direct Newton ran 20 min at some corners; the gmin/source-stepping
#              fallback drops the nodesets and finds the metastable point). Leakage is a device property;
#              the column benches' leakage bench holds the row.                             [uA]
# Output load: -cload (default 5 fF) on every DOUT. -eport 0: port 1 idle in C-F, e_read of port 0 alone.
# -raw FILE: also write every node voltage and i(VDD) of the transient to FILE (ngspice binary raw; about
# 130 MB for the extracted macro), for signoff/wire_energy.py.
# The internal probes (PAC0_0, PAC0_2, LBL0A of bit 0, CKD0B, the PK2 gates of bit 0's port-0 LBLs) are named by
# DIR/PROBES (Tcl: set probe(ck|lbl|ckd|k2a|k2b) NODE); without that file the schematic's hierarchical
# names are used.
source [file join [file dirname [info script]] lib.tcl]
set opts [bench::init macro $argv]
set dut rf32x8_2r1w; set tstep 50p; set cload 5f; set eport both; set standby 0; set rawout ""
foreach {k v} $opts {
  switch -- $k { -raw { set rawout [file normalize $v] } -standby { set standby $v } -eport { set eport $v } -dut { set dut $v } -tstep { set tstep $v } -cload { set cload $v } default { bench::die "unknown option $k" } }
}
set V $bench::vdd
# DUT pins from its subckt line
set dpins ""
foreach f [glob -nocomplain [file join $bench::netdir *.sp]] {
  set h [open $f]; set t [read $h]; close $h
  regsub -all {\n\+} $t { } t
  if {[regexp -nocase -line "^\\.subckt\\s+$dut\\s+(.*)\$" $t -> dpins]} break
}
if {$dpins eq ""} { bench::die "no subckt $dut in $bench::netdir" }
# the DUT subckt's body (continuation lines joined)
proc subckt_text {sub} {
  foreach f [glob -nocomplain [file join $bench::netdir *.sp]] {
    set h [open $f]; set t [read $h]; close $h
    regsub -all {\n\+} $t { } t
    set in 0; set body {}
    foreach l [split $t \n] {
      if {!$in} { if {[regexp -nocase "^\\s*\\.subckt\\s+$sub\\s" $l]} { set in 1 }; continue }
      if {[regexp -nocase {^\s*\.ends} $l]} { return [join $body \n] }
      lappend body $l
    }
  }
  return ""
}
# storage nodes of a flat netlist: {Q-list QB-list}
proc storage_nodes {body} {
  set devs {}
  foreach l [split $body \n] {
    if {[regexp -nocase {^\s*x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s.*w=([0-9.]+)} $l -> d g s b m w]} { lappend devs [list $d $g $s $m $w] }
  }
  # terminals per node, and the pass devices' far terminal fan-out
  set term [dict create]
  foreach dv $devs { lassign $dv d g s m w; dict lappend term $d $dv; dict lappend term $s $dv }
  set qs {}; set qbs {}
  foreach dv $devs {
    lassign $dv d g s m w
    if {$m ne "nfet_01v8_lvt"} continue
    set isq 0
    if {[dict exists $term $g]} {
      foreach t [dict get $term $g] {
        lassign $t td tg ts tm tw
        if {$tm ne "nfet_01v8"} continue
        set far [expr {$td eq $g ? $ts : $td}]
        if {$far in {VGND VPWR}} continue
        if {[dict exists $term $far] && [llength [dict get $term $far]] >= 32} { set isq 1 }
      }
    }
    if {$isq} { lappend qs $g } else { lappend qbs $g }
  }
  return [list [lsort -unique $qs] [lsort -unique $qbs]]
}
set probe(ck) xdut.pac0_0; set probe(ckb) xdut.pac0_2; set probe(lbl) xdut.xcol0.lbl0a
set probe(ckd) xdut.ckd0b; set probe(k2a) xdut.xcol0.xl0a.k2; set probe(k2b) xdut.xcol0.xl0b.k2
if {[file readable $bench::netdir/PROBES]} { source $bench::netdir/PROBES }

set P 4.0
set ncyc 9
# schedule per cycle: {wpa wpb wd r0 r1}: wpa/wpb lists of active write lines, r0/r1 word read or ""
set sched {
  {{2} {0} 0 "" ""}
  {{2} {1} 0 "" ""}
  {{} {} 0 0 16}
  {{} {} 0 16 0}
  {{} {} 0 1 1}
  {{} {} 0 2 16}
  {{} {} 0 16 17}
  {{} {} 0 17 2}
  {{} {} 0 18 18}
}
set zeros {16 17}
# -eport 0: port 1 idle in C-F (its clock parked), e_read = the whole cycle energy (diagnostic)
if {$eport eq "0"} {
  for {set k 4} {$k <= 7} {incr k} { set c [lindex $sched $k]; lset c 4 ""; lset sched $k $c }
} elseif {$eport ne "both"} { bench::die "-eport must be both or 0" }
proc q {w} { global zeros; return [expr {$w in $zeros ? 0 : 255}] }
# a line high during cycles `cs` (0.5 ns after the cycle start to the end of the cycle)
proc pwl {cs} {
  global P V
  set s "0 0"
  foreach c [lsort -integer -unique $cs] {
    set a [expr {$c*$P + 0.5}]; set b [expr {($c+1)*$P + 0.4}]
    append s " ${a}n 0 [expr {$a+0.05}]n $V ${b}n $V [expr {$b+0.05}]n 0"
  }
  return "PWL($s)"
}
# clock pin high in the second half of cycles `cs`
proc clk {cs} {
  global P V
  set s "0 0"
  foreach c $cs {
    set a [expr {$c*$P + $P/2}]; set b [expr {($c+1)*$P}]
    append s " ${a}n 0 [expr {$a+0.05}]n $V ${b}n $V [expr {$b+0.05}]n 0"
  }
  return "PWL($s)"
}
set L [list [bench::header "macro bench, $dut, $bench::corner $bench::temp C $V V"]]
lappend L "VDD VPWR 0 $V" "VGND VGND 0 0"
set on [dict create]
set rc0 {}; set rc1 {}; set wc {}
set k 0
foreach c $sched {
  lassign $c wpa wpb wd r0 r1
  foreach i $wpa { dict lappend on W_PA$i $k }
  foreach i $wpb { dict lappend on W_PB$i $k }
  if {[llength $wpa]} { lappend wc $k }
  for {set b 0} {$b < 8} {incr b} { if {($wd >> $b) & 1} { dict lappend on WD$b $k } }
  foreach p {0 1} r [list $r0 $r1] {
    if {$r eq ""} continue
    dict lappend on R${p}_PA[expr {$r >> 3}] $k
    dict lappend on R${p}_PB[expr {$r & 7}] $k
    lappend rc$p $k
  }
  incr k
}
set conn {}
foreach p $dpins {
  set u [string toupper $p]
  switch -glob -- $u {
    VPWR - VGND { lappend conn $u }
    DOUT* { lappend conn $u; lappend L "CL_$u $u 0 $cload" }
    RCLK0 { lappend conn $u; lappend L "V_$u $u 0 [clk [lsort -unique $rc0]]" }
    RCLK1 { lappend conn $u; lappend L "V_$u $u 0 [clk [lsort -unique $rc1]]" }
    WCLK  { lappend conn $u; lappend L "V_$u $u 0 [clk $wc]" }
    default {
      lappend conn $u
      if {[dict exists $on $u]} { lappend L "V_$u $u 0 [pwl [dict get $on $u]]" } else { lappend L "V_$u $u 0 0" }
    }
  }
}
lappend L "XDUT [join $conn] $dut"
set ns {}
set flat [expr {![regexp -nocase -line {^\s*x\S+\s.*\s(rf_col_ckp|rf_bitcell_2r1w)\s*$} [subckt_text $dut]]}]
if {$flat} {
  lassign [storage_nodes [subckt_text $dut]] qs qbs
  if {[llength $qs] != [llength $qbs] || [llength [lsort -unique [concat $qs $qbs]]] != [llength $qs] + [llength $qbs]} {
    bench::die "storage nodes by connectivity: [llength $qs] Q and [llength $qbs] QB nodes, not two disjoint sets of one per cell"
  }
  foreach n $qs { lappend ns "v(xdut.$n)=$V" }
  foreach n $qbs { lappend ns "v(xdut.$n)=0" }
} else {
  for {set b 0} {$b < 8} {incr b} { for {set w 0} {$w < 32} {incr w} { lappend ns "v(xdut.xcol$b.xc$w.q)=$V" "v(xdut.xcol$b.xc$w.qb)=0" } }
}
for {set i 0} {$i < [llength $ns]} {incr i 200} { lappend L ".ic [join [lrange $ns $i [expr {$i+199}]]]" }
set tend [expr {$ncyc*$P + $P/2 + 0.1}]
set C [list ".control" "tran $tstep ${tend}n"]
if {$rawout ne ""} { file mkdir [file dirname $rawout]; lappend C "set filetype=binary" "write $rawout" }
set h [expr {$V/2}]
# function: every read bit 0.4 ns after the next rising edge
set checks {}
set k 0
foreach c $sched {
  lassign $c wpa wpb wd r0 r1
  foreach p {0 1} r [list $r0 $r1] {
    if {$r eq ""} continue
    set ts [expr {($k+1)*$P + 0.4}]
    for {set b 0} {$b < 8} {incr b} {
      set m f_${k}_${p}_$b
      lappend C "meas tran $m find v(dout${p}_$b) at=${ts}n" "echo \"$m \$&$m\" >> @RES@"
      lappend checks [list $m [expr {([q $r] >> $b) & 1}]]
    }
  }
  incr k
}
# clock-to-output: every DOUT transition in cycles B-G (3..8), against the rising edge of that cycle's clock
set tcq {}
for {set k 3} {$k <= 8} {incr k} {
  set tr [expr {$k*$P + $P/2 + 0.025}]
  set tw0 [expr {$k*$P + $P/2}]; set tw1 [expr {($k+1)*$P}]
  lassign [lindex $sched $k] - - - r0 r1
  lassign [lindex $sched [expr {$k-1}]] - - - p0 p1
  foreach p {0 1} r [list $r0 $r1] pr [list $p0 $p1] {
    if {$r eq "" || $pr eq ""} continue
    for {set b 0} {$b < 8} {incr b} {
      set nv [expr {([q $r] >> $b) & 1}]; set ov [expr {([q $pr] >> $b) & 1}]
      if {$nv == $ov} continue
      set m d_${k}_${p}_$b
      set dir [expr {$nv ? "rise=1" : "fall=1"}]
      lappend C "meas tran $m when v(dout${p}_$b)=$h $dir td=${tw0}n" "echo \"$m \$&$m\" >> @RES@"
      lappend tcq [list $m $tr $tw1]
    }
  }
}
# t_lbl, cycle A (k = 2)
set tA [expr {2*$P + $P/2}]
lappend C "meas tran ck_a when v($probe(ck))=$h rise=1 td=${tA}n" "echo \"ck_a \$&ck_a\" >> @RES@"
lappend C "meas tran lbl_a when v($probe(lbl))=$h fall=1 td=${tA}n" "echo \"lbl_a \$&lbl_a\" >> @RES@"
# conditional keeper, port 0, bit 0: T_keeper in cycle B = PAC0_2 -> the PK2 gate of LBL0B (word 16 is
# 00: LBL0B stays high while its half is clocked) at 50 % falling; the PK2 gate of the LBL that
# discharges must stay high through those evaluation phases: LBL0A in A, C and D, LBL0B in G (after F,
# where LBL0B stayed high and its PK2 turned on: the keeper clock must be down again by then)
set tB [expr {3*$P + $P/2}]
lappend C "meas tran ckb_b when v($probe(ckb))=$h rise=1 td=${tB}n" "echo \"ckb_b \$&ckb_b\" >> @RES@"
lappend C "meas tran k2b_b when v($probe(k2b))=$h fall=1 td=${tB}n" "echo \"k2b_b \$&k2b_b\" >> @RES@"
lappend C "meas tran ckd_b when v($probe(ckd))=$h rise=1 td=${tB}n" "echo \"ckd_b \$&ckd_b\" >> @RES@"
foreach {k pr} {2 k2a 4 k2a 5 k2a 8 k2b} {
  lappend C "meas tran k2m_$k min v($probe($pr)) from=[expr {$k*$P + $P/2}]n to=[expr {($k+1)*$P}]n" "echo \"k2m_$k \$&k2m_$k\" >> @RES@"
}
# energy per cycle C-F: from the clock's rising edge of the cycle to that of the next, i.e. the cycle's
# evaluation and the whole precharge that follows it (the recharge of what it discharged). A window that
# starts early in the precharge instead (it did: 0.45 ns after the cycle start) books the end of a slow
# recharge (t_pre ~1.1 ns at ss/-40 C) to the next cycle, which made the split below wrong at ss.
for {set k 4} {$k <= 7} {incr k} {
  lappend C "meas tran q_$k integ i(VDD) from=[expr {$k*$P + $P/2}]n to=[expr {($k+1)*$P + $P/2}]n" "echo \"q_$k \$&q_$k\" >> @RES@"
}
lappend C "echo \"done 1\" >> @RES@" ".endc" ".end"
set d [bench::parse [bench::run macro [join [concat $L $C] \n]]]
proc num {k} { global d; if {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} { return [dict get $d $k] }; return "" }

set ok [dict exists $d done]
set nbad 0
foreach ch $checks {
  lassign $ch m e
  set x [num $m]
  if {$x eq "" || ($e && $x < 0.7*$V) || (!$e && $x > 0.3*$V)} { incr nbad; puts stderr "macro: $m read [expr {$x eq "" ? "?" : $x}] expected $e" }
}
bench::fig func_mac [expr {$ok && $nbad == 0 && [llength $checks] > 0 ? 1 : 0}] bool %d
set worst ""
foreach t $tcq {
  lassign $t m tr tw1
  set x [num $m]
  if {$x eq "" || $x*1e9 > $tw1 + 0.5} { set worst FAIL; puts stderr "macro: $m no transition in its cycle"; break }
  set dt [expr {$x*1e9 - $tr}]
  if {$worst eq "" || $dt > $worst} { set worst $dt }
}
bench::fig t_clk2q [expr {[llength $tcq] ? $worst : ""}] ns
set a [num ck_a]; set b [num lbl_a]
bench::fig t_lbl [expr {$a ne "" && $b ne "" && $b > $a ? ($b - $a)*1e12 : ""}] ps %.1f
set cb [num ckb_b]; set kb [num k2b_b]; set cd [num ckd_b]
set tk [expr {$cb ne "" && $kb ne "" && $kb > $cb ? $kb - $cb : ""}]
bench::fig t_ckd [expr {$cb ne "" && $cd ne "" && $cd > $cb ? ($cd - $cb)*1e12 : ""}] ps %.1f
bench::fig t_keeper [expr {$tk eq "" ? "" : $tk*1e12}] ps %.1f
bench::fig tk_ratio [expr {$tk ne "" && $a ne "" && $b ne "" && $b > $a ? $tk/($b - $a) : ""}] ratio %.3f
set k2m {}
foreach k {2 4 5 8} { set x [num k2m_$k]; if {$x eq ""} { set k2m ""; break }; lappend k2m $x }
bench::fig pk2_gate_min [expr {$k2m eq "" ? "" : [tcl::mathfunc::min {*}$k2m]/$V}] VDD %.3f
set es {}
set np [expr {$eport eq "both" ? 2.0 : 1.0}]
for {set k 4} {$k <= 7} {incr k} { set qk [num q_$k]; if {$qk ne ""} { lappend es [expr {-$qk*$V/$np}] } }
bench::fig e_read [expr {[llength $es] == 4 ? ([tcl::mathop::+ {*}$es]/4.0)*1e12 : ""}] pJ
# energy by evaluation cycle (both ports together; -eport both only) and what it splits into. The
# GBL holds the read data through the precharge phase and is precharged by a pulse at the start of the next
# evaluation, so an output pulses on an unchanged read (port 0 on 1->1, port 1 on 0->0). In 8-bit units, C-F hold:
#   C  port 0 0->1, port 1 1->1:  LBL discharges 1, DOUT rises 1, DOUT falls 0
#   D  port 0 1->1 (pulse), port 1 1->0:   2, 1, 2
#   E  port 0 1->0, port 1 0->0 (pulse):   1, 1, 2
#   F  port 0 0->0, port 1 0->1:   0, 1, 0
# With cycle = base + a (LBLs) + r (DOUT rises) + f (DOUT falls):
#   e_lbl8   = C - F          a: 8 LBLs that discharge (and what follows from them) against 8 that stay high
#   e_lbl8x  = D - E          a again, from the other pair: the check of the linear model
#   e_fall8  = (E - C)/2      f: one falling 8-bit output transition (the internal nodes that rise with it)
# Every cycle has exactly one rising 8-bit output transition, so r (the DOUT wire and load, the larger part
# of a pulse) is not separable from the base with this schedule; no pulse share is derived from it.
if {$eport eq "both"} {
  for {set k 4} {$k <= 7} {incr k} { set qk [num q_$k]; bench::fig e_cyc$k [expr {$qk eq "" ? "" : -$qk*$V*1e12}] pJ }
  if {[llength $es] == 4} {
    lassign [lmap e $es {expr {2*$e*1e12}}] eC eD eE eF
    bench::fig e_lbl8 [expr {$eC - $eF}] pJ
    bench::fig e_lbl8x [expr {$eD - $eE}] pJ
    bench::fig e_fall8 [expr {($eE - $eC)/2.0}] pJ
  } else { foreach n {e_lbl8 e_lbl8x e_fall8} { bench::fig $n "" pJ } }
}
# ---- standby leakage: DC operating point, every input low (clock pins parked low), every cell holding
# Q = 1. The transient cannot give it: after the last access the supply current still decays (high-
# impedance stack nodes charging through leakage; 136 nA 12 ns after the last clock, 27 nA after 100 ns,
# at tt). The operating point needs the storage nodes named: in the schematic they are
# xdut.xcolB.xcW.q/qb; in a flat (extracted) netlist they are found by connectivity: the gate of a
# nfet_01v8_lvt read-data device is Q when a write pass nfet (its other terminal a signal net shared
# by 32 such devices: the WBL) touches it, else QB.
if {$standby} {
set ncell [expr {[llength $ns]/2}]
set L2 [list [bench::header "macro standby leakage, $dut, $bench::corner $bench::temp C $V V"] "VDD VPWR 0 $V" "VGND VGND 0 0"]
set conn {}
foreach p $dpins {
  set u [string toupper $p]
  if {$u in {VPWR VGND}} { lappend conn $u } elseif {[string match DOUT* $u]} { lappend conn $u; lappend L2 "CL_$u $u 0 $cload" } else { lappend conn $u; lappend L2 "V_$u $u 0 0" }
}
lappend L2 "XDUT [join $conn] $dut"
for {set i 0} {$i < [llength $ns]} {incr i 200} { lappend L2 ".nodeset [join [lrange $ns $i [expr {$i+199}]]]" }
lappend L2 ".option itl1=2000" ".control" "op" "echo \"isb \$&i(VDD)\" >> @RES@"
# the state held: the storage nodes after the op, counted right (Q above 0.9 VDD, QB below 0.1 VDD)
set nq 0
foreach x $ns { if {[regexp {^(v\(\S+\))=} $x -> vn]} { lappend L2 "echo \"st[incr nq] \$&$vn\" >> @RES@" } }
lappend L2 ".endc" ".end"
set d2 [bench::parse [bench::run standby [join $L2 \n]]]
set held 0; set k 0
foreach x $ns {
  incr k
  if {![dict exists $d2 st$k]} continue
  set v [dict get $d2 st$k]
  if {[string match "*=$V" $x] ? $v > 0.9*$V : $v < 0.1*$V} { incr held }
}
set isb [expr {[dict exists $d2 isb] && [string is double -strict [dict get $d2 isb]] ? -[dict get $d2 isb]*1e6 : ""}]
if {$ncell != 256 || $held != 2*$ncell} { puts stderr "macro: standby state: $ncell cells found (256 expected), $held of [expr {2*$ncell}] storage nodes held"; set isb "" }
bench::fig i_standby $isb uA %.4g
bench::fig n_cells_standby $ncell count %d
}
bench::fig n_tcq [llength $tcq] count %d
bench::finish
