#!/usr/bin/env tclsh
# bench/tkeeper.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE? ?-vn V?
#
# T_keeper/T_MAX sweep of the conditional keeper, port 0 of one bit column (the paper's Fig. 10 and 9).
# The delay element is cut off and PK2's delayed clock CKD is a stimulus whose delay is swept, so
# T_keeper = T_delay + T_NAND runs over about 0.5 .. 2.0 x T_MAX at the corner's own, fixed T_MAX.
#  run 0     : CKD held low (PK2 never on): T_MAX = word 0's clocked PA line PAC (50 %: it starts the row
#              driver and the half's precharge clock) -> LBL at 50 %, worst pattern (word 0 read, all 32
#              cells hold the conducting value)
#  delay runs: same read, CKD delayed by r x T_MAX: LBL delay t_lbl(r) and the measured
#              T_keeper(r) = PAC (50 %) -> PK2 gate of the other LBL (which stays high) at 50 %
#  noise runs: no word read, DC noise Vn (the standard keeper's UGN level at this corner from the UGNM
#              bench, else the spec's UGNM limit; -vn overrides) on all 32 read selects,
#              same CKD delays: the NAND-merge output when PK2 turns on (case 1 of the paper) and its
#              peak over the evaluation phase (2 ns)
# Figures: tk_tmax [ps]; for i = 0..6: tk_r<i> (measured T_keeper/T_MAX), tk_tlbl<i> [ps],
# tk_noise<i> [V] (NAND output at PK2 turn-on), tk_peak<i> [V]; tk_vn [V].
source [file join [file dirname [info script]] lib.tcl]
set opts [bench::init tkeeper $argv]
source [file join $bench::root spec spec.tcl]
# noise level: the reference UGN level of the standard keeper at this corner (the paper's Fig. 9), read
# from the UGNM bench's result when it exists (make runs it first), else the spec's UGNM limit
set vn ""
set uf [file join $bench::root build results [expr {[file tail $bench::netdir] eq "netlist" ? "sch" : [file tail $bench::netdir]}] ugnm ${bench::corner}_${bench::temp}_$bench::vdd.txt]
if {[file readable $uf]} {
  set f [open $uf]
  foreach l [split [read $f] \n] { if {[lindex $l 0] eq "ugnm_pk0" && [string is double -strict [lindex $l 1]]} { set vn [lindex $l 1] } }
  close $f
}
if {$vn eq ""} { foreach r $SPEC { if {[dict get $r id] eq "ugnm"} { set vn [dict get $r limit] } } }
foreach {k v} $opts { switch -- $k { -vn { set vn $v } default { bench::die "unknown option $k" } } }
set V $bench::vdd
set wires [bench::schematic]
set ratios {0.5 0.75 1.0 1.25 1.5 1.75 2.0}
set h [expr {$V/2}]

proc deck {mode} {
  global V wires vn h
  set L [list [bench::header "T_keeper sweep ($mode), $bench::corner $bench::temp C $V V"] "VDD VPWR 0 $V" "VGND VGND 0 0"]
  set ctx [bench::context ckp $wires]
  # both halves' delay elements cut off: one stimulus CKD for both halves' keeper NANDs
  set ctx [string map [list "XDLY0A PCK0A CKD0A VPWR VGND dly" "XDLY0A PCK0A CKDXA VPWR VGND dly\nVCKD0 CKD0A 0 PWL(0 0 10n 0)" \
                            "XDLY0B PCK0B CKD0B VPWR VGND dly" "XDLY0B PCK0B CKDXB VPWR VGND dly\nVCKD0B CKD0B CKD0A 0"] $ctx]
  lappend L $ctx "VRCLK0 RCLK0 0 PWL(0 0 1n 0 1.05n $V)" "VRCLK1 RCLK1 0 0" "VWD WD 0 0"
  foreach hh {A B} { lappend L "VPCK1$hh PCK1$hh 0 0" "VPCKN1$hh PCKN1$hh 0 $V" }
  if {$mode eq "delay"} {
    # word 0 on port 0 through its real PA gate, row driver and half clock: the clocked PA line PAC0
    # (with the other 7 rows' clock inputs and the group's wire) starts the row driver and half A's
    # precharge clock; half B stays precharged
    lappend L "VPA PA 0 $V" "XPG0 PA CK0 PAC0 VPWR VGND pagate" "XRD0 PA VPWR PAC0 RS0_0 VPWR VGND rowdrv"
    lappend L "XLPN0 0 PAC0 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=7" "XLPP0 VPWR PAC0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=7"
    lappend L "XHC0A PAC0 PAC0 PCK0A PCKN0A VPWR VGND halfclk" "VPCK0B PCK0B 0 0" "VPCKN0B PCKN0B 0 $V"
    if {$wires} {
      array set hr [bench::handres]
      lappend L "CWPAC0 PAC0 0 [format %.4g [expr {8*$hr(cell_h)*$hr(c_m1)}]]"
    }
    lappend L "XLD_RS0_0 0 RS0_0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=7"
    for {set w 1} {$w < 32} {incr w} { lappend L "VRS0_$w RS0_$w 0 0" }
  } else {
    # noise on every select of both LBLs, both halves' precharge clocks rising with the clock pin
    # (stimulus: the macro clocks only one half; both evaluating under noise bounds it from above)
    lappend L "VN VN 0 $vn"
    foreach hh {A B} { lappend L "VPCK0$hh PCK0$hh 0 PWL(0 0 1n 0 1.05n $V)" "VPCKN0$hh PCKN0$hh 0 PWL(0 $V 1n $V 1.05n 0)" }
    lappend L "VPAC0 PAC0 0 PWL(0 0 1n 0 1.05n $V)"
    for {set w 0} {$w < 32} {incr w} { lappend L "VRS0_$w RS0_$w VN 0" }
  }
  for {set w 0} {$w < 32} {incr w} { lappend L "VRS1_$w RS1_$w 0 0" "VWWL_$w WWL_$w 0 0" }
  set ic {}
  for {set w 0} {$w < 32} {incr w} { lappend ic "v([bench::cellnode xcol ckp $w q])=$V" "v([bench::cellnode xcol ckp $w qb])=0" }
  lappend ic "v(xcol.lbl0a)=$V" "v(xcol.lbl0b)=$V"
  lappend L ".ic [join $ic { }]"
  return $L
}

# ---- run 0 and the delay runs (one session); CKD delay set from T_MAX measured in run 0
set L [deck delay]
set C [list ".control" "tran 5p 3.5n" \
  "meas tran tck when v(pac0)=$h rise=1" \
  "meas tran tmax trig v(pac0) val=$h rise=1 targ v(xcol.lbl0a) val=$h fall=1" \
  "echo \"tck \$&tck\" >> @RES@" "echo \"tmax \$&tmax\" >> @RES@"]
set i 0
foreach r $ratios {
  # CKD rises r x T_MAX after CK: the PWL is rebuilt from the measured values
  lappend C "let tdr = tran1.tck + $r*tran1.tmax" "let tdr2 = tdr + 50p" \
    "alter @vckd0\[pwl\] = \[ 0 0 \$&tdr 0 \$&tdr2 $V 10n $V \]" "tran 5p 3.5n" \
    "meas tran tl$i trig v(pac0) val=$h rise=1 targ v(xcol.lbl0a) val=$h fall=1" \
    "meas tran tk$i trig v(pac0) val=$h rise=1 targ v(xcol.xl0b.k2) val=$h fall=1" \
    "echo \"tl$i \$&tl$i\" >> @RES@" "echo \"tk$i \$&tk$i\" >> @RES@" "echo \"td$i \$&tdr\" >> @RES@"
  incr i
}
lappend C ".endc" ".end"
set d [bench::parse [bench::run tk_delay [join [concat $L $C] \n]]]
proc num {d k} { if {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} { return [dict get $d $k] }; return "" }
set tmax [num $d tmax]; set tck [num $d tck]

# ---- noise runs with the same CKD delays
set dn {}
if {$tmax ne "" && $tck ne ""} {
  set L [deck noise]
  set C [list ".control"]
  set i 0
  foreach r $ratios {
    set t1 [expr {$tck + $r*$tmax}]
    lappend C "alter @vckd0\[pwl\] = \[ 0 0 [format %.4e $t1] 0 [format %.4e [expr {$t1 + 50e-12}]] $V 10n $V \]" "tran 5p 3.5n" \
      "meas tran mk$i find v(xcol.m0) when v(xcol.xl0b.k2)=$h fall=1" \
      "meas tran mx$i max v(xcol.m0) from=1n to=3.5n" \
      "echo \"mk$i \$&mk$i\" >> @RES@" "echo \"mx$i \$&mx$i\" >> @RES@"
    incr i
  }
  lappend C ".endc" ".end"
  set dn [bench::parse [bench::run tk_noise [join [concat $L $C] \n]]]
}

bench::fig tk_tmax [expr {$tmax eq "" ? "" : $tmax*1e12}] ps
bench::fig tk_vn $vn V %.3f
for {set i 0} {$i < [llength $ratios]} {incr i} {
  set tk [num $d tk$i]; set tl [num $d tl$i]
  bench::fig tk_r$i [expr {($tk eq "" || $tmax eq "") ? "" : $tk/$tmax}] ratio %.3f
  bench::fig tk_tlbl$i [expr {$tl eq "" ? "" : $tl*1e12}] ps
  # PK2 never turning on under noise (LBL already below the keeper NAND's threshold) counts as full noise
  set mk [num $dn mk$i]
  if {$mk eq "" && [num $dn mx$i] ne ""} { set mk $V }
  bench::fig tk_noise$i $mk V %.4f
  bench::fig tk_peak$i [num $dn mx$i] V %.4f
}
bench::finish
