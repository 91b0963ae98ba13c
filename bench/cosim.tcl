#!/usr/bin/env tclsh
# bench/cosim.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE? ?-pattern FILE? ?-dut SUBCKT? ?-period NS?
#                  ?-ctrl RTLDIR? ?-reads FILE?
# The controller is built with WORDS = the pattern's "words" (16: the trimmed macro rf16x8_2r1w of
# bench/trimdir.tcl; 32: rf32x8_2r1w); -dut defaults to rf<words>x8_2r1w; its pins are read from its
# .subckt line. -reads: every checked read as "cycle K port P word W read b7..b0" (default run folder).
#
# Transistor-level write-and-read pattern test driven by the controller itself: rtl/rf_ctrl.v, built
# by Verilator (ngspice vlnggen) and run as an XSPICE d_cosim model, drives the macro's pins through
# dac_bridges; the macro is the transistor netlist of DIR (schematic netlist/ by default, or the
# extracted array). The pattern file (tests/cases/, parsed by tests/pattern.tcl; a malformed file stops
# the bench with one "pattern:" line before any simulation) gives each cycle's controller inputs and the
# expected read data. Clock: period NS (default 4 ns = 250 MHz), high first half (precharge and
# address latch), low second half (evaluate, write). Inputs change 0.2 ns after the rising edge (as from
# user flip-flops); read data of cycle k is sampled 0.4 ns after the rising edge that ends it (the macro
# latch holds it then).
# Bridges: the phase clocks (rclk0, rclk1, wclk) reach the macro directly; the predecoded lines and the
# write data pass a 150 ps digital buffer, so at the rising edge the phase clocks fall before any select
# can move (the controller's own ordering note).
# Prints: cosim_ok (1 when every checked bit matches), cosim_errors (count), cosim_checked (bits), and
# one "mismatch cycle C port P word W bit B read R expected E" line per wrong bit on stderr.
source [file join [file dirname [info script]] lib.tcl]
set opts [bench::init cosim $argv]
set pat [file join $bench::root tests cases pattern_proof.txt]
set dut ""; set period 4.0; set readsf ""; set tstep 10p; set rtl [file join $bench::root rtl]
foreach {k v} $opts {
  switch -- $k { -tstep { set tstep $v } -reads { set readsf $v } -pattern { set pat $v } -dut { set dut $v } -period { set period $v } -ctrl { set rtl $v } default { bench::die "unknown option $k" } }
}
if {$readsf eq ""} { set readsf [file join $bench::dir reads.txt] }
source [file join $bench::root tests pattern.tcl]
if {[catch {pattern::parse $pat} cyc]} { puts stderr $cyc; exit 2 }
set words [pattern::words $pat]
if {$words ni {16 32}} { bench::die "pattern $pat: words $words (the controller and the macro netlists exist for 16 and 32)" }
set aw [expr {int(round(log($words)/log(2)))}]
if {$dut eq ""} { set dut rf${words}x8_2r1w }
set V $bench::vdd
# the DUT's pin list, from its .subckt line in the netlist folder (no pin order is assumed)
set dpins ""
foreach f [glob -nocomplain [file join $bench::netdir *.sp]] {
  set h [open $f]; set t [read $h]; close $h
  regsub -all {\n\+} $t { } t
  if {[regexp -nocase -line "^\\.subckt\\s+$dut\\s+(.*)\$" $t -> dpins]} break
}
if {$dpins eq ""} { bench::die "no subckt $dut in $bench::netdir" }

# ---- the controller model (rf_ctrl with WORDS = the pattern's words), built once per RTL source
#      (cached by content in build/cosim/w<words>-<crc>/)
set src "WORDS=$words\n"
foreach f {rf_ctrl.v rf_predec.v} {
  if {![file readable [file join $rtl $f]]} { bench::die "controller source [file join $rtl $f] not found" }
  set h [open [file join $rtl $f]]; append src [read $h]; close $h
}
# one build folder per source text (a planted-fault controller never shares the real one's)
set cdir [file join $bench::root build cosim w$words-[format %08x [zlib crc32 $src]]]
set so [file join $cdir rf_ctrl.so]
if {![file exists $so]} {
  # built in a private folder and renamed into place: parallel runs never see a half-built model
  set tmp $cdir.p[pid]
  file delete -force $tmp; file mkdir $tmp
  foreach f {rf_ctrl.v rf_predec.v} { file copy -force [file join $rtl $f] $tmp }
  # vlnggen passes no -G to Verilator: the copy's top-level default WORDS is set to the pattern's
  set h [open $tmp/rf_ctrl.v]; set t [read $h]; close $h
  if {![regsub {(module rf_ctrl #\(\s*parameter WORDS = )32} $t "\\1$words" t]} { bench::die "rtl/rf_ctrl.v: no 'module rf_ctrl #(parameter WORDS = 32' header" }
  set h [open $tmp/rf_ctrl.v w]; puts -nonewline $h $t; close $h
  if {[catch {exec sh -c "cd $tmp && ngspice vlnggen rf_ctrl.v > vlnggen.log 2>&1"} err] || ![file exists $tmp/rf_ctrl.so]} {
    bench::die "Verilator build of rf_ctrl failed (see $tmp/vlnggen.log)"
  }
  if {[catch {file rename $tmp $cdir}]} { file delete -force $tmp }
  if {![file exists $so]} { bench::die "controller model $so missing after the build" }
}

# ---- digital stimulus (d_source): clk rst_n ren0 raddr0[aw] ren1 raddr1[aw] wen waddr[aw] wdata[8]
proc bits {v n} { set l {}; for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend l [expr {($v >> $i) & 1}] }; return $l }
set ncyc [llength $cyc]
set rows {}
set tin 0.2
for {set k 0} {$k <= $ncyc} {incr k} {
  set t0 [expr {$k*$period}]
  if {$k < $ncyc} {
    set c [lindex $cyc $k]
    set r0 [dict get $c ren0]; set a0 [expr {$r0 ? [dict get $c raddr0] : 0}]
    set r1 [dict get $c ren1]; set a1 [expr {$r1 ? [dict get $c raddr1] : 0}]
    set we [dict get $c wen]; set wa [expr {$we ? [dict get $c waddr] : 0}]; set wdv [expr {$we ? [dict get $c wdata] : 0}]
  } else { set r0 0; set a0 0; set r1 0; set a1 0; set we 0; set wa 0; set wdv 0 }
  set ins [concat $r0 [bits $a0 $aw] $r1 [bits $a1 $aw] $we [bits $wa $aw] [bits $wdv 8]]
  # rising edge, inputs after tin, falling edge at the half period (rst_n = 1 throughout; the latches
  # see the first cycle's inputs before its falling edge)
  lappend rows [list [expr {$t0}] 1 {*}[lrange $ins 0 end]]
  lappend rows [list [expr {$t0 + $period/2.0}] 0 {*}[lrange $ins 0 end]]
}
set sf [file join $bench::dir stim.txt]
set h [open $sf w]
foreach r $rows {
  set t [lindex $r 0]
  puts $h "[format %.4e [expr {$t*1e-9}]] [join [lmap b [lrange $r 1 end] {format %ss $b}] { }]"
}
close $h
# the inputs really change tin after the edge: shift all but clk by a d_buffer delay in the deck
set names {}
foreach n [concat ren0 [lmap i [lsort -integer -decreasing [lsearch -all [lrepeat $aw x] x]] {format raddr0_%d $i}] ren1 \
             [lmap i [lsort -integer -decreasing [lsearch -all [lrepeat $aw x] x]] {format raddr1_%d $i}] wen \
             [lmap i [lsort -integer -decreasing [lsearch -all [lrepeat $aw x] x]] {format waddr_%d $i}] \
             [lmap i {7 6 5 4 3 2 1 0} {format wdata_%d $i}]] { lappend names $n }

set L [list [bench::header "cosim proof pattern, $bench::corner $bench::temp C $V V, $dut"]]
lappend L "VDD VPWR 0 $V" "VGND VGND 0 0"
lappend L "astim \[dclk [join [lmap n $names {format d0_%s $n}] { }]\] stim" ".model stim d_source(input_file=\"$sf\")"
lappend L "VRST dvrst 0 $V" "arst \[dvrst\] \[drst\] a2d" ".model a2d adc_bridge(in_low=[expr {$V/2}] in_high=[expr {$V/2}] rise_delay=1p fall_delay=1p)"
foreach n $names { lappend L "ab_$n d0_$n d_$n dbin" }
lappend L ".model dbin d_buffer(rise_delay=${tin}n fall_delay=${tin}n)"
# controller ports: clk rst_n ren0 raddr0 ren1 raddr1 wen waddr wdata ; outputs MSB first
set npa [expr {$words/8}]
set outs {}
foreach g {r0_pa r0_pb r1_pa r1_pb w_pa w_pb wd} {
  set n [expr {[string match *_pa $g] ? $npa : 8}]
  for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend outs ${g}_$i }
}
lappend outs rclk0 rclk1 wclk
lappend L "actrl \[dclk drst [join [lmap n $names {format d_%s $n}] { }]\] \[[join [lmap n $outs {format q_%s $n}] { }]\] null ctrl"
lappend L ".model ctrl d_cosim(simulation=\"$so\" delay=10p)"
# selects and write data: 150 ps later than the phase clocks
foreach n $outs {
  if {$n in {rclk0 rclk1 wclk}} { lappend L "ab_$n q_$n qq_$n dfast" } else { lappend L "ab_$n q_$n qq_$n dslow" }
}
lappend L ".model dfast d_buffer(rise_delay=1p fall_delay=1p)" ".model dslow d_buffer(rise_delay=150p fall_delay=150p)"
lappend L "adac \[[join [lmap n $outs {format qq_%s $n}] { }]\] \[[join [lmap n $outs {format a_%s $n}] { }]\] d2a"
lappend L ".model d2a dac_bridge(out_low=0 out_high=$V t_rise=50p t_fall=50p)"
# the macro's pins, mapped by name onto the controller's bridged outputs
set pins {}
foreach p $dpins {
  set u [string toupper $p]
  if {[regexp {^(R0|R1|W)_(PA|PB)(\d+)$} $u -> g k i]} { lappend pins a_[string tolower $g]_[string tolower $k]_$i
  } elseif {$u in {RCLK0 RCLK1 WCLK}} { lappend pins a_[string tolower $u]
  } elseif {[regexp {^WD(\d+)$} $u -> b]} { lappend pins a_wd_$b
  } elseif {[regexp {^DOUT[01]_\d+$} $u] || $u in {VPWR VGND}} { lappend pins $u
  } else { bench::die "$dut pin $p: not a macro pin this bench knows" }
}
lappend L "XDUT [join $pins { }] $dut"
foreach p {0 1} { for {set b 0} {$b < 8} {incr b} { lappend L "CL${p}_$b DOUT${p}_$b 0 5f" } }
# checks: sample every expected bit
set C [list ".control" "tran $tstep [expr {($ncyc+1)*$period}]n"]
set checks {}
for {set k 0} {$k < $ncyc} {incr k} {
  set c [lindex $cyc $k]
  foreach p {0 1} {
    if {![dict get $c ren$p] || [dict get $c exp$p] eq ""} continue
    set ts [expr {($k+1)*$period + 0.4}]
    for {set b 0} {$b < 8} {incr b} {
      set m s_${k}_${p}_$b
      lappend C "meas tran $m find v(dout${p}_$b) at=${ts}n" "echo \"$m \$&$m\" >> @RES@"
      lappend checks [list $m $k $p [dict get $c raddr$p] $b [expr {([dict get $c exp$p] >> $b) & 1}]]
    }
  }
}
lappend C "echo \"done 1\" >> @RES@" ".endc" ".end"
set d [bench::parse [bench::run cosim [join [concat $L $C] \n]]]
# an XSPICE model that failed to load (e.g. an unreadable d_source file) still lets the analysis run
set h [open [file join $bench::dir cosim.log]]; set log [read $h]; close $h
if {[regexp {ERROR \*\*[^\n]*\n\s*([^\n]+)} $log -> why]} { bench::die "ngspice reported an error: [string trim $why] (see $bench::dir/cosim.log)" }
# a bit reads 1 above 0.7 VDD, 0 below 0.3 VDD, x (a mismatch) in between
set err 0; set n 0
foreach ch $checks {
  lassign $ch m k p w b e
  incr n
  set x [expr {[dict exists $d $m] ? [dict get $d $m] : ""}]
  if {$x eq "" || ![string is double -strict $x]} { set r x } else { set r [expr {$x > 0.7*$V ? 1 : ($x < 0.3*$V ? 0 : "x")}] }
  set rd($k,$p,$w,$b) $r
  if {$r ne $e} { incr err; puts stderr "mismatch cycle $k port $p word $w bit $b read $r expected $e[expr {$r eq "x" ? " (v = $x)" : ""}]" }
}
# the reads, one line per checked read, bit 7 first (the format of the behavioural model's test,
# tests/t_views_beh.tcl, so the two compare by diff)
set rl {}
foreach ch $checks {
  lassign $ch m k p w b e
  if {$b != 0} continue
  set v ""; for {set i 7} {$i >= 0} {incr i -1} { append v $rd($k,$p,$w,$i) }
  lappend rl "cycle $k port $p word $w read $v"
}
set h [open $readsf w]; puts $h [join $rl \n]; close $h
if {![dict exists $d done]} { set err [expr {max($err, 1)}]; puts stderr "cosim: the simulation did not finish (see $bench::dir/cosim.log)" }
bench::fig cosim_ok [expr {$err == 0 && $n > 0 ? 1 : 0}] bool %d
bench::fig cosim_errors $err bits %d
bench::fig cosim_checked $n bits %d
bench::finish
