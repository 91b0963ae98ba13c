#!/usr/bin/env tclsh
# tests/t_views_lib.tcl -- Liberty views of rf32x8_2r1w (views/lib/rf32x8_2r1w__<corner>.lib), OpenSTA only,
# no ngspice (the characterisation results are committed beside the .lib files: views/lib/*.char).
#   a. every committed .lib (at least tt_1v80_27C, ss_1v62_110C, ff_1v98_m40C, ff_1v98_110C) is read by
#      OpenSTA (read_liberty) without an error or a warning, and holds the cell rf32x8_2r1w with every
#      port of views/rf32x8_2r1w_bb.v
#   b. a constrained path per corner: a structural top (the macro instance, its ports from the blackbox
#      stub), create_clock on RCLK0, clock and input transition = the middle clock slew of the results
#      file, a load on DOUT0_0 = the load DOUT0_0 carried in the characterisation; report_checks
#      -rise_to / -fall_to DOUT0_0: the RCLK0 -> DOUT0_0 arrival equals the ngspice delay the .char file
#      recorded for DOUT0_0 at that slew and load within 10 % (rise and fall)
#   c. planted fault: a copy of the tt .lib with every cell_rise/cell_fall value x 1.5 must fail (b)
# Last line "t_views_lib: PASS" or "t_views_lib: FAIL"; exit 0/1.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set B build/tests/views_lib
file delete -force $B
file mkdir $B
set t0 [clock milliseconds]
set nfail 0
source [file join [file dirname [info script]] result.tcl]
proc finish {} {
  global nfail t0
  puts "t_views_lib: [expr {[clock milliseconds] - $t0}] ms"
  puts "t_views_lib: [expr {$nfail ? "FAIL" : "PASS"}]"
  exit [expr {$nfail ? 1 : 0}]
}
if {[catch {exec sh -c "command -v sta"}]} { result 0 "OpenSTA (sta) not on PATH"; finish }
# run an OpenSTA script; returns {rc output}
proc sta {script name} {
  global B
  set f [open $B/$name.tcl w]; puts $f $script; puts $f "exit"; close $f
  set rc [catch {exec sta -no_init -no_splash -exit $B/$name.tcl 2>@1} out]
  set f [open $B/$name.log w]; puts $f $out; close $f
  return [list $rc $out]
}
# ports of the blackbox stub
set f [open views/rf32x8_2r1w_bb.v]; set t [read $f]; close $f
regsub -all {`ifdef USE_POWER_PINS.*?`endif} $t "" t
set ports {}
foreach {- d n} [regexp -all -inline {\m(input|output)\s+(\w+)} $t] { lappend ports $n $d }
result [expr {[llength $ports] == 2*63}] "blackbox stub views/rf32x8_2r1w_bb.v: [expr {[llength $ports]/2}] signal ports (63 expected)"
# structural top: the macro with every port brought out under its own name
set v [list "module top ("]
set decl {}
foreach {n d} $ports { lappend decl "  $d $n" }
lappend v [join $decl ",\n"] ");" "  rf32x8_2r1w u0 ("
lappend v [join [lmap {n d} $ports {format "    .%s(%s)" $n $n}] ",\n"] "  );" "endmodule"
set f [open $B/top.v w]; puts $f [join $v \n]; close $f

set libs [lsort [glob -nocomplain views/lib/rf32x8_2r1w__*.lib]]
foreach c {tt_1v80_27C ss_1v62_110C ff_1v98_m40C ff_1v98_110C} {
  result [expr {"views/lib/rf32x8_2r1w__$c.lib" in $libs}] "views/lib/rf32x8_2r1w__$c.lib committed"
  result [file exists views/lib/rf32x8_2r1w__$c.char] "views/lib/rf32x8_2r1w__$c.char (its characterisation results) committed"
}

# ---- a. every .lib parses
foreach lib $libs {
  set s "read_liberty $lib\nset c \[get_lib_cells */rf32x8_2r1w\]\nputs \"CELLS \[llength \$c\]\"\n"
  append s "foreach p \[get_lib_pins */rf32x8_2r1w/*\] { puts \"PIN \[get_property \$p name\] \[get_property \$p direction\]\" }\n"
  lassign [sta $s parse_[file rootname [file tail $lib]]] rc out
  set errs [regexp -all -line -inline {^.*(Error|Warning).*$} $out]
  set pins {}
  foreach {- n d} [regexp -all -line -inline {^PIN (\S+) (\S+)$} $out] { lappend pins $n $d }
  set missing {}
  foreach {n d} $ports { if {[lsearch -exact $pins $n] < 0} { lappend missing $n } }
  result [expr {$rc == 0 && ![llength $errs] && [regexp {CELLS 1} $out] && ![llength $missing]}] \
    "a. [file tail $lib]: read_liberty clean, cell rf32x8_2r1w with all ports[expr {[llength $errs] ? " -- [lindex $errs 0]" : ""}][expr {[llength $missing] ? " -- missing [join $missing]" : ""}][expr {$rc ? " -- rc $rc: [string range $out 0 300]" : ""}]"
}

# ---- b. constrained path RCLK0 -> DOUT0_0 against the results file
# returns {status message}: status ok | mismatch (an arrival more than 10 % off) | error (no figure)
proc pathcheck {lib char tag} {
  set f [open $char]; set t [read $f]; close $f
  if {![regexp -line {^slews (.*)$} $t -> slews] || ![regexp -line {^loads (.*)$} $t -> loads]} { return [list error "$char: no slews/loads line"] }
  set s [lindex $slews 1]; set ld [lindex $loads 0]
  foreach dir {rise fall} {
    if {![regexp -line "^arc RCLK0 DOUT0_0 [string map {. \\.} $s] $ld $dir (\\S+) (\\S+)\$" $t -> ng($dir)] || ![string is double -strict $ng($dir)]} {
      return [list error "$char: no RCLK0 -> DOUT0_0 $dir figure at slew $s load $ld"]
    }
  }
  set sc "read_liberty $lib\nread_verilog $::B/top.v\nlink_design top\n"
  append sc "create_clock -name rclk0 -period 100 \[get_ports RCLK0\]\n"
  append sc "set_clock_transition $s \[get_clocks rclk0\]\nset_input_transition $s \[get_ports RCLK0\]\n"
  append sc "set_load [expr {$ld*1e-3}] \[get_ports DOUT0_0\]\n"
  append sc "set_output_delay 0 -clock rclk0 \[get_ports DOUT0_0\]\n"
  append sc "report_checks -rise_to \[get_ports DOUT0_0\] -format full -digits 5\n"
  append sc "report_checks -fall_to \[get_ports DOUT0_0\] -format full -digits 5\n"
  lassign [sta $sc path_$tag] rc out
  set arr [regexp -all -line -inline {^\s+([0-9.]+)\s+data arrival time} $out]
  if {$rc || [llength $arr] != 4} { return [list error "$tag: report_checks gave no arrival times (see $::B/path_$tag.log)"] }
  set st(rise) [lindex $arr 1]; set st(fall) [lindex $arr 3]
  set ok 1; set msg {}
  foreach dir {rise fall} {
    set e [expr {abs($st($dir) - $ng($dir))/$ng($dir)}]
    if {$e > 0.10} { set ok 0 }
    lappend msg [format "%s: sta %.4f ngspice %.4f ns (%+.1f %%)" $dir $st($dir) $ng($dir) [expr {100*($st($dir) - $ng($dir))/$ng($dir)}]]
  }
  return [list [expr {$ok ? "ok" : "mismatch"}] "$tag, slew $s ns, load $ld fF: [join $msg {; }]"]
}
foreach lib $libs {
  set c [string map {rf32x8_2r1w__ ""} [file rootname [file tail $lib]]]
  set char [file rootname $lib].char
  if {![file exists $char]} { result 0 "b. $c: no results file $char"; continue }
  lassign [pathcheck $lib $char $c] st msg
  result [expr {$st eq "ok"}] "b. RCLK0 -> DOUT0_0 within 10 % of ngspice: $msg"
}

# ---- d. the views belong to the design as it is: each .char was made from the current sources (design
#         fingerprint, views/design_id.tcl) and each .lib is exactly what views/gen_lib.tcl writes from it
source views/design_id.tcl
set did [design_id $root]
proc charid {char} { set f [open $char]; set t [read $f]; close $f; if {[regexp -line {^design (\S+)} $t -> x]} { return $x }; return "" }
foreach lib $libs {
  set char [file rootname $lib].char
  if {![file exists $char]} continue
  set cid [charid $char]
  result [expr {$cid eq $did}] "d. [file tail $char]: characterised on design $cid, sources now $did[expr {$cid ne $did ? " (stale: re-run views/char.tcl)" : ""}]"
  file mkdir $B/regen
  set rc [catch {exec tclsh views/gen_lib.tcl $char -outdir $B/regen 2>@1} out]
  set same 0
  if {!$rc && [file exists $B/regen/[file tail $lib]]} {
    set f [open $B/regen/[file tail $lib]]; set a [read $f]; close $f
    set f [open $lib]; set b [read $f]; close $f
    set same [expr {$a eq $b}]
  }
  result $same "d. [file tail $lib] equals views/gen_lib.tcl's output from its .char[expr {$rc ? " -- gen_lib: $out" : ""}]"
}
# planted: one source changed (a comment appended to a copy of netlist/drivers.sp) must change the
# fingerprint, so the committed .char files read as stale against it
set P $B/plant
file delete -force $P
foreach d {netlist layout signoff bench} { file mkdir $P/$d }
foreach f [concat [glob netlist/*.sp] [glob layout/*.tcl] {signoff/pex.tcl bench/macropex.tcl}] { file copy $f $P/$f }
set h [open $P/netlist/drivers.sp a]; puts $h "* planted change"; close $h
set pid [design_id [file normalize $P]]
set stale 0
foreach lib $libs { set char [file rootname $lib].char; if {[file exists $char] && [charid $char] ne $pid} { incr stale } }
result [expr {[llength $libs] && $stale == [llength $libs] && $pid ne $did}] "d. planted fault: netlist/drivers.sp changed -> fingerprint $pid, all [llength $libs] .char files stale against it"

# ---- c. planted fault: delay tables x 1.5
set tt views/lib/rf32x8_2r1w__tt_1v80_27C.lib
if {[file exists $tt]} {
  set f [open $tt]; set t [read $f]; close $f
  set out {}; set in 0; set n 0
  foreach l [split $t \n] {
    if {[regexp {^\s*(cell_rise|cell_fall)\s*\(} $l]} { set in 1 }
    if {$in && [regexp {^\s*"([-0-9., e]+)"(.*)$} $l -> nums rest]} {
      set nums [join [lmap x [split $nums ,] {format %.5g [expr {1.5*[string trim $x]}]}] ", "]
      set l "            \"$nums\"$rest"; incr n
    }
    if {$in && [regexp {^\s*\);} $l]} { set in 0 }
    lappend out $l
  }
  set fl $B/rf32x8_2r1w__fault_x1p5.lib
  set f [open $fl w]; puts $f [join $out \n]; close $f
  lassign [pathcheck $fl [file rootname $tt].char fault] st msg
  result [expr {$n > 0 && $st eq "mismatch"}] "c. planted fault (cell_rise/cell_fall x 1.5, $n table rows) fails (b): $msg"
} else { result 0 "c. no tt .lib for the planted fault" }
finish
