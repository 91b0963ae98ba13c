#!/usr/bin/env tclsh
# tests/t_cosim.tcl ?-netdir DIR? : the d_cosim proof (bench/cosim.tcl): rf_ctrl built by Verilator drives
# the trimmed 16-word macro rf16x8_2r1w through bridges, running tests/cases/pattern_proof.txt at 250 MHz.
#  1. every malformed pattern file of tests/cases/bad_pattern_*.txt stops the bench with one "pattern:"
#     line and exit 2, before any model build or simulation (no deck is written)
#  2. the proof pattern at tt/27 C/1.8 V, ss/110 C/1.62 V and ff/-40 C/1.98 V: every read bit (240)
#     matches, and the reads equal the ones the pattern expects, line for line
#  3. planted fault: the controller with read port 0's PB lines 1 and 6 swapped in the predecoder
#     (tests/cases/rf_predec_fault_swap.v): the proof fails, every reported bit is on port 0 word 1 or 14
#     (the words the swap redirects), and the reported bits are exactly where the reads differ
# DIR is the macro's netlist folder (default build/netdir/w16pex: the trimmed macro's C extraction from
# its layout, `make pex`); the fault run uses the schematic folder build/netdir/w16 (the fault is in the
# controller). The four simulations run in parallel.
# Also the macro's transistor-level write-and-read pattern test (issue 6): the same proof pattern on the
# extracted array at ss/110 C/1.62 V and ff/-40 C/1.98 V (good_ss, good_ff).
set root [file normalize [file dirname [info script]]/..]
cd $root
source tests/pattern.tcl
set T [file normalize build/tests/t_cosim]
file delete -force $T; file mkdir $T
set netdir [file normalize build/netdir/w16pex]
if {[set i [lsearch $argv -netdir]] >= 0} { set netdir [file normalize [lindex $argv [expr {$i+1}]]] }
if {![file exists $netdir/rf16x8_2r1w.sp]} { puts "FAIL $netdir/rf16x8_2r1w.sp missing (make pex)"; puts "t_cosim: FAIL"; exit 1 }
set schdir [file normalize build/netdir/w16]
if {![file exists $schdir/rf16x8_2r1w.sp]} { exec tclsh bench/trimdir.tcl $schdir }
set bad 0
proc ok {cond msg} { global bad; puts [format "%-4s %s" [expr {$cond ? "ok" : "FAIL"}] $msg]; if {!$cond} { incr bad } }
puts "netlist folder: $netdir"
set t0 [clock milliseconds]

# ---------------------------------------------------------------- 1. malformed pattern files
foreach f [lsort [glob tests/cases/bad_pattern_*.txt]] {
  set t1 [clock milliseconds]
  set rc [catch {exec tclsh bench/cosim.tcl tt 27 1.80 -netdir $netdir -pattern $f -reads $T/bad.txt 2>@1} out]
  set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
  set dt [expr {[clock milliseconds] - $t1}]
  regsub {\n?child process exited abnormally$} [string trim $out] {} out
  set lines [split [string trim $out] \n]
  ok [expr {$code == 2 && [llength $lines] == 1 && [string match "pattern: *" [lindex $lines 0]] && ![file exists $T/bad.txt] && $dt < 5000}] \
     "[file tail $f] refused before simulation: exit $code in $dt ms: [lindex $lines 0]"
}

# ---------------------------------------------------------------- 2./3. simulations, in parallel
set faultrtl $T/rtl_swap
file mkdir $faultrtl
file copy rtl/rf_ctrl.v $faultrtl/
file copy tests/cases/rf_predec_fault_swap.v $faultrtl/rf_predec.v
set runs [list good_tt {tt 27 1.80} [list -netdir $netdir] good_ss {ss 110 1.62} [list -netdir $netdir] \
                good_ff {ff -40 1.98} [list -netdir $netdir] swap_tt {tt 27 1.80} [list -netdir $schdir -ctrl $faultrtl]]
set chans {}
foreach {name corner extra} $runs {
  set cmd [list tclsh bench/cosim.tcl {*}$corner -tstep 100p -out $T/$name.txt -reads $T/$name.reads {*}$extra]
  set ch [open "|$cmd 2>@1" r]
  lappend chans $name $ch
}
foreach {name ch} $chans {
  set sout($name) [read $ch]
  set crc($name) [catch {close $ch}]
  set f [open $T/$name.log w]; puts $f $sout($name); close $f
}
proc fig {name key} {
  global T
  if {![file readable $T/$name.txt]} { return "" }
  set f [open $T/$name.txt]; set v ""
  foreach l [split [read $f] \n] { if {[lindex $l 0] eq $key} { set v [lindex $l 1] } }
  close $f; return $v
}
# the reads the pattern expects, in the bench's format
set cyc [pattern::parse tests/cases/pattern_proof.txt]
set exp {}
set k 0
foreach c $cyc {
  foreach p {0 1} {
    if {[dict get $c ren$p] && [dict get $c exp$p] ne ""} {
      set v [dict get $c exp$p]; set b ""
      for {set i 7} {$i >= 0} {incr i -1} { append b [expr {($v >> $i) & 1}] }
      lappend exp "cycle $k port $p word [dict get $c raddr$p] read $b"
    }
  }
  incr k
}
proc readlines {file} { if {![file readable $file]} { return {} }; set f [open $file]; set t [string trim [read $f]]; close $f; return [split $t \n] }
foreach name {good_tt good_ss good_ff} {
  set okf [fig $name cosim_ok]; set n [fig $name cosim_checked]
  ok [expr {!$crc($name) && $okf eq "1" && $n == 240}] "$name: cosim_ok $okf, [fig $name cosim_errors] errors of $n bits (log $T/$name.log)"
  ok [expr {[readlines $T/$name.reads] eq $exp}] "$name: reads equal the pattern's expected reads ([llength $exp] reads)"
}

# planted fault: port 0 reading word w with w & 7 in {1, 6} gets word w ^ 7; in the proof pattern that
# hits words 1 and 14, whose partners 6 and 9 are never written (their data is whatever the cells
# powered up with, constant over the run). So: every reported bit is on port 0, word 1 or 14; every
# other read is right; each of those words reads one constant value (the partner's), which differs
# from at least 3 of its 4 expected values; and the reported bits are exactly the bits where the read
# value (reads file) differs from the expected one.
set gotl [lsearch -all -inline [split $sout(swap_tt) \n] "mismatch *"]
set reads [readlines $T/swap_tt.reads]
set offtarget 0; set inconsistent 0; set xbits 0
foreach l $gotl {
  if {![regexp {^mismatch cycle (\d+) port (\d+) word (\d+) bit (\d+) read (\S+) expected (\d)} $l -> k p w b r e] || $p != 0 || $w ni {1 14}} { incr offtarget }
}
array set val {}
foreach l $reads e $exp {
  if {![regexp {^cycle (\d+) port (\d+) word (\d+) read ([01x]{8})$} $l -> k p w v] || ![regexp {read ([01]{8})$} $e -> ev]} { incr inconsistent; continue }
  if {[string first x $v] >= 0} { incr xbits }
  set diff {}
  for {set i 0} {$i < 8} {incr i} {
    set b [expr {7 - $i}]
    if {[string index $v $i] ne [string index $ev $i]} { lappend diff "mismatch cycle $k port $p word $w bit $b read [string index $v $i] expected [string index $ev $i]" }
  }
  set rep [lsearch -all -inline $gotl "mismatch cycle $k port $p word $w bit *"]
  if {[lsort $diff] ne [lsort $rep]} { incr inconsistent }
  if {$p == 0 && $w in {1 14}} { lappend val($w) $v; lappend expv($w) $ev }
}
ok [expr {[fig swap_tt cosim_ok] eq "0" && [llength $gotl] > 0}] "swap_tt: the planted predecoder fault fails the proof ([llength $gotl] wrong bits)"
ok [expr {$offtarget == 0}] "swap_tt: every reported bit is on port 0, word 1 or 14 ($offtarget elsewhere)"
ok [expr {$inconsistent == 0 && [llength $reads] == [llength $exp]}] "swap_tt: the reported bits are exactly where the reads differ from the pattern ($inconsistent reads inconsistent)"
foreach w {1 14} {
  set vs [expr {[info exists val($w)] ? $val($w) : {}}]
  set nd 0; foreach v $vs ev $expv($w) { if {$v ne $ev} { incr nd } }
  ok [expr {[llength $vs] == 4 && [llength [lsort -unique $vs]] == 1 && $nd >= 3 && $xbits == 0}] \
     "swap_tt: port 0 word $w reads its partner's constant value ([lsort -unique $vs]) in all 4 reads, $nd of 4 wrong"
}
puts "t_cosim: [expr {([clock milliseconds]-$t0)/1000.0}] s"
puts "t_cosim: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
