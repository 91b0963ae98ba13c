#!/usr/bin/env tclsh
# bench/energy.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE?
#
# Energy per 8-bit read access of port 0 at 250 MHz: supply charge x VDD, clock and precharge
# included. One bit column is simulated with the context of bench/lib.tcl (the clock buffer drives the
# clock load of all eight bits, the row driver the whole read-select line, the delay element all its
# keeper NANDs); the column's own supply is separate and counts eight times, the shared drivers once.
# Five cycles reading words 0, 1, 16, 17, 2 (Q = 1, 1, 0, 0, 1); cycles 2-5 are averaged (cycle 1 settles
# the initial state): over them the LBL discharges in half the cycles and the output makes each of the four
# transitions 1->1, 1->0, 0->0, 0->1 once, the average over random data.
# Port 1 and the write port are idle (clocks parked low; port 1 through its decoder with every PA line low).
#   e_read      (Q_shared + 8 Q_column) VDD per access         [pJ]
#   e_col_bit   column part per bit and access                   [fJ]
#   e_shared    clock buffers, clock-gated PA lines, precharge clocks, delay elements, row drivers [fJ]
source [file join [file dirname [info script]] lib.tcl]
set opts [bench::init energy $argv]
if {[llength $opts]} { bench::die "unknown option [lindex $opts 0]" }
set V $bench::vdd
set wires [bench::schematic]
set ctx [bench::context ckp $wires]
# the column on its own supply VDDC; drivers on VPWR
set ctx [string map [list " DOUT0 DOUT1 VPWR VGND rf_col_ckp" " DOUT0 DOUT1 VDDC VGND rf_col_ckp"] $ctx]
set L [list [bench::header "read energy, $bench::corner $bench::temp C $V V"] "VDD VPWR 0 $V" "VDDC VDDC 0 $V" "VGND VGND 0 0" $ctx]
lappend L "VRCLK0 RCLK0 0 PULSE(0 $V 2n 50p 50p 1.95n 4n)" "VRCLK1 RCLK1 0 0" "VWD WD 0 0"
set words {0 1 16 17 2}
set sched {}
foreach w $words k {0 1 2 3 4} { lappend sched $k $w }
lappend L [bench::decoder 0 CK0 $sched $wires]
# port 1 parked: its PA lines low, so its PAC lines and precharge clocks stay low (precharge on)
lappend L [bench::decoder 1 CK1 {} $wires]
for {set w 0} {$w < 32} {incr w} { lappend L "VWWL_$w WWL_$w 0 0" }
set ic {}
for {set w 0} {$w < 32} {incr w} {
  set q [expr {$w < 16 ? $V : 0}]
  lappend ic "v([bench::cellnode xcol ckp $w q])=$q" "v([bench::cellnode xcol ckp $w qb])=[expr {$V - $q}]"
}
lappend L ".ic [join $ic { }]"
lappend L ".control" "tran 5p 20n"
lappend L "meas tran qs integ i(VDD) from=4n to=20n" "meas tran qc integ i(VDDC) from=4n to=20n"
lappend L "meas tran d4 find v(dout0) at=19.9n"
foreach k {qs qc d4} { lappend L "echo \"$k \$&$k\" >> @RES@" }
lappend L ".endc" ".end"
set d [bench::parse [bench::run energy [join $L \n]]]
proc num {d k} { if {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} { return [dict get $d $k] }; return "" }
set qs [num $d qs]; set qc [num $d qc]
if {$qs eq "" || $qc eq ""} {
  foreach n {e_read e_col_bit e_shared} { bench::fig $n "" J }
} else {
  # ngspice reports source current flowing into the + terminal: supply charge = -integral
  set es [expr {-$qs*$V/4.0}]; set ec [expr {-$qc*$V/4.0}]
  bench::fig e_read [expr {($es + 8*$ec)*1e12}] pJ
  bench::fig e_col_bit [expr {$ec*1e15}] fJ
  bench::fig e_shared [expr {$es*1e15}] fJ
}
bench::finish
