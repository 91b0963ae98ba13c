#!/usr/bin/env tclsh
# bench/mc.tcl -- mismatch Monte Carlo of one spec figure (issue 4).
#
#   tclsh bench/mc.tcl FIGURE CORNER TEMP VDD -seeds FILE ?-jobs N? ?-netdir DIR? -out FILE ?-mm 0|1?
#                      ?-batch K?
#
#   FIGURE  ugnm | snm | wtrip | tlbl (the spec row id; limit, kind and unit come from spec/spec.tcl)
#   -seeds  one integer per line, '#' starts a comment; every seed is one sample (a seed may repeat:
#           a repeated seed must give the same value to the digit)
#   -jobs   parallel ngspice processes (default: nproc); the seed list is dealt round-robin to chunks
#   -batch  at most K seeds per ngspice session (default 10; memory, see below)
#   -mm 0   models without mismatch (the plain corner library): every sample must equal the nominal
#           bench's figure (a check of the MC deck against the bench, not an MC run)
#
# Models: <corner>_mm of the combined sky130 library = the process corner's parameters with
# MC_MM_SWITCH=1, i.e. the corner plus a per-instance AGAUSS draw of vth0 (and tox, ...) scaled by
# 1/sqrt(l*w*mult), on every device of the deck. Each ngspice process runs its seeds in one session:
#     foreach s SEEDS; setseed $s; mc_source; <analyses>; echo results; destroy all; remcirc; end
# (mc_source re-reads the deck, so the draw depends on the seed alone, not on the seed's position
# in the list or on the job it ran in).
#
# Circuits (every device of the circuit under test is instantiated once, so it carries one draw):
#   ugnm   bench/ugnm.tcl's DC deck (column ckp + context, noise Vn on the 32 port-0 selects, read
#          clock high, CKD forced): Vn swept 0..0.9 V twice on the same instances, CKD high
#          (ugnm_case2: PK1 + conditional PK2) then CKD low (ugnm_pk1: PK1 alone).
#          Sample value = min(ugnm_case2, ugnm_pk1). The spec figure is min(case2, case1 transient);
#          case 1 (PK2 turned on by the real delay element after T_keeper) can only be at or above
#          the PK1-alone DC level, so the MC value is a lower bound of the spec figure
#          (nominal ff 110 1.98: pk1 0.573 <= case1 0.600 <= case2 0.633 V). The transient ladder of
#          case 1 (11 transients per sample, 0.05 V grid) is not run in the MC (cost, resolution).
#   snm    ONE instance of the cell (11 devices, hold bias: WWL = WBL = RS = 0, LBLs at VDD). Its latch
#          nodes Q and QB each hang on a source through a resistor that is 1 mOhm (node forced) or
#          1e15 Ohm (node free). Sweep 1 forces Q and records QB (curve 1 = half A of
#          bench/bitcell.tcl); sweep 2 forces QB and records Q (curve 2 = half B). A forced node is
#          exactly bench/bitcell.tcl's "node replaced by VIN", but both curves come from the same 4
#          latch devices (and read/write devices) with their one draw each. Largest square as in
#          bench/bitcell.tcl (bitcell::snm), smaller lobe.
#   wtrip  ONE cell instance and ONE write driver (wdrv): the write-0 and the write-1 trip sweeps of
#          bench/bitcell.tcl (tripsrc/trip: rails of the driver moved together, 4-level refinement of
#          the fold) run one after the other on the same instances; mode sources select which rail
#          drives the driver and which start-state helper is on. Value = min(write-0, write-1 frac).
#   tlbl   bench/read.tcl's column (ckp) with bench::context and bench::decoder, cycle A only
#          (port 0 reads word 0 = 1, port 1 reads word 16 = 0: one cell conducting, 15 leaking),
#          transient to 3.2 ns; value = max over the ports of CK 50 % -> LBL 50 % [ps].
#
# Output (-out FILE): "# ..." header (figure, corner, date, commit, library), then
#   sample <seed> <value|FAIL> <unit>          one per seed, in the seeds file's order
#   detail <seed> <name> <value> <unit>        the parts of a sample (e.g. ugnm_case2, ugnm_pk1)
#   mean / sigma (n-1) / min / max / m3s <value> <unit>, limit <value> <unit>,
#   n <samples> count, nfail <samples failing the limit or unmeasured> count
# m3s = mean - 3 sigma (kind min) or mean + 3 sigma (kind max). Exit 0 when the run completed
# (the limit check is bench/mc_report.tcl's), 2 on a usage error.
set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
set ::bitcell_lib 1
source $here/bitcell.tcl

if {[llength $argv] < 4} {
  puts stderr "usage: tclsh bench/mc.tcl ugnm|snm|wtrip|tlbl CORNER TEMP VDD -seeds FILE ?-jobs N? ?-netdir DIR? -out FILE ?-mm 0|1?"
  exit 2
}
set fig [lindex $argv 0]
if {$fig ni {ugnm snm wtrip tlbl}} { puts stderr "mc: unknown figure '$fig' (ugnm, snm, wtrip, tlbl)"; exit 2 }
set opts [bench::init mc_$fig [lrange $argv 1 end]]
set seedfile ""; set jobs [exec nproc]; set mm 1; set batch 10
foreach {k v} $opts {
  switch -- $k {
    -seeds { set seedfile [file normalize $v] }
    -jobs  { set jobs $v }
    -mm    { set mm $v }
    -batch { set batch $v }
    default { bench::die "unknown option $k" }
  }
}
if {$bench::outfile eq ""} { bench::die "-out FILE is required" }
if {$seedfile eq "" || ![file readable $seedfile]} { bench::die "-seeds FILE is required and must be readable" }
if {![string is integer -strict $jobs] || $jobs < 1} { bench::die "-jobs must be a positive integer" }
if {$mm ni {0 1}} { bench::die "-mm must be 0 or 1" }
if {![string is integer -strict $batch] || $batch < 1} { bench::die "-batch must be a positive integer" }
set seeds {}
set f [open $seedfile]
foreach l [split [read $f] \n] {
  set l [string trim [lindex [split $l #] 0]]
  if {$l eq ""} continue
  if {![string is integer -strict $l] || $l < 0} { bench::die "$seedfile: '$l' is not a non-negative integer seed" }
  lappend seeds $l
}
close $f
if {![llength $seeds]} { bench::die "$seedfile holds no seed" }

# spec row
source $bench::root/spec/spec.tcl
set row ""
foreach r $SPEC { if {[dict get $r id] eq $fig} { set row $r } }
if {$row eq ""} { bench::die "spec/spec.tcl has no row '$fig'" }
set kind [dict get $row kind]; set limit [dict get $row limit]; set unit [dict get $row unit]

set V $bench::vdd; set vdd $V
set wires [expr {[file tail $bench::netdir] eq "netlist"}]
set rundir $bench::dir/[file rootname [file tail $seedfile]][expr {$mm ? "" : "_nomm"}]
file mkdir $rundir

# ================================================================ decks
# Each builder returns {circuit spiceinit_hsa control_pre per_seed_body}; the body writes
# "key value" lines with echo ... >> @RES@ (after "seed N" and before "end N").

# ---- ugnm (bench/ugnm.tcl: common + dcdeck, one deck, CKD switched by alter)
proc deck_ugnm {} {
  global V wires
  set L [list [bench::header "MC UGNM, ckp, $bench::corner $bench::temp C $V V" $::mm]]
  lappend L "VDD VPWR 0 $V" "VGND VGND 0 0"
  lappend L [bench::context ckp $wires]
  lappend L "VN VN 0 0"
  for {set w 0} {$w < 32} {incr w} { lappend L "VRS0_$w RS0_$w VN 0" "VRS1_$w RS1_$w 0 0" "VWWL_$w WWL_$w 0 0" }
  lappend L "VWD WD 0 0" "VRCLK1 RCLK1 0 0" "VRCLK0 RCLK0 0 $V"
  # both LBL halves' precharge clocks high (evaluate) as in bench/ugnm.tcl; port 1 parked
  foreach hh {A B} { lappend L "VPCK0$hh PCK0$hh 0 $V" "VPCKN0$hh PCKN0$hh 0 0" "VPCK1$hh PCK1$hh 0 0" "VPCKN1$hh PCKN1$hh 0 $V" }
  set ns {}
  for {set w 0} {$w < 32} {incr w} { lappend ns "v(xcol.xc$w.q)=$V" "v(xcol.xc$w.qb)=0" }
  lappend ns "v(xcol.lbl0a)=$V" "v(xcol.lbl0b)=$V"
  lappend L ".nodeset [join $ns { }]"
  # state clamps: 10 kOhm from each cell's Q to VPWR and QB to VGND. Without them the DC solution
  # of a cell may land on the latch's saddle (Q = QB ~ 0.9 V; seen with mismatch, and at nominal
  # without hsa). In the stored state Q and QB sit at the rails, so the clamps carry only the
  # cell's leakage (nA: a shift of microvolts); the read selects (the noise input) do not touch Q/QB.
  for {set w 0} {$w < 32} {incr w} { lappend L "RCQ$w xcol.xc$w.q VPWR 10k" "RCQB$w xcol.xc$w.qb VGND 10k" }
  # the delay elements are cut off from CKD0A/CKD0B, which are forced (high: case 2, low: PK1 alone)
  set T [string map [list "XDLY0A PCK0A CKD0A VPWR VGND dly" "XDLY0A PCK0A CKDXA VPWR VGND dly\nVCKD0 CKD0A 0 $V" \
                          "XDLY0B PCK0B CKD0B VPWR VGND dly" "XDLY0B PCK0B CKDXB VPWR VGND dly\nVCKD0B CKD0B CKD0A 0"] [join $L \n]]
  set B {}
  foreach {tag ckd} [list ugnm_case2 $V ugnm_pk1 0] {
    lappend B "alter VCKD0 $ckd" "dc VN 0 0.9 0.01" "let d = v(xcol.m0) - v(vn)" \
      "meas dc u when d=0 rise=1" "echo \"$tag \$&u\" >> @RES@"
    # every cell must hold Q = 1 over the whole sweep (the smallest Q - QB of each cell)
    set cs {}
    for {set w 0} {$w < 32} {incr w} { lappend B "let c$w = vecmin(v(xcol.xc$w.q) - v(xcol.xc$w.qb))"; lappend cs "\$&c$w" }
    lappend B "echo \"${tag}_cells [join $cs { }]\" >> @RES@"
  }
  return [list $T 0 {} [join $B \n]]
}
proc value_ugnm {d} {
  global V
  set c2 [num $d ugnm_case2]; set p1 [num $d ugnm_pk1]
  # a sweep in which a cell left its stored state (DC solution on the latch's saddle) is not a
  # measurement: FAIL
  foreach tag {ugnm_case2 ugnm_pk1} {
    set ok [dict exists $d ${tag}_cells]
    if {$ok} { foreach c [dict get $d ${tag}_cells] { if {![string is double -strict $c] || $c < 0.5*$V} { set ok 0 } } }
    if {!$ok} {
      puts stderr "mc ugnm: $tag: a cell is not at its stored state during the sweep; sample not measured"
      if {$tag eq "ugnm_case2"} { set c2 "" } else { set p1 "" }
    }
  }
  set det [list ugnm_case2 $c2 V ugnm_pk1 $p1 V]
  return [list [expr {$c2 eq "" || $p1 eq "" ? "" : min($c2, $p1)}] $det]
}

# ---- snm: one cell instance, Q or QB forced through a switched resistor
set hold {WBL 0 WWL 0 RS0 0 RS1 0 LBL0 vdd LBL1 vdd VPWR vdd VGND 0}
set wr   {WWL vdd RS0 0 RS1 0 LBL0 vdd LBL1 vdd VPWR vdd VGND 0}
proc deck_snm {} {
  global V hold
  set step 0.005
  set T [bench::header "MC hold SNM, one cell instance, $bench::corner $bench::temp C $V V" $::mm]
  append T "
.option rshunt=1e15
Vdd vdd 0 $V
* the cell, once: latch nodes q and qb
[cellcopy m [dict merge $hold {Q q QB qb}]]
* node forcing: 1 mOhm = forced by the source, 1e15 Ohm = free (sweep 1 forces q)
VFQ fq 0 0
RFQ fq q 1e-3
VFQB fqb 0 0
RFQB fqb qb 1e15
"
  set B [list "dc VFQ 0 $V $step" "let c1y = v(qb)" "let c1x = v(fq)" \
    "echo \"c1x \$&c1x\" >> @RES@" "echo \"c1y \$&c1y\" >> @RES@" \
    "alter RFQ 1e15" "alter RFQB 1e-3" \
    "dc VFQB 0 $V $step" "let c2x = v(q)" "let c2y = v(fqb)" \
    "echo \"c2x \$&c2x\" >> @RES@" "echo \"c2y \$&c2y\" >> @RES@"]
  return [list $T 0 {} [join $B \n]]
}
proc value_snm {d} {
  foreach k {c1x c1y c2x c2y} { set $k [expr {[dict exists $d $k] ? [dict get $d $k] : {}}] }
  set c1 {}; set c2 {}
  foreach x $c1x y $c1y { if {[string is double -strict $x] && [string is double -strict $y]} { lappend c1 [list $x $y] } }
  foreach x $c2x y $c2y { if {[string is double -strict $x] && [string is double -strict $y]} { lappend c2 [list $x $y] } }
  if {[llength $c1] < 100 || [llength $c1] != [llength $c2]} { return [list "" {}] }
  lassign [bitcell::snm $c1 $c2] a b
  if {$a eq ""} { return [list "" {}] }
  return [list [expr {min($a, $b)}] [list snm_lobe_a $a mV snm_lobe_b $b mV]]
}

# ---- wtrip: one cell and one driver; write 0 then write 1 on the same instances
proc deck_wtrip {} {
  global V wr
  set T [bench::header "MC write trip, one cell + one wdrv, $bench::corner $bench::temp C $V V" $::mm]
  append T "
.option rshunt=1e15
Vdd vdd 0 $V
* mode: m0 = 1 write 0 (rail vg0 swept down), m1 = 1 write 1 (rail vp1 swept up)
Vm0 m0 0 1
Vm1 m1 0 0
[tripsrc w0 vg0 $V -1 qb m0]
[tripsrc w1 vp1 0 1 q m1]
* the driver's rails: write 0: VGND = vg0, VPWR = vg0 + VDD, WD = VGND;
*                     write 1: VPWR = vp1, VGND = vp1 - VDD, WD = VPWR
Bdn dn 0 V = v(m0)*v(vg0) + v(m1)*(v(vp1) - $V)
Vdp dp dn $V
Bwd wd 0 V = v(m0)*v(dn) + v(m1)*v(dp)
Xd wd wbl dp dn wdrv
[cellcopy c [dict merge $wr {WBL wbl Q q QB qb}]]
"
  set B [list [trip w0 q qb wbl vg0 lt $V -1] "alter Vm0 0" "alter Vm1 1" [trip w1 q qb wbl vp1 gt 0 1]]
  return [list $T 0 {set numdgt=12} [join $B \n]]
}
proc value_wtrip {d raw} {
  global vdd
  set w0v [tripv $raw w0 1]; set w1v [tripv $raw w1 0]
  set f0 ""; set f1 ""
  if {$w0v eq "NOFLIP"} { set f0 0 } elseif {$w0v ne ""} { set f0 [expr {$w0v/$vdd}] }
  if {$w1v eq "NOFLIP"} { set f1 0 } elseif {$w1v ne ""} { set f1 [expr {($vdd-$w1v)/$vdd}] }
  if {$f0 ne "" && $f1 ne ""} { set fmin [expr {min($f0,$f1)}] } elseif {$f0 eq "0" || $f1 eq "0"} { set fmin 0 } else { set fmin "" }
  return [list $fmin [list wtrip0_frac $f0 VDD wtrip1_frac $f1 VDD]]
}

# ---- tlbl: bench/read.tcl's column, cycle A only
proc deck_tlbl {} {
  global V wires
  set L [list [bench::header "MC LBL evaluation, ckp, $bench::corner $bench::temp C $V V" $::mm]]
  # stimulus, context and decode exactly as bench/read.tcl (the deck is read.tcl's, cut at 3.2 ns:
  # cycle A's evaluation starts at 2 ns)
  lappend L "VDD VPWR 0 $V"
  foreach p {0 1} { lappend L "VRCLK$p RCLK$p 0 PULSE(0 $V 2n 50p 50p 1.95n 4n)" }
  lappend L "VWCLK WCLK 0 PWL(0 0 6n 0 6.05n $V 7.95n $V 8n 0 10n 0 10.05n $V 11.95n $V 12n 0)"
  lappend L "VWCK WCK 0 0"
  lappend L [bench::context ckp $wires]
  lappend L "XCKBW WCLK WCKI WCKBI VPWR VGND ckbuf"
  lappend L [bench::decoder 0 CK0 {0 0 1 16 2 15 3 31} $wires]
  lappend L [bench::decoder 1 CK1 {0 16 1 0 2 15 3 31} $wires]
  lappend L [bench::decoder W WCKI {1 15 2 31} $wires]
  lappend L "VWD WD 0 PWL(0 0 8.5n 0 8.55n $V)"
  lappend L "VGND VGND 0 0"
  set ic {}
  for {set w 0} {$w < 32} {incr w} {
    set q [expr {$w < 16 ? $V : 0}]; set qb [expr {$w < 16 ? 0 : $V}]
    lappend ic "v(xcol.xc$w.q)=$q" "v(xcol.xc$w.qb)=$qb"
  }
  lappend ic "v(xcol.gbl0)=$V" "v(xcol.gbl1)=$V"
  lappend L ".ic [join $ic { }]"
  lappend L ".save v(pac0_0) v(pac1_2) v(xcol.lbl0a) v(xcol.lbl1b)"
  set h [expr {$V/2}]
  set B [list "tran 5p 3.2n" \
    "meas tran t_lbl0 trig v(pac0_0) val=$h rise=1 targ v(xcol.lbl0a) val=$h fall=1" \
    "meas tran t_lbl1 trig v(pac1_2) val=$h rise=1 targ v(xcol.lbl1b) val=$h fall=1" \
    "echo \"t_lbl0 \$&t_lbl0\" >> @RES@" "echo \"t_lbl1 \$&t_lbl1\" >> @RES@"]
  return [list [join $L \n] 1 {set wr_singlescale} [join $B \n]]
}
proc value_tlbl {d} {
  set a [num $d t_lbl0]; set b [num $d t_lbl1]
  if {$a eq "" || $b eq ""} { return [list "" [list t_lbl0 [ps $a] ps t_lbl1 [ps $b] ps]] }
  return [list [expr {max($a,$b)*1e12}] [list t_lbl0 [ps $a] ps t_lbl1 [ps $b] ps]]
}
proc ps {x} { expr {$x eq "" ? "" : $x*1e12} }
proc num {d k} { if {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} { return [dict get $d $k] }; return "" }

# ================================================================ run
if {$fig in {snm wtrip}} { bitcell::readcell $bench::netdir }
lassign [deck_$fig] circuit hsa pre body
if {!$hsa} {
  bitcell::spiceinit $rundir
} else {
  set f [open $rundir/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
}

# Memory: every mc_source re-reads the deck and ngspice does not give all of the old circuit back
# (measured on the ugnm deck: ~190 MB per seed; ~50 MB with "destroy all; remcirc" after each
# seed), so a session runs at most $batch seeds (-batch, default 10) and a pool of $jobs sessions
# works through the chunks. The chunk count is a multiple of the job count (balanced load).
set nseed [llength $seeds]
set njobs [expr {min($jobs, $nseed)}]
set nchunk [expr {$njobs * int(ceil($nseed / double($njobs * $batch)))}]
set nchunk [expr {min($nchunk, $nseed)}]
set part [lrepeat $nchunk {}]
set i 0
foreach s $seeds { set j [expr {$i % $nchunk}]; lset part $j [concat [lindex $part $j] $s]; incr i }
file delete -force {*}[glob -nocomplain $rundir/job*.sp $rundir/job*.res $rundir/job*.log]

proc startjob {j} {
  global rundir part pre body circuit running
  set res $rundir/job$j.res
  set C [list ".control" {*}$pre "foreach s [lindex $part $j]" \
    "setseed \$s" "mc_source" "echo \"seed \$s\" >> @RES@" $body "echo \"end \$s\" >> @RES@" \
    "destroy all" "remcirc" "end" ".endc" ".end"]
  set f [open $rundir/job$j.sp w]
  puts $f [string map [list @RES@ $res] "$circuit\n[join $C \n]"]
  close $f
  set ch [open "|sh -c {cd $rundir && exec ngspice -b job$j.sp > job$j.log 2>&1}" r]
  fconfigure $ch -blocking 0
  fileevent $ch readable [list jobdone $ch]
  incr running
}
proc jobdone {ch} {
  global running next nchunk
  read $ch
  if {![eof $ch]} return
  fconfigure $ch -blocking 1
  catch {close $ch}
  incr running -1
  if {$next < $nchunk} { startjob $next; incr next }
  if {$running == 0} { set ::alldone 1 }
}
set t0 [clock milliseconds]
set running 0; set next 0
while {$next < min($njobs, $nchunk)} { startjob $next; incr next }
vwait ::alldone
set wall [expr {([clock milliseconds] - $t0)/1000.0}]

# collect: per seed, the text between "seed N" and "end N" (a seed listed twice yields two sections)
array set sect {}
for {set j 0} {$j < $nchunk} {incr j} {
  set res $rundir/job$j.res
  if {![file exists $res]} continue
  set f [open $res]; set txt [string map {\" ""} [read $f]]; close $f
  set cur ""; set buf {}
  foreach l [split $txt \n] {
    set k [lindex $l 0]
    if {$k eq "seed"} { set cur [lindex $l 1]; set buf {}; continue }
    if {$k eq "end" && $cur ne ""} { lappend sect($cur) [join $buf \n]; set cur ""; continue }
    if {$cur ne ""} { lappend buf $l }
  }
}

set lines {}; set vals {}; set nfail 0; set nunmeas 0
set used {}
foreach s $seeds {
  # the k-th occurrence of a seed takes the k-th section run for it
  set k [expr {[dict exists $used $s] ? [dict get $used $s] : 0}]
  dict set used $s [expr {$k+1}]
  set raw [expr {[info exists sect($s)] && [llength $sect($s)] > $k ? [lindex $sect($s) $k] : ""}]
  set d {}
  foreach l [split $raw \n] {
    if {[llength $l] >= 2} { dict set d [lindex $l 0] [expr {[llength $l] == 2 ? [lindex $l 1] : [lrange $l 1 end]}] }
  }
  if {$raw eq ""} { set v ""; set det {} } elseif {$fig eq "wtrip"} { lassign [value_wtrip $d $raw] v det } else { lassign [value_$fig $d] v det }
  if {$v eq "" || ![string is double -strict $v]} {
    lappend lines "sample $s FAIL $unit"; incr nfail; incr nunmeas
  } else {
    set v [format %.6g $v]
    lappend lines "sample $s $v $unit"; lappend vals $v
    if {($kind eq "min" && $v < $limit) || ($kind eq "max" && $v > $limit)} { incr nfail }
  }
  foreach {nm x u} $det { lappend lines "detail $s $nm [expr {$x eq "" ? "FAIL" : [format %.6g $x]}] $u" }
}
set n [llength $vals]
if {$n} {
  set sum 0.0; foreach v $vals { set sum [expr {$sum + $v}] }
  set mean [expr {$sum/$n}]
  set ss 0.0; foreach v $vals { set ss [expr {$ss + ($v-$mean)**2}] }
  set sig [expr {$n > 1 ? sqrt($ss/($n-1)) : 0.0}]
  set mn [tcl::mathfunc::min {*}$vals]; set mx [tcl::mathfunc::max {*}$vals]
  set m3 [expr {$kind eq "min" ? $mean - 3*$sig : $mean + 3*$sig}]
  foreach {nm x} [list mean $mean sigma $sig min $mn max $mx m3s $m3] { lappend lines "$nm [format %.6g $x] $unit" }
} else {
  foreach nm {mean sigma min max m3s} { lappend lines "$nm FAIL $unit" }
}
lappend lines "limit $limit $unit" "n [llength $seeds] count" "nfail $nfail count" "nunmeasured $nunmeas count"

set commit "unknown"; catch { set commit [exec git -C $bench::root rev-parse --short HEAD] }
set dirty ""; catch { if {[exec git -C $bench::root status --porcelain -- bench netlist spec] ne ""} { set dirty "+local-changes" } }
set hdr [list "# mc $fig [dict get $row figure] kind $kind corner $bench::corner $bench::temp $V lib [expr {$mm ? "${bench::corner}_mm" : $bench::corner}] netdir [file tail $bench::netdir]" \
  "# seeds [file tail $seedfile] jobs $njobs chunks $nchunk wall_s [format %.1f $wall] date [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -gmt 1]Z commit $commit$dirty"]
file mkdir [file dirname $bench::outfile]
set f [open $bench::outfile.tmp w]; puts $f [join [concat $hdr $lines] \n]; close $f
file rename -force $bench::outfile.tmp $bench::outfile
if {$nunmeas} { puts stderr "mc $fig: $nunmeas sample(s) not measured (FAIL); see the job*.log files in $rundir" }
foreach l $lines { if {![string match detail* $l] && ![string match sample* $l]} { puts $l } }
puts "mc $fig: [llength $seeds] samples, $njobs jobs, [format %.1f $wall] s"
exit 0
