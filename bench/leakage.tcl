#!/usr/bin/env tclsh
# bench/leakage.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE?
#
# Standby leakage of the whole 32x8 array and its periphery (schematic level): eight bit columns
# (rf_col_ckp: 256 cells, LBL precharge and keepers, NAND merges, GBLs with their hold latches, output
# drivers, write drivers), 96 row drivers and the 8 clock-gated PA lines, three clock buffers, the four
# LBL-half precharge clocks and the two GBL pulse gates, four delay elements, each group on its own
# supply so the current is reported per group. Standby state: clock pins parked low (LBLs precharged,
# GBL pulses off: each GBL holds the last data), predecoded lines and write data low (controller
# disabled), read selects and word lines low; cells hold a checkerboard (half 1, half 0), the GBLs of
# alternate bits hold 1 and 0.
#   i_standby  total VPWR current                 [uA]  (FAIL when the cells lost their set state or the
#              current has not settled: the two late averaging windows differ by more than 10 %)
#   i_cells_cols, i_rows (row drivers, PA gates), i_clk (clock buffers, precharge clocks, GBL pulse
#   gates), i_dly  per group  [uA]
source [file join [file dirname [info script]] lib.tcl]
set opts [bench::init leakage $argv]
if {[llength $opts]} { bench::die "unknown option [lindex $opts 0]" }
set V $bench::vdd
set L [list [bench::header "standby leakage, $bench::corner $bench::temp C $V V"]]
foreach b {COL ROW CK DLY} { lappend L "VDD$b VDD$b 0 $V" }
lappend L "VGND VGND 0 0"
set ns {}
for {set b 0} {$b < 8} {incr b} {
  set pins {}
  for {set w 0} {$w < 32} {incr w} { lappend pins RS0_$w }
  for {set w 0} {$w < 32} {incr w} { lappend pins RS1_$w }
  for {set w 0} {$w < 32} {incr w} { lappend pins WWL_$w }
  lappend pins PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B WD_$b DOUT0_$b DOUT1_$b VDDCOL VGND
  lappend L "XCOL$b [join $pins] rf_col_ckp" "VWD$b WD_$b 0 0"
  for {set w 0} {$w < 32} {incr w} {
    set q [expr {($w + $b) % 2 ? $V : 0}]
    lappend ns "v(xcol$b.xc$w.q)=$q" "v(xcol$b.xc$w.qb)=[expr {$V - $q}]"
  }
  set g [expr {$b % 2 ? $V : 0}]
  lappend ns "v(xcol$b.gbl0)=$g" "v(xcol$b.gb0)=[expr {$V - $g}]" "v(xcol$b.gbl1)=$g" "v(xcol$b.gb1)=[expr {$V - $g}]"
}
# final decode: 4 clock-gated PA lines and 32 row drivers per port (read 0, read 1, write), predecoded
# lines low; the LBL halves' precharge clocks and the GBL pulse gates of the read ports
foreach {p ck pc} {0 CK0 PAC0 1 CK1 PAC1 w WCKI -} {
  set rl [expr {$p eq "w" ? "WWL" : "RS$p"}]
  if {$p ne "w"} { for {set i 0} {$i < 4} {incr i} { lappend L "XPG${p}_$i PA$p $ck ${pc}_$i VDDROW VGND pagate" } }
  for {set w 0} {$w < 32} {incr w} { lappend L "XRD${p}_$w PA$p PB$p [expr {$p eq "w" ? $ck : "${pc}_[expr {$w >> 3}]"}] ${rl}_$w VDDROW VGND rowdrv" }
  lappend L "VPA$p PA$p 0 0" "VPB$p PB$p 0 0"
  if {$p ne "w"} {
    lappend L "XHC${p}A ${pc}_0 ${pc}_1 PCK${p}A PCKN${p}A VDDCK VGND halfclk" "XHC${p}B ${pc}_2 ${pc}_3 PCK${p}B PCKN${p}B VDDCK VGND halfclk"
    lappend L "XGP$p $ck PCKN${p}A PCKN${p}B PREN$p VDDCK VGND gblpre"
    lappend L "XDLY${p}A PCK${p}A CKD${p}A VDDDLY VGND dly" "XDLY${p}B PCK${p}B CKD${p}B VDDDLY VGND dly"
  }
}
foreach {i pin ck ckb} {0 RCLK0 CK0 CKB0 1 RCLK1 CK1 CKB1 2 WCLK WCKI WCKBI} { lappend L "XCKB$i $pin $ck $ckb VDDCK VGND ckbuf" "VP$i $pin 0 0" }
# The state is set by .ic and held by a transient, not by .nodeset and an operating point: when direct
# Newton does not converge, ngspice's gmin stepping drops the nodesets and finds the metastable point
# (cells at Q = QB: a crowbar "leakage" of 0.6-1.8 mA at tt and ss). A transient from the .ic state
# (uic) with every input static settles on the held state; the current is averaged over two late
# windows, which must agree (settled) -- i_settle_err is their relative difference.
lappend L ".ic [join $ns { }]"
lappend L ".option method=gear"
lappend L ".control" "tran 20p 400n 0 2n uic"
foreach b {COL ROW CK DLY} {
  lappend L "meas tran a_$b avg i(VDD$b) from=300n to=350n" "meas tran b_$b avg i(VDD$b) from=350n to=400n"
  lappend L "echo \"i_$b \$&b_$b\" >> @RES@" "echo \"j_$b \$&a_$b\" >> @RES@"
}
set k 0
foreach e [lrange $ns 0 7] { regexp {^(v\([^)]+\))=(\S+)$} $e -> n x; lappend L "meas tran q[incr k] find $n at=400n" "echo \"q$k \$&q$k $x\" >> @RES@" }
lappend L ".endc" ".end"
set d [bench::parse [bench::run leak [join $L \n]]]
proc ua {d k} { if {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} { return [expr {-[dict get $d $k]*1e6}] }; return "" }
# the state held: the storage nodes read back at the end must be the ones set (else the figure is FAIL)
set held 1; set k 0
foreach e [lrange $ns 0 7] {
  regexp {=(\S+)$} $e -> x
  incr k
  if {![dict exists $d q$k] || ![string is double -strict [dict get $d q$k]] || abs([dict get $d q$k] - $x) > 0.1*$V} { set held 0 }
}
if {!$held} { puts stderr "leakage: the cells did not hold their set state" }
set tot 0
foreach {k n} {i_COL i_cells_cols i_ROW i_rows i_CK i_clk i_DLY i_dly} {
  set x [ua $d $k]
  bench::fig $n $x uA %.4g
  if {$x eq "" || $tot eq ""} { set tot "" } else { set tot [expr {$tot + $x}] }
}
# settling: the two late windows agree (summed over the blocks); the standby figure is held only when
# they agree within SETTLE_MAX (a current still decaying at 400 ns is not the standby leakage)
set SETTLE_MAX 0.10
set ta 0; set tb 0
foreach b {COL ROW CK DLY} { set a [ua $d j_$b]; set bb [ua $d i_$b]; if {$a eq "" || $bb eq ""} { set ta ""; break }; set ta [expr {$ta + $a}]; set tb [expr {$tb + $bb}] }
set err [expr {$ta eq "" || $tb == 0 ? "" : abs($ta - $tb)/abs($tb)}]
set settled [expr {$err ne "" && $err <= $SETTLE_MAX}]
if {!$settled} { puts stderr "leakage: the supply current has not settled (late windows differ by [expr {$err eq "" ? "?" : [format %.3g $err]}], limit $SETTLE_MAX)" }
bench::fig i_standby [expr {$held && $settled ? $tot : ""}] uA %.4g
bench::fig i_settle_err $err frac %.3g
bench::finish
