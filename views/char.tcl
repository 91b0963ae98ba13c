#!/usr/bin/env tclsh
# views/char.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE? ?-jobs N? ?-period NS? ?-only LIST? ?-tstep T?
#
# Liberty characterisation of the macro rf32x8_2r1w by ngspice transients of the EXTRACTED macro
# (default -netdir build/netdir/macropex: `make macro && tclsh bench/macropex.tcl build/netdir/macropex`),
# driven through its pins as bench/macro.tcl does. Writes a results file of measured numbers (default
# views/lib/rf32x8_2r1w__<corner>.char, corner = tt_1v80_27C style) that views/gen_lib.tcl turns into
# views/lib/rf32x8_2r1w__<corner>.lib. The decks run in parallel (-jobs, default 6), each one ngspice
# process with one thread, under build/char/<corner>/.
#
# Timing of every deck (generalised from bench/macro.tcl): cycle k = a low phase then a high phase of the
# clock pins (RCLK0, RCLK1, WCLK high = evaluate / write); the predecoded lines and the write data switch in
# the middle of the low phase (bench/macro.tcl: 0.5 ns after the cycle start at 4 ns); default period
# 6 ns (tt, ff) and 8 ns (ss: at 4 ns the post-layout read does not complete there, porting note 3d), so that
# the read completes in every deck; the constraint and pulse sweeps move one edge at a time. Clock slews are
# 20-80 % times (linear ramps of slew/0.6); data/address ramps 0.1 ns (20-80 %). Times: clock pin at 50 %,
# outputs at 50 % (delay), 20-80 % (transition).
# Cells: Q = 1 everywhere by .ic, except the words a deck needs otherwise; the storage nodes of word w, bit b
# are found by connectivity in the flat netlist (W_PAi/W_PBj -> NAND3 -> inverter -> word line -> write
# pass nfet -> Q; WDb -> two inverters -> write bitline), so write experiments are checked on the cells
# themselves; read experiments are checked on the DOUT pins.
# Words: F = 9 (all 1: for port 0 it discharges the LBL: DOUT0 rises late, the "slow" read), Z = 16 (all 0:
# for port 1 the discharging read: DOUT1 falls late). A non-discharging read shows its value as soon as the
# GBL is precharged by its pulse at the start of the evaluation.
#
# Decks (per corner):
#   delay_s<i>  one per clock slew: both ports read F/Z alternately (every DOUT rises and falls twice, each
#               bit of a port its own load: bits b and b+4 carry load index b%4), then three writes, then
#               a read back. Clock-to-output delay and output transition per bit, slew, load and edge;
#               energy per read access and per write access (supply charge x VDD, see below).
#   caps        every input pin ramped alone (rise, then fall): C = charge from its ideal source / VDD.
#   rcon<j>     read-address constraints (one word's PA and PB lines move together; others static):
#                 R1 setup_rising (line rise):  new word selected at tR + s;   pass: DOUT0 right and its
#                    clock-to-output delay <= 1.1 x the same bit's delay with the address early (same deck)
#                 R2 setup_rising (line fall):  old word deselected at tR + s; pass: DOUT1 right
#                 R3 hold_falling (line rise):  next word selected at tF + h;  pass: DOUT0 right
#                 R4 hold_rising  (line fall):  word deselected at tR + h (read cut short); pass: DOUT1 right
#               "right" = every bit of the port beyond 70 % / below 30 % of VDD just before the next rising edge.
#   wcon<j>     write-address constraints (checked on the cells, word written 0x0F -> 0xF0, WD = 0xF0):
#                 W1 setup_rising (line fall):  old word (PA line) deselected at tWR + s; pass: old word kept
#                 W2 hold_falling (line rise):  next word (PB line) selected at tWF + h; pass: next word kept
#                 W3 setup_falling (line rise): word (PA line) selected late at tWF + t; pass: word written
#                 W4 hold_rising  (line fall):  word (PA line) deselected at tWR + t; pass: word written
#   wd<j>       write-data constraints, one offset per bit (8 points per deck), words written 00<->FF:
#                 D1 setup_falling: WD changes to the new value at tWF + t; pass: written
#                 D2 hold_falling:  WD changes away at tWF + t;             pass: kept
#   pulseh      high phase of all three clocks swept (low = P/2): reads F/Z (each cycle one port reads the
#               discharging value), one write per cycle (alternating data) -> min_pulse_width_high.
#   pulsel      low phase swept (high = P/2), lines switching in the middle of the low phase -> min_pulse_width_low
#               (LBL/GBL precharge, and the address/data switch fits) .
# A constraint is the first sweep point from which every later point passes (offset grid, no interpolation:
# conservative by at most one step); outside the sweep it is reported as the sweep's end with a flag.
# Energy: supply charge x VDD over one cycle (from the line switch to the next), minus C_load x VDD^2 per
# rising output; per read port access = half of a cycle in which both ports read, averaged over the cycles
# (both ports read F/Z: both discharging in one cycle, neither in the next: the mean of random data); per write access = mean of three writes (4, 8 and 8 bits
# flipping). Leakage: bench/leakage.tcl (schematic columns, the spec's standby state) -- the flat extracted
# macro's DC point does not converge reliably (bench/macro.tcl header).
source [file join [file dirname [info script]] .. bench lib.tcl]
source [file join [file dirname [info script]] design_id.tcl]
set root $bench::root
# ---- leakage job (run by runall as one job: tclsh views/char.tcl -leakjob CORNER TEMP VDD OUTFILE WORKDIR):
# the column leakage bench as it is (tclsh bench/leakage.tcl CORNER TEMP VDD -out OUTFILE; its state is
# set by .ic and held by a transient, and it fails the figure when the cells lose their state)
if {[lindex $argv 0] eq "-leakjob"} {
  lassign [lrange $argv 1 end] c t v lkf wdir
  set rc [catch {exec tclsh $root/bench/leakage.tcl $c $t $v -out $lkf 2>@1} out]
  exit $rc
}
# defaults before bench::init (it parses -netdir/-out and returns the rest)
set argv2 $argv
if {[lsearch -exact $argv2 -netdir] < 0} { lappend argv2 -netdir $root/build/netdir/macropex }
set opts [bench::init char $argv2]
file delete -force $bench::dir
set dry 0; set reuse 0; set jobs 6; set period ""; set only ""; set tstep 50p
foreach {k v} $opts {
  switch -- $k {
    -dry { set dry $v } -reuse { set reuse $v } -jobs { set jobs $v } -period { set period $v } -only { set only $v } -tstep { set tstep $v }
    default { bench::die "unknown option $k" }
  }
}
set V $bench::vdd
set C $bench::corner; set T $bench::temp
set cname "${C}_[string map {. v} $V]_[string map {- m} $T]C"
if {$bench::outfile eq ""} { set bench::outfile $root/views/lib/rf32x8_2r1w__$cname.char }
if {$period eq ""} { set period [expr {$C eq "ss" ? 8.0 : 6.0}] }
set P [expr {double($period)}]
# sweep scale: the post-layout read path is ~1.8x slower at ss than at tt, ~0.8x at ff
set K [dict get {tt 1.0 ss 1.8 ff 0.8} $C]
set slews {0.05 0.3 1.0}        ;# clock transitions, 20-80 %, ns
set loads {2 8 25 60}           ;# DOUT loads, fF: bit b and b+4 carry load index b%4
set dslew 0.1                   ;# data/address transition, 20-80 %, ns
set cslew [lindex $slews 1]     ;# clock transition of the constraint and pulse decks
set wd_dir $root/build/char/$cname
file mkdir $wd_dir
set bench::dir $wd_dir
set f [open $wd_dir/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
set t_start [clock seconds]

# ---------------------------------------------------------------- the extracted netlist
set dut rf32x8_2r1w
set spf ""
foreach f [glob -nocomplain $bench::netdir/*.sp] {
  set h [open $f]; set t [read $h]; close $h
  regsub -all {\n\+} $t { } t
  if {[regexp -nocase -line "^\\.subckt\\s+$dut\\s+(.*)\$" $t -> dpins]} { set spf $f; set ntext $t; break }
}
if {$spf eq ""} { bench::die "no subckt $dut in $bench::netdir" }
set dpins [regexp -all -inline {\S+} $dpins]
# devices of the flat subckt: {d g s model w}
set devs {}
set in 0
foreach l [split $ntext \n] {
  if {!$in} { if {[regexp -nocase "^\\s*\\.subckt\\s+$dut\\s" $l]} { set in 1 }; continue }
  if {[regexp -nocase {^\s*\.ends} $l]} break
  if {[regexp -nocase {^\s*x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s.*w=([0-9.]+)} $l -> d g s b m w]} { lappend devs [list $d $g $s $m $w] }
}
if {[regexp -nocase -line {^\s*x\S+\s.*\s(rf_col_ckp|rf_bitcell_2r1w|col_periph)\s*$} $ntext]} {
  bench::die "$spf is hierarchical: char.tcl takes the flat extracted macro (bench/macropex.tcl)"
}
# storage nodes by connectivity: map(w,b) = {Q QB}
proc cellmap {} {
  global devs
  set term [dict create]; set gate [dict create]
  foreach dv $devs {
    lassign $dv d g s m
    dict lappend term $d $dv; if {$s ne $d} { dict lappend term $s $dv }
    dict lappend gate $g $dv
  }
  set sup {VPWR VGND}
  # output of the inverter(s) whose gate is net n
  proc invout {gate n} {
    if {![dict exists $gate $n]} { return "" }
    set o {}
    foreach x [dict get $gate $n] { lassign $x d g s m; if {$m ni {nfet_01v8 pfet_01v8_hvt pfet_01v8}} continue; if {$d in {VPWR VGND} && $s in {VPWR VGND}} continue; lappend o [expr {$d in {VPWR VGND} ? $s : $d}] }
    return [lsort -unique $o]
  }
  set wbl {}
  for {set b 0} {$b < 8} {incr b} {
    set wdn [invout $gate WD$b]
    if {[llength $wdn] != 1} { bench::die "write driver of WD$b not found by connectivity" }
    set bl [invout $gate $wdn]
    if {[llength $bl] != 1} { bench::die "write bitline of WD$b not found by connectivity" }
    dict set wbl $bl $b
  }
  set wwl {}
  for {set i 0} {$i < 4} {incr i} {
    foreach dv [dict get $gate W_PA$i] {
      lassign $dv d g s m
      if {![string match nfet* $m]} continue
      foreach {rsn n1} [list $d $s $s $d] {
        if {![dict exists $term $n1] || $n1 in $sup} continue
        foreach dv2 [dict get $term $n1] {
          lassign $dv2 d2 g2 s2 m2
          if {![regexp {^W_PB(\d+)$} $g2 -> j] || ![string match nfet* $m2]} continue
          set o [invout $gate $rsn]
          if {[llength $o] == 1} { dict set wwl [lindex $o 0] [expr {8*$i + $j}] }
        }
      }
    }
  }
  if {[dict size $wwl] != 32} { bench::die "word lines by connectivity: [dict size $wwl] found, 32 expected" }
  set map {}
  dict for {wl w} $wwl {
    foreach dv [dict get $gate $wl] {
      lassign $dv d g s m
      if {$m ne "nfet_01v8"} continue
      if {[dict exists $wbl $d]} { set q $s; set b [dict get $wbl $d] } elseif {[dict exists $wbl $s]} { set q $d; set b [dict get $wbl $s] } else continue
      set qb [invout $gate $q]
      if {[llength $qb] != 1} { bench::die "cell $w/$b: inverter of Q $q not found" }
      dict set map $w,$b [list $q [lindex $qb 0]]
    }
  }
  if {[dict size $map] != 256} { bench::die "cells by connectivity: [dict size $map] found, 256 expected" }
  return $map
}
set cmap [cellmap]

# ---------------------------------------------------------------- deck builder
# timeline: per cycle {low high} (ns); cycle k: S(k) start, SW(k) = S + low/2 (line switch), TR(k) rise, TF(k) fall
proc timeline {phases} {
  global S SW TR TF NC
  array unset S; array unset SW; array unset TR; array unset TF
  set t 0.0; set k 0
  foreach ph $phases {
    lassign $ph lo hi
    set S($k) $t; set SW($k) [expr {$t + $lo/2.0}]; set TR($k) [expr {$t + $lo}]; set TF($k) [expr {$t + $lo + $hi}]
    set t $TF($k); incr k
  }
  set NC $k
  # a last (idle) cycle's switch and rise, for the schedules and sample times that reach past the end
  global P
  set S($k) $t; set SW($k) [expr {$t + $P/4.0}]; set TR($k) [expr {$t + $P/2.0}]; set TF($k) [expr {$t + $P}]
}
proc regular {n} { global P; set l {}; for {set k 0} {$k < $n} {incr k} { lappend l [list [expr {$P/2}] [expr {$P/2}]] }; return $l }
proc deck_begin {name phases} {
  global D
  array unset D
  set D(name) $name; set D(ev) [dict create]; set D(clk) [dict create]; set D(ic) [dict create]
  set D(meas) {}; set D(loads) [dict create]; set D(cslew) 0.3
  timeline $phases
}
proc ev {pin on off} { global D; dict lappend D(ev) $pin [list $on $off] }
proc rword {p w on off} { ev R${p}_PA[expr {$w >> 3}] $on $off; ev R${p}_PB[expr {$w & 7}] $on $off }
proc wword {w on off} { ev W_PA[expr {$w >> 3}] $on $off; ev W_PB[expr {$w & 7}] $on $off }
proc pulse {clk k} { global D TR TF; dict lappend D(clk) $clk [list $TR($k) $TF($k)] }
proc setword {w val} { global D; for {set b 0} {$b < 8} {incr b} { dict set D(ic) $w,$b [expr {($val >> $b) & 1}] } }
proc meas {name spec} { global D; lappend D(meas) "meas tran $name $spec" "echo \"$name \$&$name\" >> @RES@" }
# standard read schedule of a port: words per cycle ("" = none), lines switching at SW
proc rsched {p words} {
  global SW
  set k 0; set out {}
  foreach w $words { if {$w ne ""} { lappend out [list $w $SW($k) $SW([expr {$k+1}])] }; incr k }
  return $out
}
proc pwl_ramp {ivs ramp} {
  global V
  # merge intervals whose ramps would overlap
  set ivs [lsort -real -index 0 $ivs]
  set m {}
  foreach iv $ivs {
    lassign $iv a b
    if {[llength $m] && $a <= [lindex $m end 1] + $ramp} {
      lset m end 1 [expr {max([lindex $m end 1], $b)}]
    } else { lappend m [list $a $b] }
  }
  set s "0 0"
  foreach iv $m {
    lassign $iv a b
    if {$b - $a < $ramp} { set b [expr {$a + $ramp}] }
    append s [format " %.4fn 0 %.4fn %s %.4fn %s %.4fn 0" [expr {$a-$ramp/2}] [expr {$a+$ramp/2}] $V [expr {$b-$ramp/2}] $V [expr {$b+$ramp/2}]]
  }
  return "PWL($s)"
}
proc deck_text {tend} {
  global D V dpins dut cmap tstep bench::corner
  set L [list [bench::header "char $D(name), $dut, $bench::corner $bench::temp C $V V"]]
  lappend L "VDD VPWR 0 $V" "VGND VGND 0 0"
  set cr [expr {$D(cslew)/0.6}]; set dr [expr {$::dslew/0.6}]
  set conn {}
  foreach p $dpins {
    set u [string toupper $p]
    lappend conn $u
    switch -glob -- $u {
      VPWR - VGND {}
      DOUT* {
        set c [expr {[dict exists $D(loads) $u] ? [dict get $D(loads) $u] : 5}]
        lappend L "CL_$u $u 0 ${c}f"
      }
      RCLK* - WCLK {
        set ivs [expr {[dict exists $D(clk) $u] ? [dict get $D(clk) $u] : {}}]
        lappend L "V_$u $u 0 [pwl_ramp $ivs $cr]"
      }
      default {
        set ivs [expr {[dict exists $D(ev) $u] ? [dict get $D(ev) $u] : {}}]
        if {[info exists D(ramp,$u)]} { set r $D(ramp,$u) } else { set r $dr }
        lappend L "V_$u $u 0 [pwl_ramp $ivs $r]"
      }
    }
  }
  lappend L "XDUT [join $conn] $dut"
  set ns {}
  dict for {k qq} $cmap {
    lassign $qq q qb
    set v [expr {[dict exists $D(ic) $k] ? [dict get $D(ic) $k] : 1}]
    lappend ns "v(xdut.$q)=[expr {$v ? $V : 0}]" "v(xdut.$qb)=[expr {$v ? 0 : $V}]"
  }
  for {set i 0} {$i < [llength $ns]} {incr i 100} { lappend L ".ic [join [lrange $ns $i [expr {$i+99}]]]" }
  # keep only the vectors the measurements read (the full set of a 60 ns run of the flat macro takes GBs)
  set sv {}
  foreach m $D(meas) {
    foreach {- n} [regexp -all -inline {v\(([^)]+)\)} $m] { lappend sv $n }
    foreach {- n} [regexp -all -inline {i\(([^)]+)\)} $m] { lappend sv [string tolower $n]#branch }
  }
  set sv [lsort -unique $sv]
  lappend L ".control"
  for {set i 0} {$i < [llength $sv]} {incr i 40} { lappend L "save [join [lrange $sv $i [expr {$i+39}]]]" }
  lappend L "tran $tstep [format %.4f $tend]n"
  lappend L {*}$D(meas)
  lappend L "echo \"done 1\" >> @RES@" ".endc" ".end"
  return [join $L \n]
}
# -only: deck names or kinds (delay, rcon, ...) to run and analyse; every deck is still built (timelines)
proc want {name} { global only; return [expr {$only eq "" || [lsearch -exact $only $name] >= 0 || [lsearch -exact $only [regsub {(_s)?\d+$} $name ""]] >= 0}] }
# queue a deck: text written now, run later by runall
set queue {}
proc deck_write {tend} {
  global D queue wd_dir
  set sp $wd_dir/$D(name).sp
  if {[want $D(name)]} {
    set f [open $sp w]; puts $f [string map [list @RES@ $wd_dir/$D(name).res] [deck_text $tend]]; close $f
    lappend queue $D(name)
  }
  # the timeline of this deck, for its analysis (the arrays are rebuilt by the next deck_begin)
  set ::TL($D(name)) [list [array get ::S] [array get ::SW] [array get ::TR] [array get ::TF]]
}
proc tl {name} {
  global S SW TR TF TL
  array unset S; array unset SW; array unset TR; array unset TF
  lassign $TL($name) a b c d
  array set S $a; array set SW $b; array set TR $c; array set TF $d
}
# measurements
proc m_at {name node t} { meas $name "find v($node) at=[format %.4f $t]n" }
proc m_cross {name node level dir td} { meas $name "when v($node)=$level $dir=1 td=[format %.4f $td]n" }
proc m_integ {name from to} { meas $name "integ i(VDD) from=[format %.4f $from]n to=[format %.4f $to]n" }
proc qnode {w b} { global cmap; return xdut.[lindex [dict get $cmap $w,$b] 0] }
# sample time of cycle k's latched data: just before the next clock ramp starts
proc tsample {k} { global TR D; return [expr {$TR([expr {$k+1}]) - $D(cslew)/0.6/2 - 0.1}] }

set F 9; set Z 16

# ---------------------------------------------------------------- delay decks (one per clock slew)
proc deck_delay {si} {
  global D slews loads P F Z SW TR TF NC V
  deck_begin delay_s$si [regular 10]
  set D(cslew) [lindex $slews $si]
  setword $Z 0
  for {set b 0} {$b < 8} {incr b} { foreach p {0 1} { dict set D(loads) DOUT${p}_$b [lindex $loads [expr {$b % 4}]] } }
  # reads c0-c4, writes c5-c7, read back c8
  foreach {p ws} [list 0 [list $Z $F $Z $F $Z "" "" "" 18 ""] 1 [list $F $Z $F $Z $F "" "" "" 19 ""]] {
    foreach it [rsched $p $ws] { rword $p {*}$it }
    foreach k {0 1 2 3 4 8} { pulse RCLK$p $k }
  }
  foreach {k w d} {5 18 0x55 6 18 0xAA 7 19 0x00} {
    wword $w $SW($k) $SW([expr {$k+1}]); pulse WCLK $k
    for {set b 0} {$b < 8} {incr b} { if {($d >> $b) & 1} { ev WD$b $SW($k) $SW([expr {$k+1}]) } }
  }
  set h [expr {$V/2}]; set lo [expr {0.2*$V}]; set hi [expr {0.8*$V}]
  set tdr [expr {$D(cslew)/0.6/2}]
  for {set k 1} {$k <= 4} {incr k} {
    foreach p {0 1} {
      for {set b 0} {$b < 8} {incr b} {
        set n dout${p}_$b
        # port 0 rises reading F (k odd), port 1 rises reading Z... (k even)
        set rise [expr {($p == 0) == ($k % 2 == 1)}]
        set dir [expr {$rise ? "rise" : "fall"}]
        set td [expr {$TR($k) - $tdr}]
        m_cross d${k}_${p}_$b $n $h $dir $td
        m_cross a${k}_${p}_$b $n [expr {$rise ? $lo : $hi}] $dir $td
        m_cross z${k}_${p}_$b $n [expr {$rise ? $hi : $lo}] $dir $td
      }
    }
  }
  # function: every read bit just before the next rising edge
  foreach k {0 1 2 3 4 8} {
    foreach p {0 1} { for {set b 0} {$b < 8} {incr b} { m_at f${k}_${p}_$b dout${p}_$b [tsample $k] } }
  }
  for {set k 1} {$k <= 7} {incr k} { m_integ q$k $SW($k) $SW([expr {$k+1}]) }
  deck_write [expr {$TR(9)}]
}
proc ana_delay {si d} {
  global slews loads F Z V TR
  tl delay_s$si
  set s [lindex $slews $si]
  set out {}; set ok 1; set bad {}
  set exp {}
  foreach k {0 1 2 3 4} { dict set exp $k,0 [expr {$k % 2 ? 255 : 0}]; dict set exp $k,1 [expr {$k % 2 ? 0 : 255}] }
  dict set exp 8,0 0xAA; dict set exp 8,1 0x00
  dict for {kp e} $exp {
    lassign [split $kp ,] k p
    for {set b 0} {$b < 8} {incr b} {
      set x [dget $d f${k}_${p}_$b]; set want [expr {($e >> $b) & 1}]
      if {$x eq "" || ($want && $x < 0.7*$V) || (!$want && $x > 0.3*$V)} { set ok 0; lappend bad "c$k/p$p/b$b=$x" }
    }
  }
  lappend out "func delay_s$si $ok [join $bad ,]"
  for {set p 0} {$p < 2} {incr p} {
    for {set b 0} {$b < 8} {incr b} {
      set ld [lindex $loads [expr {$b % 4}]]
      foreach dir {rise fall} {
        set ds {}; set ts {}
        for {set k 1} {$k <= 4} {incr k} {
          set rise [expr {($p == 0) == ($k % 2 == 1)}]
          if {($dir eq "rise") != $rise} continue
          set t50 [dget $d d${k}_${p}_$b]; set ta [dget $d a${k}_${p}_$b]; set tz [dget $d z${k}_${p}_$b]
          if {$t50 eq "" || $ta eq "" || $tz eq ""} { lappend ds FAIL; continue }
          set dl [expr {$t50*1e9 - $TR($k)}]
          if {$dl > [expr {$TR([expr {$k+1}]) - $TR($k)}]} { lappend ds FAIL; continue }
          lappend ds $dl; lappend ts [expr {($tz - $ta)*1e9}]
        }
        if {"FAIL" in $ds || ![llength $ds]} {
          lappend out "arc RCLK$p DOUT${p}_$b $s $ld $dir FAIL FAIL"
        } else {
          lappend out [format "arc RCLK%d DOUT%d_%d %s %s %s %.5f %.5f" $p $p $b $s $ld $dir [tcl::mathfunc::max {*}$ds] [tcl::mathfunc::max {*}$ts]]
        }
      }
    }
  }
  # energy: read cycles 1-4 (8 outputs rise in each: port 0 in 1 and 3, port 1 in 2 and 4)
  set cl 0.0; foreach b {0 1 2 3 4 5 6 7} { set cl [expr {$cl + [lindex $loads [expr {$b % 4}]]*1e-15}] }
  set er {}
  for {set k 1} {$k <= 4} {incr k} { set q [dget $d q$k]; if {$q ne ""} { lappend er [expr {(-$q*$V - $cl*$V*$V)/2*1e12}] } }
  set ew {}
  for {set k 5} {$k <= 7} {incr k} { set q [dget $d q$k]; if {$q ne ""} { lappend ew [expr {-$q*$V*1e12}] } }
  lappend out [format "energy read %s %s" $s [expr {[llength $er] == 4 ? [format %.4f [expr {([tcl::mathop::+ {*}$er])/4}]] : "FAIL"}]]
  lappend out [format "energy write %s %s" $s [expr {[llength $ew] == 3 ? [format %.4f [expr {([tcl::mathop::+ {*}$ew])/3}]] : "FAIL"}]]
  lappend out "energy_cycles $s read [join [lmap x $er {format %.4f $x}]] write [join [lmap x $ew {format %.4f $x}]]"
  return $out
}
proc dget {d k} { if {[dict exists $d $k] && [string is double -strict [dict get $d $k]]} { return [dict get $d $k] }; return "" }

# ---------------------------------------------------------------- input capacitance
set inpins {}
foreach p $dpins { set u [string toupper $p]; if {![string match DOUT* $u] && $u ni {VPWR VGND}} { lappend inpins $u } }
proc deck_caps {} {
  global D inpins V
  deck_begin caps [regular 1]
  set D(cslew) $::dslew
  set i 0
  foreach u $inpins {
    set t [expr {1.0 + 1.0*$i}]
    if {[string match *CLK* $u]} { dict lappend D(clk) $u [list $t [expr {$t+0.5}]] } else { ev $u $t [expr {$t+0.5}] }
    meas cr_$i "integ i(V_$u) from=[format %.4f [expr {$t-0.15}]]n to=[format %.4f [expr {$t+0.35}]]n"
    meas cf_$i "integ i(V_$u) from=[format %.4f [expr {$t+0.35}]]n to=[format %.4f [expr {$t+0.85}]]n"
    incr i
  }
  deck_write [expr {1.0 + $i + 0.5}]
}
proc ana_caps {d} {
  global inpins V
  set out {}; set i 0
  foreach u $inpins {
    set r [dget $d cr_$i]; set f [dget $d cf_$i]
    lappend out [format "cap %s %s %s" $u [expr {$r eq "" ? "FAIL" : [format %.3f [expr {-$r/$V*1e15}]]}] [expr {$f eq "" ? "FAIL" : [format %.3f [expr {$f/$V*1e15}]]}]]
    incr i
  }
  return $out
}

# ---------------------------------------------------------------- read-address constraints
# 4 cycles per point: p0 Z F Z F, p1 F Z F Z (+ a last cycle p0 Z, p1 F)
set R_h3 [lmap x {-0.6 -0.4 -0.2 0.0 0.2 0.4 0.6 0.9} {expr {$x*$K}}]
set R_h4 [lmap x {0.2 0.4 0.6 0.8 1.0 1.2 1.5 1.9} {expr {$x*$K}}]
set R_s1 [lmap x {-0.4 -0.1 0.1 0.3 0.5 0.7 0.9 1.2} {expr {$x*$K}}]
set R_s2 [lmap x {-0.4 -0.1 0.1 0.3 0.5 0.7 0.9 1.2} {expr {$x*$K}}]
proc deck_rcon {j pts} {
  global D F Z SW TR TF cslew loads
  set n [llength $pts]
  deck_begin rcon$j [regular [expr {4*$n + 2}]]
  set D(cslew) $cslew
  setword $Z 0
  for {set b 0} {$b < 8} {incr b} { foreach p {0 1} { dict set D(loads) DOUT${p}_$b [lindex $loads [expr {$b % 4}]] } }
  set nc [expr {4*$n + 1}]
  for {set k 0} {$k < $nc} {incr k} { pulse RCLK0 $k; pulse RCLK1 $k }
  # per cycle: {word on off}
  for {set k 0} {$k < $nc} {incr k} {
    set w0($k) [list [expr {$k % 2 ? $F : $Z}] $SW($k) $SW([expr {$k+1}])]
    set w1($k) [list [expr {$k % 2 ? $Z : $F}] $SW($k) $SW([expr {$k+1}])]
  }
  set i 0
  foreach pt $pts {
    lassign $pt h3 h4 s1 s2
    set b [expr {4*$i}]
    # R3: p0 reads Z in b; next word F selected at TF(b) + h3
    set t [expr {$TF($b) + $h3}]; lset w0($b) 2 $t; lset w0([expr {$b+1}]) 1 $t
    # R4: p1 reads Z in b+1, deselected at TR(b+1) + h4
    lset w1([expr {$b+1}]) 2 [expr {$TR([expr {$b+1}]) + $h4}]
    # R1: p0 reads F in b+3, selected at TR(b+3) + s1 (Z deselected at the normal switch)
    lset w0([expr {$b+3}]) 1 [expr {$TR([expr {$b+3}]) + $s1}]
    # R2: p1 reads F in b+4 (normal), Z of b+3 deselected late at TR(b+4) + s2
    lset w1([expr {$b+3}]) 2 [expr {$TR([expr {$b+4}]) + $s2}]
    incr i
  }
  for {set k 0} {$k < $nc} {incr k} { rword 0 {*}$w0($k); rword 1 {*}$w1($k) }
  set h [expr {$::V/2}]
  set tdr [expr {$cslew/0.6/2}]
  for {set k 0} {$k < $nc} {incr k} {
    foreach p {0 1} { for {set bb 0} {$bb < 8} {incr bb} { m_at f${k}_${p}_$bb dout${p}_$bb [tsample $k] } }
    if {$k % 2} { for {set bb 0} {$bb < 8} {incr bb} { m_cross d${k}_$bb dout0_$bb $h rise [expr {$TR($k) - $tdr}] } }
  }
  deck_write $TR($nc)
}
proc ana_rcon {j pts d} {
  global V TR
  tl rcon$j
  set out {}
  # port value right in cycle k? port 0 reads Z (0) in even cycles, F (1) in odd; port 1 the reverse
  proc rok {d k p} {
    global V
    set e [expr {($k % 2 == 1) == ($p == 0) ? 1 : 0}]
    for {set b 0} {$b < 8} {incr b} {
      set x [dget $d f${k}_${p}_$b]
      if {$x eq "" || ($e && $x < 0.7*$V) || (!$e && $x > 0.3*$V)} { return 0 }
    }
    return 1
  }
  # reference delay per bit: port 0's rising delay of the delay deck at the same clock slew and loads
  # (cycles 1 and 3 there, the address switched in the middle of the low phase, the output low before)
  global wd_dir slews cslew
  set si [lsearch -exact $slews $cslew]
  set dd {}
  if {[file exists $wd_dir/delay_s$si.res]} { set f [open $wd_dir/delay_s$si.res]; set dd [bench::parse [read $f]]; close $f }
  tl delay_s$si
  for {set b 0} {$b < 8} {incr b} {
    set ref($b) ""
    foreach k {1 3} {
      set x [dget $dd d${k}_0_$b]
      if {$x ne ""} { set dl [expr {$x*1e9 - $TR($k)}]; if {$ref($b) eq "" || $dl > $ref($b)} { set ref($b) $dl } }
    }
  }
  tl rcon$j
  set i 0
  foreach pt $pts {
    lassign $pt h3 h4 s1 s2
    set b [expr {4*$i}]
    lappend out [format "sweep R3 %.4f %d" $h3 [rok $d $b 0]]
    lappend out [format "sweep R4 %.4f %d" $h4 [rok $d [expr {$b+1}] 1]]
    set ok [rok $d [expr {$b+3}] 0]; set worst 0.0
    for {set bb 0} {$bb < 8} {incr bb} {
      set x [dget $d d[expr {$b+3}]_$bb]
      if {$x eq "" || $ref($bb) eq ""} { set ok 0; continue }
      set r [expr {($x*1e9 - $TR([expr {$b+3}]))/$ref($bb)}]
      if {$r > $worst} { set worst $r }
      if {$r > 1.1} { set ok 0 }
    }
    lappend out [format "sweep R1 %.4f %d %.3f" $s1 $ok $worst]
    lappend out [format "sweep R2 %.4f %d" $s2 [rok $d [expr {$b+4}] 1]]
    incr i
  }
  return $out
}

# ---------------------------------------------------------------- write-address constraints
set W_s1 [lmap x {-0.4 -0.2 0.0 0.2 0.4 0.7} {expr {$x*$K}}]
set W_h2 [lmap x {-0.6 -0.3 0.0 0.2 0.4 0.7} {expr {$x*$K}}]
set W_t3 [lmap x {-1.0 -0.6 -0.3 -0.1 0.1 0.3} {expr {$x*$K}}]
set W_t4 [lmap x {0.2 0.4 0.6 0.8 1.1 1.4} {expr {$x*$K}}]
# words per point: O=(oa,b1) N=(na,b1) X=(na,xb) N3=(a3,p) N4=(a4,p)
set W_words {
  {0 8 9 18 26}
  {19 27 28 5 13}
  {6 14 15 17 25}
}
proc deck_wcon {j pts} {
  global D SW TR TF cslew W_words
  set n [llength $pts]
  deck_begin wcon$j [regular [expr {2*$n + 1}]]
  set D(cslew) $cslew
  set i 0
  foreach pt $pts {
    lassign $pt s1 h2 t3 t4
    lassign [lindex $W_words $i] O N X N3 N4
    foreach w [list $O $N $X $N3 $N4] { setword $w 0x0F }
    set k [expr {2*$i}]; set k1 [expr {$k+1}]; set k2 [expr {$k+2}]
    pulse WCLK $k; pulse WCLK $k1
    # cycle k: N written; O's PA deselected late (W1); X's PB selected early (W2)
    ev W_PA[expr {$O >> 3}] $SW($k) [expr {$TR($k) + $s1}]
    ev W_PB[expr {$N & 7}] $SW($k) $SW($k1)
    ev W_PA[expr {$N >> 3}] $SW($k) $SW($k1)
    ev W_PB[expr {$X & 7}] [expr {$TF($k) + $h2}] $SW($k1)
    # cycle k+1: N3's PA selected late (W3), N4's PA deselected early (W4), shared PB
    ev W_PB[expr {$N3 & 7}] $SW($k1) $SW($k2)
    ev W_PA[expr {$N3 >> 3}] [expr {$TF($k1) + $t3}] $SW($k2)
    ev W_PA[expr {$N4 >> 3}] $SW($k1) [expr {$TR($k1) + $t4}]
    incr i
  }
  for {set b 4} {$b < 8} {incr b} { ev WD$b $SW(0) $SW([expr {2*$n}]) }
  set te [expr {$TR([expr {2*$n}])}]
  foreach pt $pts wl [lrange $W_words 0 [expr {$n-1}]] {
    foreach w $wl { for {set b 0} {$b < 8} {incr b} { m_at q${w}_$b [qnode $w $b] $te } }
  }
  deck_write [expr {$te + 0.05}]
}
proc wordval {d w} {
  global V
  set v 0
  for {set b 0} {$b < 8} {incr b} {
    set x [dget $d q${w}_$b]
    if {$x eq "" || ($x > 0.3*$V && $x < 0.7*$V)} { return X }
    if {$x >= 0.7*$V} { set v [expr {$v | (1 << $b)}] }
  }
  return $v
}
proc ana_wcon {j pts d} {
  global W_words
  set out {}; set i 0
  foreach pt $pts {
    lassign $pt s1 h2 t3 t4
    lassign [lindex $W_words $i] O N X N3 N4
    foreach {tag x w e} [list W1 $s1 $O 0x0F W2 $h2 $X 0x0F W3 $t3 $N3 0xF0 W4 $t4 $N4 0xF0 W0 0 $N 0xF0] {
      set v [wordval $d $w]
      lappend out [format "sweep %s %.4f %d %s" $tag $x [expr {$v ne "X" && $v == $e}] [expr {$v eq "X" ? "X" : [format 0x%02X $v]}]]
    }
    incr i
  }
  return $out
}

# ---------------------------------------------------------------- write-data constraints (per bit)
set D_t5 {}; set D_t6 {}
for {set i 0} {$i < 16} {incr i} {
  lappend D_t5 [expr {$K*(-1.2 + 1.8*$i/15.0)}]
  lappend D_t6 [expr {$K*(-0.6 + 1.8*$i/15.0)}]
}
proc deck_wd {j t5s t6s} {
  global D SW TF cslew
  deck_begin wd$j [regular 5]
  set D(cslew) $cslew
  # A=20 00->FF, B=21 FF->00, C=22 FF->00, D=23 00->FF
  setword 20 0; setword 23 0
  foreach {k w} {0 20 1 21 2 22 3 23} { wword $w $SW($k) $SW([expr {$k+1}]); pulse WCLK $k }
  for {set b 0} {$b < 8} {incr b} {
    set t5 [lindex $t5s $b]; set t6 [lindex $t6s $b]
    ev WD$b [expr {$TF(0) + $t5}] [expr {$TF(1) + $t5}]
    ev WD$b [expr {$TF(2) + $t6}] [expr {$TF(3) + $t6}]
  }
  set te $::TR(4)
  foreach w {20 21 22 23} { for {set b 0} {$b < 8} {incr b} { m_at q${w}_$b [qnode $w $b] $te } }
  deck_write [expr {$te + 0.05}]
}
proc ana_wd {j t5s t6s d} {
  global V
  set out {}
  for {set b 0} {$b < 8} {incr b} {
    foreach {tag t w e} [list D1r [lindex $t5s $b] 20 1 D1f [lindex $t5s $b] 21 0 D2r [lindex $t6s $b] 22 0 D2f [lindex $t6s $b] 23 1] {
      set x [dget $d q${w}_$b]
      set ok [expr {$x ne "" && (($e && $x > 0.7*$V) || (!$e && $x < 0.3*$V))}]
      lappend out [format "sweep %s %.4f %d bit%d" $tag $t $ok $b]
    }
  }
  return $out
}

# ---------------------------------------------------------------- pulse widths
set PH [lmap x {0.5 0.7 0.9 1.1 1.3 1.6 2.0 2.5} {expr {$x*$K}}]   ;# RCLK high
set PL [lmap x {0.3 0.45 0.6 0.8 1.0 1.3 1.7 2.2} {expr {$x*$K}}]  ;# RCLK low
set PWH [lmap x {0.15 0.25 0.35 0.45 0.6 0.8 1.0 1.3} {expr {$x*$K}}] ;# WCLK high
set PWL [lmap x {0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8} {expr {$x*$K}}]  ;# WCLK low
# kind h: cycle k's RCLK high = ws(k), WCLK high = wws(k) from the same rise; kind l: RCLK low = ws(k),
# WCLK low = wws(k) ending at the same fall (its rise earlier), the write lines switching in the middle of
# the WCLK low phase. Clock slew: the fastest of the table (the pulses stay clean down to 0.1 ns).
proc deck_pulse {kind ws wws} {
  global D P F Z SW TR TF S slews loads
  set ph [list [list [expr {$P/2}] [expr {$P/2}]]]
  foreach w $ws { lappend ph [expr {$kind eq "h" ? [list [expr {$P/2}] $w] : [list $w [expr {$P/2}]]}] }
  lappend ph [list [expr {$P/2}] [expr {$P/2}]]
  deck_begin pulse$kind $ph
  set D(cslew) [lindex $slews 0]
  setword $Z 0
  for {set b 0} {$b < 8} {incr b} { foreach p {0 1} { dict set D(loads) DOUT${p}_$b [lindex $loads [expr {$b % 4}]] } }
  set n [llength $ws]
  set words {}
  for {set k 0} {$k <= $n} {incr k} { lappend words [expr {$k % 2 ? $F : $Z}] }
  foreach p {0 1} { foreach it [rsched $p $words] { rword $p {*}$it }; for {set k 0} {$k <= $n} {incr k} { pulse RCLK$p $k } }
  # write clock and switch times
  for {set k 0} {$k <= $n + 1} {incr k} {
    set wr($k) $TR($k); set wf($k) $TF($k); set wsw($k) $SW($k)
    if {$k >= 1 && $k <= $n} {
      set x [lindex $wws [expr {$k-1}]]
      if {$kind eq "h"} { set wf($k) [expr {$TR($k) + $x}] } else { set wr($k) [expr {$S($k) + $x}]; set wsw($k) [expr {$S($k) + $x/2.0}] }
    }
  }
  # writes: word 24+k (k = 1..8 -> 24..31) written D_k = 0xF0 / 0x0F alternately, initialised to ~D_k;
  # cycle 0 writes word 1 (0xF0)
  set ww {}
  for {set k 0} {$k <= $n} {incr k} {
    set w [expr {$k == 0 ? 1 : 23 + $k}]; set dk [expr {$k % 2 ? 0x0F : 0xF0}]
    setword $w [expr {0xFF ^ $dk}]
    wword $w $wsw($k) $wsw([expr {$k+1}]); dict lappend D(clk) WCLK [list $wr($k) $wf($k)]
    for {set b 0} {$b < 8} {incr b} { if {($dk >> $b) & 1} { ev WD$b $wsw($k) $wsw([expr {$k+1}]) } }
    lappend ww $w $dk
  }
  set D(ww) $ww
  for {set k 0} {$k <= $n} {incr k} { foreach p {0 1} { for {set b 0} {$b < 8} {incr b} { m_at f${k}_${p}_$b dout${p}_$b [tsample $k] } } }
  set te $TR([expr {$n+1}])
  foreach {w dk} $ww { for {set b 0} {$b < 8} {incr b} { m_at q${w}_$b [qnode $w $b] $te } }
  deck_write [expr {$te + 0.05}]
  return $ww
}
proc ana_pulse {kind ws wws ww d} {
  global V
  set out {}
  set k 0
  foreach w [concat [list ref] $ws] x [concat [list ref] $wws] {
    set ok 1
    foreach p {0 1} {
      # both ports read the same word: F (1) in odd cycles, Z (0) in even ones; DOUTp = Q
      set e [expr {$k % 2}]
      for {set b 0} {$b < 8} {incr b} { set v [dget $d f${k}_${p}_$b]; if {$v eq "" || ($e && $v < 0.7*$V) || (!$e && $v > 0.3*$V)} { set ok 0 } }
    }
    set wv [wordval $d [lindex $ww [expr {2*$k}]]]
    set wok [expr {$wv ne "X" && $wv == [lindex $ww [expr {2*$k+1}]]}]
    if {$k > 0} { lappend out [format "sweep P%sr %.4f %d" $kind $w $ok] [format "sweep P%sw %.4f %d" $kind $x $wok] }
    incr k
  }
  return $out
}

# ---------------------------------------------------------------- build the decks
set plan {}
for {set si 0} {$si < [llength $slews]} {incr si} { deck_delay $si; lappend plan [list delay_s$si ana_delay $si] }
deck_caps; lappend plan [list caps ana_caps]
set rpts {}
foreach a $R_h3 b $R_h4 c $R_s1 e $R_s2 { lappend rpts [list $a $b $c $e] }
for {set j 0} {$j < 4} {incr j} {
  set pts [lrange $rpts [expr {2*$j}] [expr {2*$j+1}]]
  deck_rcon $j $pts; lappend plan [list rcon$j ana_rcon $j $pts]
}
set wpts {}
foreach a $W_s1 b $W_h2 c $W_t3 e $W_t4 { lappend wpts [list $a $b $c $e] }
for {set j 0} {$j < 2} {incr j} {
  set pts [lrange $wpts [expr {3*$j}] [expr {3*$j+2}]]
  deck_wcon $j $pts; lappend plan [list wcon$j ana_wcon $j $pts]
}
for {set j 0} {$j < 2} {incr j} {
  set a {}; set b {}
  for {set i $j} {$i < 16} {incr i 2} { lappend a [lindex $D_t5 $i]; lappend b [lindex $D_t6 $i] }
  # spread neighbouring offsets over distant bits
  set a [lmap i {0 4 1 5 2 6 3 7} {lindex $a $i}]; set b [lmap i {0 4 1 5 2 6 3 7} {lindex $b $i}]
  deck_wd $j $a $b; lappend plan [list wd$j ana_wd $j $a $b]
}
set ww [deck_pulse h $PH $PWH]; lappend plan [list pulseh ana_pulse h $PH $PWH $ww]
set ww [deck_pulse l $PL $PWL]; lappend plan [list pulsel ana_pulse l $PL $PWL $ww]

# ---------------------------------------------------------------- run: ngspice decks in parallel, leakage and layout meanwhile
proc runall {names n} {
  global wd_dir reuse
  # -reuse 1: a deck whose result is complete is not run again (resume an interrupted characterisation)
  if {$reuse} {
    set names [lmap nm $names {
      if {$nm ne "leakage" && [file exists $wd_dir/$nm.res] && ![catch {exec grep -q "^done 1" $wd_dir/$nm.res}]} { puts stderr "char: $nm reused"; continue }
      set nm
    }]
  }
  set pending $names; set running {}; set t0 [clock seconds]
  while {[llength $pending] || [llength $running]} {
    while {[llength $running] < $n && [llength $pending]} {
      set nm [lindex $pending 0]; set pending [lrange $pending 1 end]
      file delete -force $wd_dir/$nm.res $wd_dir/$nm.rc
      if {$nm eq "leakage"} {
        # the column leakage bench (one ngspice run): a job like the decks, so -jobs bounds every ngspice
        exec sh -c "cd $wd_dir && { tclsh $::root/views/char.tcl -leakjob $::C $::T $::V $::lkf $wd_dir > leakage.log 2>&1; echo \$? > leakage.rc; }" &
      } else {
        exec sh -c "cd $wd_dir && { ngspice -b $nm.sp > $nm.log 2>&1; echo \$? > $nm.rc; }" &
      }
      lappend running $nm; set st($nm) [clock seconds]
      puts stderr "char: started $nm"
    }
    after 2000
    set still {}
    foreach nm $running {
      if {[file exists $wd_dir/$nm.rc]} {
        puts stderr "char: $nm done in [expr {[clock seconds] - $st($nm)}] s"
        set f [open $wd_dir/$nm.log a]; puts $f "char: wall [expr {[clock seconds] - $st($nm)}] s"; close $f
      } else { lappend still $nm }
    }
    set running $still
  }
}
if {$dry} { puts "char: decks written to $wd_dir: [join $queue]"; exit 0 }
set lkf $wd_dir/leakage.txt
if {!($reuse && [file exists $wd_dir/leakage.rc] && [file exists $lkf])} { lappend queue leakage }
# the macro's area, from the GDS as built now (never a cached figure of an older layout)
set layf $wd_dir/layout.txt
file delete -force $layf
catch {exec tclsh $root/bench/layout.tcl -out $layf > $wd_dir/layout.log 2>@1}
runall $queue $jobs

# ---------------------------------------------------------------- analysis -> results file
set R {}
lappend R "# views/char.tcl results: rf32x8_2r1w extracted ([file tail $bench::netdir]), $C $T C $V V; times ns, caps fF, energy pJ"
lappend R "corner $cname" "process $C" "temperature $T" "voltage $V" "netdir [file tail $bench::netdir]"
lappend R "design [design_id $root] (views/design_id.tcl: netlists, layout generators, extraction)"
lappend R "period $P" "slews [join $slews]" "loads [join $loads]" "data_slew $dslew" "constraint_clock_slew $cslew" "sweep_scale $K"
foreach pl $plan {
  set nm [lindex $pl 0]
  if {![want $nm]} continue
  set res $wd_dir/$nm.res
  set d {}
  if {[file exists $res]} { set f [open $res]; set d [bench::parse [read $f]]; close $f }
  if {![dict exists $d done]} { lappend R "deck $nm FAIL (no result; see build/char/$cname/$nm.log)" }
  set wall ""
  catch { set f [open $wd_dir/$nm.log]; regexp {char: wall (\d+) s} [read $f] -> wall; close $f }
  lappend R "deck $nm [expr {[dict exists $d done] ? "ok" : "FAIL"}] wall_s $wall"
  set fn [lindex $pl 1]
  lappend R {*}[$fn {*}[lrange $pl 2 end] $d]
}
# leakage, area
set isb ""; set chk ""; set held ""
if {[file exists $lkf]} { set f [open $lkf]; regexp -line {^i_standby (\S+) uA} [read $f] -> isb; close $f }
if {$isb ne "" && [string is double -strict $isb]} {
  lappend R "leakage_uA $isb (bench/leakage.tcl, schematic columns, standby state held by a transient from .ic)"
} else {
  lappend R "leakage_uA FAIL (bench/leakage.tcl gave no figure: see build/char/$cname)"
}
set am ""
if {[file exists $layf]} { set f [open $layf]; regexp -line {^a_macro (\S+) mm\^2} [read $f] -> am; close $f }
lappend R "area_um2 [expr {$am eq "" ? "FAIL" : [format %.2f [expr {$am*1e6}]]}] (bench/layout.tcl a_macro)"
lappend R "wall_total_s [expr {[clock seconds] - $t_start}]"
file mkdir [file dirname $bench::outfile]
set f [open $bench::outfile.tmp w]; puts $f [join $R \n]; close $f
file rename -force $bench::outfile.tmp $bench::outfile
puts "char: $cname -> $bench::outfile ([expr {[clock seconds] - $t_start}] s)"
