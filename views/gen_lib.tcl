#!/usr/bin/env tclsh
# views/gen_lib.tcl ?RESULTS.char ...? ?-outdir DIR?
# Writes rf32x8_2r1w__<corner>.lib (Liberty, NLDM) from each results file of views/char.tcl (default: every
# views/lib/rf32x8_2r1w__*.char) into -outdir (default: the results file's folder). Only the measured
# numbers of the results file go in; nothing is re-simulated. Stops (exit 1) with one line when a figure
# the .lib needs is missing or failed in the results file.
set here [file dirname [file normalize [info script]]]
set files {}; set outdir ""
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  if {$a eq "-outdir"} { set outdir [lindex $argv [incr i]] } else { lappend files $a }
}
if {![llength $files]} { set files [lsort [glob -nocomplain $here/lib/rf32x8_2r1w__*.char]] }
if {![llength $files]} { puts stderr "gen_lib: no results files (views/lib/rf32x8_2r1w__*.char): run views/char.tcl"; exit 1 }
proc die {m} { puts stderr "gen_lib: $m"; exit 1 }
set cell rf32x8_2r1w
set bbv $here/rf32x8_2r1w_bb.v

# pin list and directions from the blackbox stub (same ports and order as the .subckt)
proc bbpins {f} {
  set h [open $f]; set t [read $h]; close $h
  regsub -all {`ifdef USE_POWER_PINS.*?`endif} $t "" t
  set pins {}
  foreach {- d n} [regexp -all -inline {\m(input|output|inout)\s+(\w+)} $t] { lappend pins $n $d }
  return $pins
}
set pins [bbpins $bbv]
if {[llength $pins] < 2} { die "no ports in $bbv" }

proc fmt {x} { return [format %.5g $x] }
proc lst {l} { return [join [lmap x $l {fmt $x}] ", "] }

# first sweep point from which every later point passes (hold type: pass for late offsets), or the
# last point up to which every earlier one passes (setup type: pass for early offsets).
# returns {offset flag}: flag ok | beyond (every point passed: the limit lies beyond the sweep, the sweep's
# end is taken) | none (no point passed: the sweep's safest end is taken and flagged)
proc limit {pts type} {
  set pts [lsort -real -index 0 $pts]
  if {$type eq "hold"} { set pts [lreverse $pts] }
  set last ""; set n 0
  foreach p $pts { lassign $p o ok; if {!$ok} break; set last $o; incr n }
  if {$n == 0} { return [list [lindex $pts 0 0] none] }
  if {$n == [llength $pts]} { return [list $last beyond] }
  return [list $last ok]
}

foreach rf $files {
  set h [open $rf]; set txt [read $h]; close $h
  array unset r; array unset arc; array unset cap; array unset en
  set sw [dict create]; set fails {}
  foreach l [split $txt \n] {
    if {[regexp {^\s*#} $l] || [string trim $l] eq ""} continue
    set k [lindex $l 0]
    switch -- $k {
      arc {
        lassign $l - ck pin s ld dir dl tr
        set arc($pin,$s,$ld,$dir) [list $dl $tr]
      }
      cap { lassign $l - pin cr cf; set cap($pin) [list $cr $cf] }
      energy { lassign $l - kind s e; set en($kind,$s) $e }
      sweep { lassign $l - tag o ok; dict lappend sw $tag [list $o $ok] }
      deck { if {[lindex $l 2] ne "ok"} { lappend fails "deck [lindex $l 1]" } }
      func { if {[lindex $l 2] ne "1"} { lappend fails "function of [lindex $l 1]: [lindex $l 3]" } }
      default { set r($k) [lrange $l 1 end] }
    }
  }
  foreach k {corner process temperature voltage period slews loads data_slew constraint_clock_slew leakage_uA area_um2} {
    if {![info exists r($k)]} { die "$rf: no '$k' line" }
  }
  if {[llength $fails]} { die "$rf: [join $fails {; }]" }
  set corner [lindex $r(corner) 0]; set V [lindex $r(voltage) 0]; set T [lindex $r(temperature) 0]
  set slews $r(slews); set loads $r(loads)
  set ulds [lsort -real -unique $loads]
  set area [lindex $r(area_um2) 0]; set ileak [lindex $r(leakage_uA) 0]
  if {![string is double -strict $area]} { die "$rf: area failed" }
  if {![string is double -strict $ileak]} { die "$rf: leakage failed" }
  # per port table: value(slew, load) = worst over the port's bits carrying that load
  foreach p {0 1} {
    foreach dir {rise fall} {
      set dvals {}; set tvals {}
      foreach s $slews {
        set drow {}; set trow {}
        foreach ld $ulds {
          set dm ""; set tm ""
          for {set b 0} {$b < 8} {incr b} {
            if {![info exists arc(DOUT${p}_$b,$s,$ld,$dir)]} continue
            lassign $arc(DOUT${p}_$b,$s,$ld,$dir) dl tr
            if {![string is double -strict $dl]} { die "$rf: DOUT${p}_$b $dir at slew $s load $ld failed" }
            if {$dm eq "" || $dl > $dm} { set dm $dl }
            if {$tm eq "" || $tr > $tm} { set tm $tr }
          }
          if {$dm eq ""} { die "$rf: no DOUT$p $dir arc at slew $s load $ld" }
          lappend drow $dm; lappend trow $tm
        }
        lappend dvals [lst $drow]; lappend tvals [lst $trow]
      }
      set tab($p,$dir,d) $dvals; set tab($p,$dir,t) $tvals
    }
  }
  foreach kind {read write} {
    set e {}
    foreach s $slews {
      if {![info exists en($kind,$s)] || ![string is double -strict $en($kind,$s)]} { die "$rf: $kind energy at slew $s missing or failed" }
      lappend e $en($kind,$s)
    }
    set energy($kind) $e
  }
  # constraints
  set con [dict create]
  foreach {tag type} {R1 setup R2 setup R3 hold R4 hold W1 setup W2 hold W3 setup W4 hold D1r setup D1f setup D2r hold D2f hold
                      Phr hold Phw hold Plr hold Plw hold} {
    if {![dict exists $sw $tag]} { die "$rf: no sweep $tag" }
    dict set con $tag [limit [dict get $sw $tag] $type]
  }
  proc cv {tag {neg 0}} {
    upvar con con
    lassign [dict get $con $tag] o fl
    return [fmt [expr {$neg ? -$o : $o}]]
  }
  proc cflag {tag} { upvar con con; lassign [dict get $con $tag] o fl; return $fl }
  set flagged {}
  dict for {tag v} $con { if {[lindex $v 1] ne "ok"} { lappend flagged "$tag [lindex $v 1] ([fmt [lindex $v 0]] ns)" } }
  # pulse widths and period
  set mpwh_r [cv Phr]; set mpwl_r [cv Plr]; set mpwh_w [cv Phw]; set mpwl_w [cv Plw]
  set minper_r [fmt [expr {$mpwh_r + $mpwl_r}]]; set minper_w [fmt [expr {$mpwh_w + $mpwl_w}]]
  # caps (pF): max of the rise and fall figures
  foreach {pin d} $pins {
    if {$d ne "input"} continue
    if {![info exists cap($pin)]} { die "$rf: no capacitance of $pin" }
    lassign $cap($pin) cr cf
    if {![string is double -strict $cr] || ![string is double -strict $cf]} { die "$rf: capacitance of $pin failed" }
  }

  set L {}
  lappend L "/* rf32x8_2r1w__$corner.lib -- SKY130 32x8 2R1W dynamic register file (CKP), Liberty NLDM view."
  lappend L "   Written by views/gen_lib.tcl from [file tail $rf] (views/char.tcl: ngspice transients of the EXTRACTED"
  lappend L "   macro, [lindex $r(netdir) 0], driven through its pins; corner $r(process) $T C $V V; clock period of the"
  lappend L "   characterisation $r(period) ns). Do not edit: regenerate with tclsh views/char.tcl and views/gen_lib.tcl."
  lappend L ""
  lappend L "   Thresholds: delays clock pin 50 % -> output 50 %; transitions 20-80 %. Clock slews [join $slews {, }] ns; DOUT loads"
  lappend L "   [join $ulds {, }] fF. One transient per clock slew covers every load: bits b and b+4 of each read port carry load"
  lappend L "   index b%4; each DOUTp_b pin carries its port's table, the worst of the bits measured at each load."
  lappend L "   Read path: a read of a discharging value (port 0 reading 1, port 1 reading 0) goes through the LBL and the"
  lappend L "   GBL (slow edge); the other value appears as soon as the GBL is precharged by its pulse at the start of"
  lappend L "   the evaluation (fast edge). DOUT is held by the GBL's latch and valid from the end of the evaluate phase"
  lappend L "   until the next rising edge; during the evaluate phase an output that reads the slow value twice dips to"
  lappend L "   the fast value at the pulse (cell_fall of port 0 / cell_rise of port 1 is that earliest change: the min delay)."
  lappend L ""
  lappend L "   Constraint edges, from the circuit (read row driver RS = PA & PB & PAC, PAC = PA & CK, write row driver"
  lappend L "   WWL = PA & PB & WCK, CK/WCK = the clock pin buffered; the LBLs precharged while CK is low, the GBL"
  lappend L "   precharged by a pulse when CK rises and holding the data while CK is low; a cell written while its WWL is"
  lappend L "   high, the value on the write bitline when WWL falls is kept):"
  lappend L "   - Rp_PAi, Rp_PBi: setup_rising (a newly selected line must rise, and the previous word's line fall,"
  lappend L "     before the read starts), hold_falling on the rise (the next word's line may rise only once CK has"
  lappend L "     fallen, else its cells discharge the LBL while the evaluation is still open), hold_rising on the fall"
  lappend L "     (the selected word's lines must stay until the LBL has been discharged)."
  lappend L "   - W_PAi, W_PBi: setup_rising on the fall (the previous word's line must fall before WWL rises, else it is"
  lappend L "     written too), setup_falling on the rise (a late-selected word must be selected long enough before"
  lappend L "     WCLK falls to be written), hold_falling on the rise (the next word's line must rise after WWL fell),"
  lappend L "     hold_rising on the fall (the written word's line must stay long enough after WCLK rises)."
  lappend L "   - WDb: the write is captured on the FALLING edge of WCLK (end of the WWL pulse): setup_falling and"
  lappend L "     hold_falling; there is no constraint against the rising edge."
  lappend L "   Method: per constraint a sweep of the moving edge's offset from the clock edge (one edge moved, the rest"
  lappend L "   at the characterisation timing; data/address slew $r(data_slew) ns, clock slew $r(constraint_clock_slew) ns); read"
  lappend L "   criterion: the port's DOUT right (beyond 70/30 % VDD) before the next rising edge and, for R1, its"
  lappend L "   clock-to-output delay within +10 % of the same bit's delay with an early address; write criterion: the"
  lappend L "   cells' storage nodes (found by connectivity) hold the right value. The constraint is the sweep point"
  lappend L "   from which every point on the safe side passes (grid step about [fmt [expr {0.2*[lindex $r(sweep_scale) 0]}]] ns: conservative by up to one"
  lappend L "   step). PA and PB lines move the same NAND3; the figure measured on one line is given to all of them."
  if {[llength $flagged]} {
    lappend L "   Sweep limits reached (beyond = every point passed: the true constraint is looser than stated;"
    lappend L "   none = no point passed: the figure is the sweep's safest end and is NOT met): [join $flagged {; }]"
  } else { lappend L "   Every constraint was bracketed by its sweep." }
  lappend L "   min_pulse_width_high/low: sweeps of the high and low phase (the other phase P/2; lines switching in the"
  lappend L "   middle of the low phase), read: both ports right; write: each cycle's word written. min_period = high +"
  lappend L "   low minimum (derived, not simulated as one cycle)."
  lappend L "   Internal power: on the clock pins (rise_power, energy per access in pJ, fall_power 0): RCLKp = supply"
  lappend L "   energy of one read access of port p: half of a cycle in which both ports read, averaged over cycles"
  lappend L "   in which both read a discharging value and cycles in which neither does (the mean of random data),"
  lappend L "   C_load x VDD^2 of the rising outputs removed, the precharge at the clock fall included;"
  lappend L "   WCLK = mean supply energy of a write (4, 8 and 8 bits flipping). None on the DOUT arcs."
  lappend L "   Leakage: cell_leakage_power from bench/leakage.tcl (standby state, schematic columns: [fmt $ileak] uA x VDD),"
  lappend L "   not from the extracted macro, whose DC operating point does not converge reliably (bench/macro.tcl header)."
  lappend L "   Area: bench/layout.tcl a_macro (GDS bounding box). */"
  set body [join [lrange $L 1 end-1] \n]
  if {[string first "*/" $body] >= 0 || [string first "/*" $body] >= 0} { die "comment text holds a comment delimiter" }
  lappend L "library (rf32x8_2r1w__$corner) {"
  lappend L "  delay_model : table_lookup;"
  lappend L "  technology (cmos);"
  lappend L "  time_unit : \"1ns\";"
  lappend L "  voltage_unit : \"1V\";"
  lappend L "  current_unit : \"1mA\";"
  lappend L "  pulling_resistance_unit : \"1kohm\";"
  lappend L "  leakage_power_unit : \"1nW\";"
  lappend L "  capacitive_load_unit (1, pf);"
  lappend L "  input_threshold_pct_rise : 50;" "  input_threshold_pct_fall : 50;"
  lappend L "  output_threshold_pct_rise : 50;" "  output_threshold_pct_fall : 50;"
  lappend L "  slew_lower_threshold_pct_rise : 20;" "  slew_upper_threshold_pct_rise : 80;"
  lappend L "  slew_lower_threshold_pct_fall : 20;" "  slew_upper_threshold_pct_fall : 80;"
  lappend L "  slew_derate_from_library : 1.0;"
  lappend L "  nom_process : 1.0;" "  nom_temperature : $T;" "  nom_voltage : $V;"
  lappend L "  voltage_map (VPWR, $V);" "  voltage_map (VGND, 0.0);"
  lappend L "  operating_conditions ($corner) {" "    process : 1.0;" "    temperature : $T;" "    voltage : $V;" "    tree_type : balanced_tree;" "  }"
  lappend L "  default_operating_conditions : $corner;"
  lappend L "  default_max_transition : [fmt [lindex $slews end]];"
  lappend L "  lu_table_template (rf_delay_template) {" "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;"
  lappend L "    index_1 (\"[lst $slews]\");" "    index_2 (\"[lst [lmap x $ulds {expr {$x*1e-3}}]]\");" "  }"
  lappend L "  power_lut_template (rf_energy_template) {" "    variable_1 : input_transition_time;" "    index_1 (\"[lst $slews]\");" "  }"
  lappend L "  cell ($cell) {"
  lappend L "    area : [fmt $area];"
  lappend L "    is_macro_cell : true;"
  lappend L "    dont_touch : true;" "    dont_use : true;"
  lappend L "    cell_leakage_power : [fmt [expr {$ileak*$V*1e3}]];"
  lappend L "    pg_pin (VPWR) {" "      voltage_name : VPWR;" "      pg_type : primary_power;" "    }"
  lappend L "    pg_pin (VGND) {" "      voltage_name : VGND;" "      pg_type : primary_ground;" "    }"
  set idx1 "index_1 (\"[lst $slews]\");"
  set idx2 "index_2 (\"[lst [lmap x $ulds {expr {$x*1e-3}}]]\");"
  proc table {name rows ind} {
    set o [list "        $name (rf_delay_template) {"]
    foreach i $ind { lappend o "          $i" }
    lappend o "          values ( \\"
    set n [llength $rows]; set k 0
    foreach row $rows { incr k; lappend o "            \"$row\"[expr {$k < $n ? ", \\" : " \\"}]" }
    lappend o "          );" "        }"
    return $o
  }
  proc scal {name v} { return [list "        $name (scalar) {" "          values (\"$v\");" "        }"] }
  foreach {pin d} $pins {
    set u $pin
    lappend L "    pin ($u) {"
    if {$d eq "input"} {
      lassign $cap($u) cr cf
      set cr [expr {$cr*1e-3}]; set cf [expr {$cf*1e-3}]
      lappend L "      direction : input;"
      lappend L "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"
      lappend L "      capacitance : [fmt [expr {max($cr,$cf)}]];" "      rise_capacitance : [fmt $cr];" "      fall_capacitance : [fmt $cf];"
      if {[regexp {^(RCLK\d|WCLK)$} $u]} {
        set kind [expr {$u eq "WCLK" ? "write" : "read"}]
        set w [expr {$u eq "WCLK"}]
        lappend L "      clock : true;"
        lappend L "      max_transition : [fmt [lindex $slews end]];"
        lappend L "      min_pulse_width_high : [expr {$w ? $mpwh_w : $mpwh_r}];"
        lappend L "      min_pulse_width_low : [expr {$w ? $mpwl_w : $mpwl_r}];"
        lappend L "      min_period : [expr {$w ? $minper_w : $minper_r}];"
        lappend L "      internal_power () {"
        lappend L "        rise_power (rf_energy_template) {" "          $idx1" "          values (\"[lst $energy($kind)]\");" "        }"
        lappend L "        fall_power (rf_energy_template) {" "          $idx1" "          values (\"[lst [lmap x $slews {expr 0}]]\");" "        }"
        lappend L "      }"
      } elseif {[regexp {^R(\d)_P[AB]\d$} $u -> p]} {
        set ck RCLK$p
        lappend L "      timing () {" "        related_pin : \"$ck\";" "        timing_type : setup_rising;"
        lappend L {*}[scal rise_constraint [cv R1 1]] {*}[scal fall_constraint [cv R2 1]] "      }"
        lappend L "      timing () {" "        related_pin : \"$ck\";" "        timing_type : hold_falling;"
        lappend L {*}[scal rise_constraint [cv R3]] "      }"
        lappend L "      timing () {" "        related_pin : \"$ck\";" "        timing_type : hold_rising;"
        lappend L {*}[scal fall_constraint [cv R4]] "      }"
      } elseif {[regexp {^W_P[AB]\d$} $u]} {
        lappend L "      timing () {" "        related_pin : \"WCLK\";" "        timing_type : setup_rising;"
        lappend L {*}[scal fall_constraint [cv W1 1]] "      }"
        lappend L "      timing () {" "        related_pin : \"WCLK\";" "        timing_type : setup_falling;"
        lappend L {*}[scal rise_constraint [cv W3 1]] "      }"
        lappend L "      timing () {" "        related_pin : \"WCLK\";" "        timing_type : hold_falling;"
        lappend L {*}[scal rise_constraint [cv W2]] "      }"
        lappend L "      timing () {" "        related_pin : \"WCLK\";" "        timing_type : hold_rising;"
        lappend L {*}[scal fall_constraint [cv W4]] "      }"
      } elseif {[regexp {^WD\d$} $u]} {
        lappend L "      timing () {" "        related_pin : \"WCLK\";" "        timing_type : setup_falling;"
        lappend L {*}[scal rise_constraint [cv D1r 1]] {*}[scal fall_constraint [cv D1f 1]] "      }"
        lappend L "      timing () {" "        related_pin : \"WCLK\";" "        timing_type : hold_falling;"
        lappend L {*}[scal rise_constraint [cv D2r]] {*}[scal fall_constraint [cv D2f]] "      }"
      } else { die "pin $u of no known class" }
    } elseif {$d eq "output"} {
      if {![regexp {^DOUT(\d)_\d$} $u -> p]} { die "output pin $u of no known class" }
      lappend L "      direction : output;"
      lappend L "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"
      lappend L "      max_capacitance : [fmt [expr {[lindex $ulds end]*1e-3}]];"
      lappend L "      timing () {" "        related_pin : \"RCLK$p\";" "        timing_type : rising_edge;"
      lappend L {*}[table cell_rise $tab($p,rise,d) [list $idx1 $idx2]]
      lappend L {*}[table rise_transition $tab($p,rise,t) [list $idx1 $idx2]]
      lappend L {*}[table cell_fall $tab($p,fall,d) [list $idx1 $idx2]]
      lappend L {*}[table fall_transition $tab($p,fall,t) [list $idx1 $idx2]]
      lappend L "      }"
    } else { die "pin $u: direction $d" }
    lappend L "    }"
  }
  lappend L "  }" "}"
  set od [expr {$outdir eq "" ? [file dirname $rf] : $outdir}]
  set out [file join $od rf32x8_2r1w__$corner.lib]
  set h [open $out.tmp w]; puts $h [join $L \n]; close $h
  file rename -force $out.tmp $out
  puts "gen_lib: $out"
}
