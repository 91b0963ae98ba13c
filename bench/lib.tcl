# bench/lib.tcl -- shared by every bench (bench/<name>.tcl).
#
# A bench is run as:   tclsh bench/<name>.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE? ?-keep?
#   CORNER tt|ss|ff, TEMP -40|27|110, VDD 1.62|1.80|1.98 (the spec's 27 points; anything else is refused)
#   -netdir  folder holding the device-under-test netlists (default netlist/; an extracted or a
#            fault netlist folder is passed the same way, never edited by hand)
#   -out     file for the "name value unit" lines (default: standard output only)
# It writes its decks and raw output under build/bench/<name>/<tag>/<corner>_<temp>_<vdd>/ (suffix .p<pid>
# unless -out is make's results file) and prints one
# "name value unit" line per figure. A figure that could not be measured is printed as "name FAIL unit"
# (the checker counts it as a failure, never as a skip).

namespace eval bench {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable procs {tt ss ff} temps {-40 27 110} vdds {1.62 1.80 1.98}
  variable corner ""; variable temp ""; variable vdd ""; variable netdir ""; variable outfile ""
  variable name ""; variable dir ""; variable lines {}
}

proc bench::die {msg} { puts stderr "$bench::name: $msg"; exit 2 }

# parse the command line; sets corner temp vdd netdir outfile dir
proc bench::init {benchname argv} {
  variable root; variable procs; variable temps; variable vdds
  variable corner; variable temp; variable vdd; variable netdir; variable outfile; variable name; variable dir
  set name $benchname
  if {[llength $argv] < 3} { die "usage: tclsh bench/$name.tcl CORNER TEMP VDD ?-netdir DIR? ?-out FILE?" }
  lassign $argv corner temp vdd
  if {$corner ni $procs} { die "unknown process corner '$corner' (tt, ss or ff)" }
  if {$temp ni $temps} { die "unknown temperature '$temp' (-40, 27 or 110)" }
  if {![string is double -strict $vdd]} { die "VDD '$vdd' is not a number" }
  set vdd [format %.2f $vdd]
  if {$vdd ni $vdds} { die "VDD $vdd is not a spec corner (1.62, 1.80 or 1.98)" }
  set netdir $root/netlist; set outfile ""
  set extra {}
  foreach {k v} [lrange $argv 3 end] {
    switch -- $k {
      -netdir { set netdir [file normalize $v] }
      -out    { set outfile [file normalize $v] }
      default { lappend extra $k $v }
    }
  }
  if {![file isdirectory $netdir]} { die "netlist folder $netdir not found" }
  if {![info exists ::env(PDK_ROOT)] || ![file readable $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice]} {
    die "PDK_ROOT does not hold sky130A"
  }
  set tag [expr {[file tail $netdir] eq "netlist" ? "sch" : [file tail $netdir]}]
  set dir $root/build/bench/$name/$tag/${corner}_${temp}_$vdd
  # the canonical run (make's results file) owns that folder; any other run (a test, a run to
  # standard output) gets a folder of its own, so that parallel runs of the same bench and
  # corner never share decks, raw files or .spiceinit
  if {$outfile ne "$root/build/results/$tag/$name/${corner}_${temp}_$vdd.txt"} { append dir .p[pid] }
  file mkdir $dir
  set f [open $dir/.spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
  return $extra
}

# deck header: title, models at the corner, temperature, every netlist file of netdir
proc bench::header {title {mm 0}} {
  variable corner; variable temp; variable netdir
  set lib [expr {$mm ? "${corner}_mm" : $corner}]
  set h [list "* $title" \
    ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $lib" \
    ".temp $temp" ".option method=gear klu"]
  foreach f [lsort [glob -nocomplain $netdir/*.sp]] { lappend h ".include $f" }
  return [join $h \n]
}

# run one deck (text) through ngspice; returns the text it wrote to its result file
# (the deck writes "key value" lines with echo ... >> $res)
proc bench::run {deckname deck} {
  variable dir
  set sp $dir/$deckname.sp; set log $dir/$deckname.log; set res $dir/$deckname.res
  file delete -force $res
  set deck [string map [list @RES@ $res] $deck]
  set f [open $sp w]; puts $f $deck; close $f
  set rc [catch {exec sh -c "cd $dir && ngspice -b $deckname.sp > $deckname.log 2>&1"} err]
  # ngspice killed (a signal: interrupted run, out of memory, crash) is not a measured FAIL: stop
  # without a result file, so that make runs the bench again instead of keeping FAIL figures
  set ec [expr {$rc && [info exists ::errorCode] ? $::errorCode : ""}]
  if {[lindex $ec 0] eq "CHILDKILLED" || ([lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] > 128)} {
    bench::die "ngspice was killed ([lrange $ec 0 2]) in $deckname (log $log)"
  }
  if {![file exists $res]} { return "" }
  set f [open $res]; set t [read $f]; close $f
  return $t
}

# parse "key value" lines into a dict (last value wins); non-numeric values are kept as text
proc bench::parse {text} {
  set d {}
  foreach l [split $text \n] {
    if {[llength $l] >= 2} { dict set d [lindex $l 0] [lindex $l 1] }
  }
  return $d
}

# report one figure; value "" or non-numeric -> FAIL
proc bench::fig {name value unit {fmt %.4g}} {
  variable lines
  if {$value eq "" || ![string is double -strict $value]} { set s "$name FAIL $unit" } else { set s "$name [format $fmt $value] $unit" }
  lappend lines $s
  puts $s
}

proc bench::finish {} {
  variable lines; variable outfile; variable corner; variable temp; variable vdd; variable netdir
  if {$outfile ne ""} {
    file mkdir [file dirname $outfile]
    set f [open $outfile.tmp w]
    puts $f "# corner $corner $temp $vdd netdir [file tail $netdir]"
    puts $f [join $lines \n]
    close $f
    file rename -force $outfile.tmp $outfile
  }
}

# ---------------------------------------------------------------- column context
# Pre-layout wire estimates (from the hand analysis' planned cell: build/hand/hand_results.tcl) and the
# gate loads of the 7 other bit columns and 31 other rows that a one-column bench does not simulate.
# With an extracted netlist folder the wires come from the extraction and only the gate loads of the
# parts not simulated are added (pass -wires 0).
proc bench::handres {} {
  variable root
  set f $root/build/hand/hand_results.tcl
  if {![file readable $f]} { die "$f missing: run 'make hand' first" }
  source $f
  # the drawn bitcell, when its generator has run (make does it first), replaces the hand analysis'
  # stick estimate: cell pitch and bitline spacing from build/layout/rf_bitcell_2r1w.geom.tcl
  set g $root/build/layout/rf_bitcell_2r1w.geom.tcl
  if {[file readable $g]} {
    source $root/analysis/wires.tcl
    source $g
    set hand(cell_w) $geom(Wc); set hand(cell_h) $geom(H)
    set hand(c_bl) [wires::cwire 0.14 [expr {$geom(cx) - $geom(ax) - 0.14}]]
    set hand(geometry) layout
  } else { set hand(geometry) stick }
  return [array get hand]
}
# bench::context VARIANT WIRES -> SPICE text: the column XCOL (rf_col_VARIANT), both ports' clock buffers
# (pins RCLK0/RCLK1 -> CK0/CK1), the four delay elements (PCKpH -> CKDpH, one per port and LBL half), the
# two GBL precharge-pulse gates (CKp, PCKNpA, PCKNpB -> PRENp), loads. The final decode -- the clock-gated
# PA lines (pagate: CKp -> PACp_i), the LBL halves' precharge clocks (halfclk: PACp_i -> PCKpA/PCKpB) and
# the row drivers -- is added by bench::decoder; a bench that runs a port without it drives that port's
# PCKpA/PCKpB itself.
proc bench::context {variant {wires 1}} {
  array set h [handres]
  set cw $h(cell_w); set ch $h(cell_h); set cm $h(c_m1); set cb $h(c_bl); set cc $h(c_clk)
  set L {}
  lappend L "* ---- column under test and its context (bench/lib.tcl: bench::context)"
  set pins {}
  for {set w 0} {$w < 32} {incr w} { lappend pins RS0_$w }
  for {set w 0} {$w < 32} {incr w} { lappend pins RS1_$w }
  for {set w 0} {$w < 32} {incr w} { lappend pins WWL_$w }
  lappend pins PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B WD DOUT0 DOUT1 VPWR VGND
  lappend L "XCOL [join $pins] rf_col_$variant"
  foreach p {0 1} {
    lappend L "XCKB$p RCLK$p CK$p CKB$p VPWR VGND ckbuf" "XGP$p CK$p PCKN${p}A PCKN${p}B PREN$p VPWR VGND gblpre"
    foreach hh {A B} { lappend L "XDLY$p$hh PCK$p$hh CKD$p$hh VPWR VGND dly" }
    # loads of the 7 other bits (ngspice's instance multiplier m; pfets whose source is VPWR in the
    # circuit have source and drain on VPWR here, so that they invert when their gate is low):
    # PREN: GBL precharge pfet (hvt) 0.84, pull-down foot nfet 0.84, keeper foot nfet 0.42
    lappend L "XLPRP$p VPWR PREN$p VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=7"
    lappend L "XLPRN$p 0 PREN$p 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=7"
    lappend L "XLPRK$p 0 PREN$p 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7"
    foreach hh {A B} {
      # PCK of the half: the 7 other bits' LBL precharge pfets 0.52; CKD: their keeper NANDs
      lappend L "XLPCK$p$hh VPWR PCK$p$hh VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 m=7"
      lappend L "XLKN$p$hh 0 CKD$p$hh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7"
      lappend L "XLKP$p$hh VPWR CKD$p$hh VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=7"
    }
    lappend L "XOUTLD$p 0 DOUT$p 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2"
  }
  if {$wires} {
    # met1 wire estimates from the hand analysis' wire plan: bitlines (LBL, WBL) c_bl = [format %.3g $cb] F/um,
    # clock nets c_clk = [format %.3g $cc] F/um (double spacing), others c_m1 = [format %.3g $cm] F/um. Floorplan:
    # words 0-15 above and 16-31 below a central periphery strip that holds, per bit, the LBL
    # precharge and keepers of both halves, the NAND merge, the GBL and the output driver; row drivers,
    # clock buffers, clock gates and delay elements in a column at the side, beside the strip.
    # LBL: 16 cells; GBL: local (one cell pitch); CK: 6 rows' height in the driver column (its four PA
    # gates and the GBL pulse gate); PREN and PCK (per half): across the strip and 4 rows' height from
    # their gates; CKD (per half): its lines across the strip (hand(ckd_lines)).
    set clbl [expr {16*$ch*$cb}]
    set cgbl [expr {$cw*$cm}]
    set cstrip [expr {(4*$ch + 8*$cw)*$cc}]
    foreach p {0 1} {
      foreach hh {A B} {
        if {![covered LBL$p$hh]} { lappend L "CWL$p$hh XCOL.LBL$p$hh 0 [format %.4g $clbl]" }
        lappend L "CWPCK$p$hh PCK$p$hh 0 [format %.4g $cstrip]"
        lappend L "CWCKD$p$hh CKD$p$hh 0 [format %.4g [expr {$h(ckd_lines)*8*$cw*$cc}]]"
      }
      lappend L "CWG$p XCOL.GBL$p 0 [format %.4g $cgbl]" "CWPRE$p PREN$p 0 [format %.4g $cstrip]" "CWCK$p CK$p 0 [format %.4g [expr {6*$ch*$cc}]]"
    }
    lappend L "CWBL XCOL.WBL 0 [format %.4g [expr {32*$ch*$cb}]]"
  }
  return [join $L \n]
}
# bench::decoder PORT CK SCHEDULE ?WIRES? -> SPICE for one port's final decode: predecoded-line
# sources PA<p>_0..3 and PB<p>_0..7 (stimulus, as the controller drives them: high from 0.5 ns to 3.9 ns
# of each cycle whose scheduled word selects them), for a read port the four clock-gated PA lines (pagate:
# CK -> PAC<p>_i, real) and the precharge clocks of the two LBL halves (halfclk: PCK<p>A = PAC_0 | PAC_1,
# PCK<p>B = PAC_2 | PAC_3, real), the row drivers of the scheduled words (real; a read row's clock input
# is its group's PAC line, a write row's the write clock), the clock-input load of the other row
# drivers, every driven row line's load (the other 7 cells of the row) and wire;
# unscheduled row lines are tied low (their drivers' pull-downs).
# PORT is 0, 1 (read selects RS<p>_w) or W (write word lines WWL_w). SCHEDULE: {cycle word ...} (may be
# empty: a parked port, every PA line low).
proc bench::decoder {port ck sched {wires 1}} {
  variable vdd
  array set h [handres]
  set V $vdd
  set rl [expr {$port eq "W" ? "WWL" : "RS$port"}]
  set pc [expr {$port eq "W" ? "WPAC" : "PAC$port"}]
  set L [list "* ---- final decode of port $port (bench::decoder)"]
  set used {}
  foreach {c w} $sched { if {$w ni $used} { lappend used $w } }
  foreach {grp n} {PA 4 PB 8} {
    for {set i 0} {$i < $n} {incr i} {
      set pw "0 0"
      foreach {c w} $sched {
        set idx [expr {$grp eq "PA" ? ($w >> 3) : ($w & 7)}]
        if {$idx != $i} continue
        set a [expr {4*$c + 0.5}]; set b [expr {4*$c + 3.9}]
        append pw " ${a}n 0 [expr {$a+0.05}]n $V ${b}n $V [expr {$b+0.05}]n 0"
      }
      lappend L "V$grp${port}_$i $grp${port}_$i 0 PWL($pw)"
    }
  }
  if {$port ne "W"} {
    for {set i 0} {$i < 4} {incr i} {
      lappend L "XPG${port}_$i PA${port}_$i $ck ${pc}_$i VPWR VGND pagate"
      # PAC input load of the group's row drivers not simulated (their NAND3's clock input: nfet 0.63, hvt pfet 0.42)
      set nu 0
      foreach w $used { if {($w >> 3) == $i} { incr nu } }
      if {$nu < 8} {
        lappend L "XLPN${port}_$i 0 ${pc}_$i 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=[expr {8-$nu}]"
        lappend L "XLPP${port}_$i VPWR ${pc}_$i VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=[expr {8-$nu}]"
      }
      # PAC wire: along the group's 8 rows and, for the two groups away from the strip, 8 rows more
      if {$wires} { lappend L "CW${pc}_$i ${pc}_$i 0 [format %.4g [expr {(($i == 1 || $i == 3) ? 16 : 8)*$h(cell_h)*$h(c_m1)}]]" }
    }
  } else {
    # the write port: the word-line drivers' clock is the write clock itself; load of the rows not simulated
    set nu [llength $used]
    lappend L "XLWCN 0 $ck 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=[expr {32-$nu}]"
    lappend L "XLWCP VPWR $ck VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=[expr {32-$nu}]"
  }
  if {$port ne "W"} {
    lappend L "XHC${port}A ${pc}_0 ${pc}_1 PCK${port}A PCKN${port}A VPWR VGND halfclk" "XHC${port}B ${pc}_2 ${pc}_3 PCK${port}B PCKN${port}B VPWR VGND halfclk"
  }
  for {set w 0} {$w < 32} {incr w} {
    if {$w in $used} {
      lappend L "XRD${port}_$w PA${port}_[expr {$w >> 3}] PB${port}_[expr {$w & 7}] [expr {$port eq "W" ? $ck : "${pc}_[expr {$w >> 3}]"}] ${rl}_$w VPWR VGND rowdrv"
      set m [expr {$port eq "W" ? 14 : 7}]
      lappend L "XLD_${rl}_$w 0 ${rl}_$w 0 0 sky130_fd_pr__nfet_01v8 w=[expr {$port eq "W" ? 0.42 : 0.64}] l=0.15 m=$m"
      if {$wires} { lappend L "CW_${rl}_$w ${rl}_$w 0 [format %.4g [expr {8*$h(cell_w)*$h(c_m1)}]]" }
    } else {
      lappend L "V${rl}_$w ${rl}_$w 0 0"
    }
  }
  return [join $L \n]
}

# wire estimates are added to every net except those an extracted part carries: a post-layout netlist
# folder (bench/pexdir.tcl) has a file EXTRACTED naming them (ext(covered)), with the storage nodes
# and keepers of the extracted words found by connectivity
proc bench::schematic {} { return 1 }
proc bench::ext {} {
  variable netdir
  if {![file exists $netdir/EXTRACTED]} { return {} }
  source $netdir/EXTRACTED
  return [array get ext]
}
proc bench::covered {net} {
  array set e [ext]
  return [expr {[info exists e(covered)] && $net in $e(covered)}]
}
# node path of word W's storage node (q or qb) in the column instance XCOL (prefix), variant VARIANT
proc bench::cellnode {prefix variant w node} {
  array set e [ext]
  if {[info exists e($variant,$node,$w)]} { return "$prefix.xs0a.$e($variant,$node,$w)" }
  return "$prefix.xc$w.$node"
}
# ngspice current vectors of the keepers of LBL0A in column XCOL
proc bench::keepers {variant} {
  array set e [ext]
  if {[info exists e($variant,keepers)]} {
    return [lmap k $e($variant,keepers) {lassign $k n m; format "@m.xcol.xs0a.%s.m%s\[id\]" [string tolower $n] $m}]
  }
  return {}
}
