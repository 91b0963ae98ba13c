#!/usr/bin/env tclsh
# views/gen_datasheet.tcl ?-out views/datasheet.md? ?-pre auto|report|results? ?-SOURCE FILE ...?
# Generates the datasheet of rf32x8_2r1w from the project's reports and files; no figure is typed here.
#
# Sources (options, paths relative to the repository root unless absolute):
#   -spec       spec/spec.tcl                  rows, brief and project limits, held corners
#   -speccheck  reports/spec_check.md          pre-layout figures at the 27 PVT points (make spec-report) and
#                                              its post-layout column (the extracted LBL slice)
#   -results    build/results/sch              per-corner bench results <bench>/<p>_<t>_<v>.txt, used for the
#   -post       build/results/pex              pre-layout / LBL-slice figures while reports/spec_check.md is absent
#   -postmacro  reports/post_layout_macro.md   the extracted macro at the 5 short corners
#   -mc         reports/mc.md                  500-seed Monte Carlo
#   -layout     reports/layout.md              area, array efficiency, LEF pin notes
#   -ckp        reports/ckp_vs_pk0.md          the paper's Table 1 re-measured
#   -readme     README.md                      title, description, pin functions, Known limits
#   -netlist    netlist/rf32x8_2r1w.sp         the .subckt pin list
#   -lef        views/rf32x8_2r1w.lef          pin directions and layers, SIZE
#   -libdir     views/lib                      Liberty corners present (rf32x8_2r1w__<corner>.lib)
# -pre auto (default): reports/spec_check.md when it exists, else the per-corner result files; the source
#   used is written into the datasheet. The output holds no date, path outside the repository or commit,
#   so the same sources give a byte-identical file (tests/t_views_datasheet.tcl).
# Exit 1 with one line on any missing or malformed source.
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt {
  -out views/datasheet.md -pre auto
  -spec spec/spec.tcl -speccheck reports/spec_check.md -results build/results/sch -post build/results/pex
  -postmacro reports/post_layout_macro.md -mc reports/mc.md -layout reports/layout.md
  -ckp reports/ckp_vs_pk0.md -readme README.md -netlist netlist/rf32x8_2r1w.sp
  -lef views/rf32x8_2r1w.lef -libdir views/lib
}
foreach {k v} $argv {
  if {![info exists opt($k)]} { puts stderr "gen_datasheet: unknown option $k"; exit 1 }
  set opt($k) $v
}
proc die {m} { puts stderr "gen_datasheet: $m"; exit 1 }
# a path as written into the datasheet: relative to the root when inside it
proc rel {p} {
  global root
  set n [file normalize [file join $root $p]]
  if {[string first $root/ $n] == 0} { return [string range $n [string length $root/] end] }
  return $p
}
proc src {k} { global opt root; return [file normalize [file join $root $opt($k)]] }
proc slurp {f} {
  if {![file readable $f]} { die "cannot read [rel $f]" }
  set h [open $f]; fconfigure $h -encoding utf-8; set t [read $h]; close $h; return $t
}
proc cells {line} {
  set l [string trim $line]
  if {[string index $l 0] ne "|"} { return {} }
  set l [string range $l 1 end]
  if {[string index $l end] eq "|"} { set l [string range $l 0 end-1] }
  return [lmap c [split $l |] {string trim $c}]
}
# the markdown table whose header line's first cell matches glob FIRST (and contains CONTAINS): list of rows
proc mdtable {text first {contains ""}} {
  set lines [split $text \n]
  for {set i 0} {$i < [llength $lines]} {incr i} {
    set c [cells [lindex $lines $i]]
    if {[llength $c] && [string match $first [lindex $c 0]] && ($contains eq "" || [string first $contains [lindex $lines $i]] >= 0)} {
      set rows [list $c]
      for {incr i 2} {$i < [llength $lines]} {incr i} {
        set r [cells [lindex $lines $i]]
        if {![llength $r]} break
        lappend rows $r
      }
      return $rows
    }
  }
  return {}
}
proc isnum {x} { return [string is double -strict $x] }

# ---------------------------------------------------------------- the specification table
namespace eval sp { }
if {[catch {namespace eval sp [list source [src -spec]]} e]} { die "spec/spec.tcl: $e" }
set SPEC $sp::SPEC
set CORN27 {}
foreach p $sp::SPEC_PROCESSES { foreach t $sp::SPEC_TEMPS { foreach v $sp::SPEC_VDDS { lappend CORN27 [list $p $t $v] } } }
set TYP {tt 27 1.80}
proc match {pat c} { foreach a $pat b $c { if {$a ne "*" && $a ne $b} { return 0 } }; return 1 }
proc held {r} {
  global CORN27
  set h {}
  foreach c $CORN27 { foreach pat [dict get $r cond] { if {[match $pat $c]} { lappend h $c; break } } }
  return $h
}
proc cname {c} { return [join $c /] }
# pass test of one value against a row
proc passes {r val} {
  set kind [dict get $r kind]; set lim [dict get $r limit]
  if {$kind eq "range"} { return [expr {$val eq "1"}] }
  if {![isnum $val]} { return 0 }
  return [expr {$kind eq "min" ? $val >= $lim : $val <= $lim}]
}
proc limtxt {r which} {
  set l [dict get $r $which]; set u [dict get $r unit]
  switch [dict get $r kind] {
    range { return "[lindex $l 0]..[lindex $l 1] $u" }
    min { return ">= $l $u" }
    max { return "<= $l $u" }
  }
}

# pre-layout figures: pre(id) = list of {corner value unit}; run only where a figure was found
set speccheck [src -speccheck]
switch $opt(-pre) {
  auto { set presrc [expr {[file exists $speccheck] ? "report" : "results"}] }
  report - results { set presrc $opt(-pre) }
  default { die "-pre must be auto, report or results" }
}
array set pre {}; array set slice {}
set layoutval {}
if {$presrc eq "report"} {
  set t [slurp $speccheck]
  if {![regexp {full corner set} $t]} { die "[rel $speccheck] is not the full (27-point) check" }
  set tab [mdtable $t row figure]
  if {![llength $tab]} { die "no table in [rel $speccheck]" }
  set hdr [lindex $tab 0]
  set ipost [lsearch -exact $hdr post-layout]
  set imeas [lsearch -glob $hdr measured*]
  if {$imeas < 0} { die "[rel $speccheck]: no measured column" }
  foreach r [lrange $tab 1 end] {
    lassign $r id corner fig
    set m [lindex $r $imeas]
    if {$corner in {- -/-/-}} {
      if {[regexp {^(\S+) (\S+)$} $m -> v u] && [isnum $v]} { dict set layoutval $id [list $v $u] }
      continue
    }
    set c [split $corner /]
    if {[regexp {^(\S+) (\S+)$} $m -> v u] && [isnum $v]} { lappend pre($id) [list $c $v $u] } \
    elseif {$m in {0 1}} { lappend pre($id) [list $c $m ""] } \
    elseif {![string match "no result file*" $m]} { lappend pre($id) [list $c $m ""] }
    if {$ipost >= 0} {
      set pv [lindex $r $ipost]
      if {[regexp {^(\S+) (\S+) \([^)]*\)$} $pv -> v u] && [isnum $v]} { lappend slice($id) [list $c $v $u] } \
      elseif {$pv in {0 1}} { lappend slice($id) [list $c $pv ""] } \
      elseif {$pv ni {- {not run} {}} && ![string match "no result file*" $pv]} { lappend slice($id) [list $c FAIL ""] }
    }
  }
  set presrc_txt "[rel $speccheck] (make spec-report; its post-layout column for the LBL slice)"
} else {
  proc readfig {dir bench c name} {
    set f [file join $dir $bench [join $c _].txt]
    if {![file readable $f]} { return {} }
    set h [open $f]; set t [read $h]; close $h
    foreach l [split $t \n] { if {[lindex $l 0] eq $name} { return [lrange $l 1 2] } }
    return {}
  }
  foreach r $SPEC {
    set id [dict get $r id]
    if {[dict get $r bench] eq "layout"} {
      set vu [readfig [src -results] layout {- - -} [dict get $r figure]]
      if {[llength $vu]} { dict set layoutval $id $vu }
      continue
    }
    foreach c [held $r] {
      set vu [readfig [src -results] [dict get $r bench] $c [dict get $r figure]]
      if {[llength $vu]} {
        lassign $vu v u
        lappend pre($id) [list $c $v [expr {[dict get $r kind] eq "range" ? "" : $u}]]
      }
      if {[dict get $r bench] in {read ugnm}} {
        # as spec/check.tcl's default -postfig: the function figure of a post-layout run is func_mac
        set pf [expr {[dict get $r figure] eq "func_ok" ? "func_mac" : [dict get $r figure]}]
        set vu [readfig [src -post] [dict get $r bench] $c $pf]
        if {[llength $vu]} { lassign $vu v u; lappend slice($id) [list $c $v [expr {[dict get $r kind] eq "range" ? "" : $u}]] }
      }
    }
  }
  set presrc_txt "the per-corner bench results [rel [src -results]]/<bench>/<process>_<temp>_<vdd>.txt ([expr {[file exists $speccheck] ? "[rel $speccheck] not used" : "[rel $speccheck] not present yet"}]); LBL slice from [rel [src -post]]/<bench>/"
}

# layout figures (area) from reports/layout.md, the fallback for the area rows
set layt [slurp [src -layout]]
if {![regexp {\| rf_bitcell_2r1w \| [^|]*= ([\d.]+) (um\^2) \|} $layt -> a_bit a_bit_u]} { die "reports/layout.md: no bitcell area" }
if {![regexp {\| GDS bounding box[^|]*\| ([\d.]+) x ([\d.]+) um = ([\d.]+) (mm\^2)} $layt -> gds_w gds_h a_mac a_mac_u]} { die "reports/layout.md: no GDS bounding box" }
if {![regexp {\| drawn box \(Magic\) \| ([\d.]+) x ([\d.]+) um \|} $layt -> drawn_w drawn_h]} { die "reports/layout.md: no drawn box" }
if {![regexp {\| array efficiency ([^|]*)\| ([\d.]+) \|} $layt -> eff_how eff]} { die "reports/layout.md: no array efficiency" }
set eff_how [string trim $eff_how]
if {![regexp {\n(Known pin limits[^\n]*(?:\n[^\n]+)*)} $layt -> pinlimits]} { die "reports/layout.md: no 'Known pin limits' paragraph" }
foreach {id v u} [list abit $a_bit $a_bit_u amacro $a_mac $a_mac_u] {
  if {![dict exists $layoutval $id]} { dict set layoutval $id [list $v $u "[rel [src -layout]]"] } \
  else { dict set layoutval $id [concat [dict get $layoutval $id] [list "pre-layout source"]] }
}

# the extracted macro: reports/post_layout_macro.md
set pmt [slurp [src -postmacro]]
set pmtab [mdtable $pmt row corner]
if {[llength $pmtab] < 2} { die "[rel [src -postmacro]]: no table" }
set pmhdr [lindex $pmtab 0]
foreach k {row corner figure column macro layout limit {layout result}} {
  set ix($k) [lsearch -exact $pmhdr $k]
  if {$ix($k) < 0} { die "[rel [src -postmacro]]: no column '$k'" }
}
array set pmac {}
foreach r [lrange $pmtab 1 end] { lappend pmac([lindex $r $ix(row)]) $r }
regexp {\n(Layout: [^\n]*)} $pmt -> pm_summary

# ---------------------------------------------------------------- per-row summary
set ids [lmap r $SPEC {dict get $r id}]
proc fmtv {v u} { return [string trim "$v $u"] }
proc worst {r list} {
  # list of {corner value unit}; the value farthest on the failing side (min for min rows, max for max rows)
  set kind [dict get $r kind]
  set w {}
  foreach e $list {
    lassign $e c v u
    if {![isnum $v]} { return $e }
    if {$w eq ""} { set w $e; continue }
    set wv [lindex $w 1]
    if {($kind eq "min" && $v < $wv) || ($kind eq "max" && $v > $wv) || ($kind eq "range" && $v < $wv)} { set w $e }
  }
  return $w
}
proc extreme {list which} {
  set w {}
  foreach e $list {
    if {![isnum [lindex $e 1]]} continue
    if {$w eq "" || ($which eq "min" && [lindex $e 1] < [lindex $w 1]) || ($which eq "max" && [lindex $e 1] > [lindex $w 1])} { set w $e }
  }
  return $w
}
set srow {}; set postfail {}; set postnote {}; set prefail {}; set preincomplete {}
foreach r $SPEC {
  set id [dict get $r id]
  set kind [dict get $r kind]; set unit [dict get $r unit]
  set brief "[limtxt $r brief_limit]"; set proj "[limtxt $r limit]"
  if {[dict get $r bench] eq "layout"} {
    lassign [dict get $layoutval $id] v u from
    set ok [passes $r $v]
    set pm "[fmtv $v $u] (layout)"
    set res [expr {$ok ? "PASS" : "FAIL"}]
    if {!$ok} { lappend postfail $id }
    lappend srow [list $id [dict get $r figure] "layout" $brief $proj - - - "layout" - $pm - $res]
    continue
  }
  set h [held $r]
  set heldtxt [join [lmap pat [dict get $r cond] {join $pat /}] ", "]
  if {$kind eq "range"} { set heldtxt "VDD [lindex [dict get $r limit] 0]..[lindex [dict get $r limit] 1] V, */*/*" }
  set l [expr {[info exists pre($id)] ? $pre($id) : {}}]
  set n [llength $l]; set N [llength $h]
  if {$n} {
    set mn [extreme $l min]; set mx [extreme $l max]; set mi $mn; set ma $mx
    set mintxt [expr {$mn eq "" ? "-" : "[fmtv [lindex $mn 1] [lindex $mn 2]] ([cname [lindex $mn 0]])"}]
    set maxtxt [expr {$mx eq "" ? "-" : "[fmtv [lindex $mx 1] [lindex $mx 2]] ([cname [lindex $mx 0]])"}]
    if {$kind eq "range"} {
      # a pass/fail figure: the value and on how many corners it was found
      foreach w {min max} {
        set e [expr {$w eq "min" ? $mi : $ma}]
        set v [lindex $e 1]; set k 0
        foreach x $l { if {[lindex $x 1] eq $v} { incr k } }
        set ${w}txt "$v ($k [expr {$k == 1 ? "corner" : "corners"}])"
      }
    }
    set typ "-"
    foreach e $l { if {[lindex $e 0] eq $TYP} { set typ [fmtv [lindex $e 1] [lindex $e 2]] } }
    set nf 0
    foreach e $l { if {![passes $r [lindex $e 1]]} { incr nf } }
    if {$nf} { set pres "FAIL ($nf of $n)"; lappend prefail $id } elseif {$n < $N} { set pres "PASS ($n of $N corners run)"; lappend preincomplete $id } else { set pres PASS }
  } else { set mintxt -; set maxtxt -; set typ -; set pres "not run"; lappend preincomplete $id }
  # extracted macro
  set pm -; set pmres ""
  if {[info exists pmac($id)]} {
    set nf 0; set nn 0; set vals {}; set nonnum 0
    foreach e $pmac($id) {
      incr nn
      if {[lindex $e $ix(layout\ result)] ne "PASS"} { incr nf }
      set v [lindex $e $ix(layout)]
      if {[isnum $v]} { lappend vals [list [split [lindex $e $ix(corner)] /] $v $unit] } else { incr nonnum }
    }
    set w [worst $r $vals]
    set pm "FAIL at $nf of $nn"
    if {!$nf} { set pm "PASS at $nn of $nn" }
    if {$nonnum} {
      set nv [lmap e $pmac($id) {expr {[isnum [lindex $e $ix(layout)]] ? [continue] : [lindex $e $ix(corner)]}}]
      append pm " ([join $nv {, }]: no value, [lindex [lindex $pmac($id) 0] $ix(figure)] [lindex [lindex $pmac($id) [lsearch -index $ix(corner) $pmac($id) [lindex $nv 0]]] $ix(layout)])"
    }
    if {$w ne ""} { append pm ", worst [expr {$nonnum ? "measured " : ""}][fmtv [lindex $w 1] [expr {$kind eq "range" ? "" : $unit}]] ([cname [lindex $w 0]])" }
    set pmres [expr {$nf ? "FAIL" : "PASS"}]
    # the failing corners with their values, for the status box
    set fl {}
    foreach e $pmac($id) {
      if {[lindex $e $ix(layout\ result)] eq "PASS"} continue
      set v [lindex $e $ix(layout)]
      lappend fl "[lindex $e $ix(corner)] = [expr {[isnum $v] ? $v : "no value ($v)"}]"
    }
    set pmfails($id) "[lindex [lindex $pmac($id) 0] $ix(figure)] [join $fl {, }] (limit [lindex [lindex $pmac($id) 0] $ix(limit)])"
  }
  # the fread row: not a figure of the macro bench; implied by the function at its corner
  if {$pm eq "-" && [dict get $r bench] eq "read" && [info exists pmac(supply)]} {
    set fc [lindex [dict get $r cond] 0]
    foreach e $pmac(supply) {
      if {[match $fc [split [lindex $e $ix(corner)] /]] && [lindex $e $ix(layout)] eq "0"} {
        set pm "FAIL (implied: [lindex $e $ix(figure)] [lindex $e $ix(layout)] at [lindex $e $ix(corner)], read incomplete in the evaluate phase)"
        set pmres FAIL
      }
    }
  }
  # LBL slice
  set sl -; set slres ""
  if {[info exists slice($id)] && [llength $slice($id)]} {
    set nf 0
    foreach e $slice($id) { if {![passes $r [lindex $e 1]]} { incr nf } }
    # worst measured value (a corner without a value is counted, and fails the column)
    set numl [lmap e $slice($id) {expr {[isnum [lindex $e 1]] ? $e : [continue]}}]
    set w [worst $r [expr {[llength $numl] ? $numl : $slice($id)}]]
    set k [llength $slice($id)]
    set sl "[fmtv [lindex $w 1] [lindex $w 2]] ([cname [lindex $w 0]]; $k [expr {$k == 1 ? "corner" : "corners"}])"
    set slres [expr {$nf ? "FAIL" : "PASS"}]
  }
  if {$pmres eq "FAIL" || $slres eq "FAIL"} { set post FAIL; lappend postfail $id } \
  elseif {$pmres eq "" && $slres eq ""} { set post "not measured"; lappend postnote $id } \
  else { set post PASS }
  lappend srow [list $id [dict get $r figure] $heldtxt $brief $proj $mintxt $typ $maxtxt "$n/$N" $pres $pm $sl $post]
}

# ---------------------------------------------------------------- pins
set rd [slurp [src -readme]]
if {![regexp {^# ([^\n]+)\n\n((?:[^\n]+\n)+)} $rd -> title descr]} { die "README.md: no title and first paragraph" }
set descr [string map {\n " "} [string trim $descr]]
set nl [slurp [src -netlist]]
if {![regexp -line {^\.subckt rf32x8_2r1w ((?:[^\n]|\n\+)*)} $nl -> pl]} { die "[rel [src -netlist]]: no .subckt rf32x8_2r1w" }
set pins [regsub -all {\s+\+?\s*} [string trim $pl] " "]
set pins [split $pins " "]
set ptab [mdtable $rd pin dir]
if {[llength $ptab] < 2} { die "README.md: no pin table" }
proc expand {tok} {
  if {[regexp {^(.*?)(\d+)\.\.(\d+)$} $tok -> p a b]} { set l {}; for {set i $a} {$i <= $b} {incr i} { lappend l $p$i }; return $l }
  return [list $tok]
}
# LEF: direction and layers per pin
set lef [slurp [src -lef]]
array set lefdir {}; array set leflay {}
set pn ""
foreach line [split $lef \n] {
  if {[regexp {^  PIN (\S+)$} $line -> pn]} { set leflay($pn) {}; continue }
  if {$pn eq ""} continue
  if {[regexp {^  END } $line]} { set pn ""; continue }
  if {[regexp {DIRECTION (\S+) ;} $line -> d]} { set lefdir($pn) $d }
  if {[regexp {LAYER (\S+) ;} $line -> ly]} { lappend leflay($pn) $ly }
}
regexp {SIZE ([\d.]+) BY ([\d.]+) ;} $lef -> lef_w lef_h
set covered {}; set pinrows {}
foreach r [lrange $ptab 1 end] {
  lassign $r names dir func
  set toks [regexp -all -inline {`([^`]+)`} $names]
  set set {}
  foreach {- t} $toks { lappend set {*}[expand $t] }
  set mine [lmap p $pins {expr {$p in $set ? $p : [continue]}}]
  foreach p $set { if {$p ni $pins} { die "README pin $p is not a pin of the .subckt" } }
  set dirs {}; set lays {}
  foreach p $mine {
    lappend covered $p
    if {[info exists lefdir($p)]} { lappend dirs [string tolower $lefdir($p)] } else { lappend dirs "not in LEF" }
    if {[info exists leflay($p)]} { lappend lays {*}$leflay($p) }
  }
  lappend pinrows [list $names [llength $mine] $dir [join [lsort -unique $dirs] ", "] [join [lsort -unique $lays] ", "] $func]
}
foreach p $pins { if {$p ni $covered} { die "pin $p of the .subckt is not in the README pin table" } }

# ---------------------------------------------------------------- other reports
set mct [slurp [src -mc]]
set mctab [mdtable $mct figure corner]
if {[llength $mctab] < 2} { die "[rel [src -mc]]: no summary table" }
regexp {^# ([^\n]+)} $mct -> mctitle
set ckt [slurp [src -ckp]]
set cktab [mdtable $ckt comparison*]
if {[llength $cktab] < 2} { die "[rel [src -ckp]]: no comparison table" }
if {![regexp {Delays and contention at ([^,]*), robustness and leakage at ([^(]*?) \(} [string map {\n " "} $ckt] -> ckcorners ckrob]} { die "[rel [src -ckp]]: no corner sentence" }
if {![regexp {(\*\*Known limits[^\n]*(?:\n[^\n]+)*)} $rd -> knownlim]} { die "README.md: no Known limits paragraph" }

# ---------------------------------------------------------------- the datasheet
set o {}
proc L {args} { global o; foreach a $args { lappend o $a } }
proc row {l} { return "| [join $l { | }] |" }
L "# Datasheet: $title" ""
L "<!-- Generated by views/gen_datasheet.tcl from the reports and files listed under Sources; do not edit by hand. -->" ""
L $descr ""
# status box
set nrows [llength $SPEC]
set st "> **Status.** "
if {[llength $postfail]} {
  append st "Post-layout the macro does **not** meet the specification: rows **[join $postfail {, }]** fail on the extracted layout"
} else { append st "Every row measured post-layout passes" }
append st " ([rel [src -postmacro]]: $pm_summary)"
L $st ">"
foreach id $postfail {
  set r [lindex $SPEC [lsearch -exact $ids $id]]
  set s [lindex $srow [lsearch -exact $ids $id]]
  if {[info exists pmfails($id)]} { set why "extracted macro fails: $pmfails($id)" } \
  elseif {[lindex $s 10] ne "-"} { set why "extracted macro: [lindex $s 10]" } else { set why "LBL slice: [lindex $s 11]" }
  L "> - **$id** ([string trimright [dict get $r brief] {;.}]) -- $why"
}
L ">"
set pl "> Pre-layout (schematic, $presrc_txt): "
if {[llength $prefail]} { append pl "rows [join $prefail {, }] fail at some corner" } else { append pl "no row fails at the corners run" }
if {[llength $preincomplete]} { append pl "; not every held corner was run for [join $preincomplete {, }]" }
append pl ". Not measured post-layout: [join $postnote {, }]."
L $pl ""

L "## Pins" ""
L "[llength $pins] pins, in the order of the \`.subckt rf32x8_2r1w\` line of [rel [src -netlist]]; functions from the README pin table, direction and layers from [rel [src -lef]]." ""
L [row {pin(s) count direction {direction (LEF)} {layer (LEF)} function}] "|---|---|---|---|---|---|"
foreach pr $pinrows { L [row $pr] }
L ""

# timing diagram (0.1 ns per character, two cycles at the fread limit)
set fr [lindex $SPEC [lsearch -exact $ids fread]]
set fmhz [dict get $fr limit]
set T [expr {1000.0 / $fmhz}]
set H [expr {$T / 2}]
set tq_typ [lindex [lindex $srow [lsearch -exact $ids tcq]] 6]
if {![string is double -strict [lindex $tq_typ 0]]} { die "no typical t_clk2q (tt/27/1.80) for the timing diagram" }
set tq_u [lindex $tq_typ 1]; set tq [lindex $tq_typ 0]
set tq_ns [expr {$tq_u eq "ps" ? $tq/1000.0 : $tq}]
set res 0.1
set nch [expr {int(round(2*$T/$res))}]
proc wave {fn} {
  global nch res
  set s ""
  for {set i 0} {$i < $nch} {incr i} { append s [$fn [expr {$i*$res + $res/2}]] }
  return $s
}
proc w_clk {t} { global T H; return [expr {fmod($t,$T) < $H ? "‾" : "_"}] }
proc w_rclk {t} { global T H; return [expr {fmod($t,$T) < $H ? "_" : "‾"}] }
proc w_addr {t} {
  global T; set x [expr {fmod($t,$T)}]
  if {$x < 0.3} { return "X" }
  return "="
}
proc w_dout {t} {
  global T H tq_ns; set x [expr {fmod($t,$T)}]
  if {$x >= $H && $x < $H + $tq_ns} { return "X" }
  return "="
}
proc label {s pos txt} { return [string replace $s $pos [expr {$pos + [string length $txt] - 1}] $txt] }
set ax ""
for {set i 0} {$i < $nch} {incr i 10} { append ax [format %-10s [format %g [expr {$i*$res}]]] }
set a [wave w_addr]
set a [label $a 4 " addr A "]; set a [label $a [expr {int($T/$res)+4}] " addr B "]
set d [wave w_dout]
set d [label $d 1 " Q(prev) "]
set p1 [expr {int(round(($H+$tq_ns)/$res))+1}]
set d [label $d $p1 " Q(A) "]
set p2 [expr {int(round(($T+$H+$tq_ns)/$res))+1}]
if {$p2 + 8 < $nch} { set d [label $d $p2 " Q(B) "] }
set wd [label [label [wave w_addr] 4 " data A "] [expr {int($T/$res)+4}] " data B "]
set mk [string repeat " " $nch]
set mk [label $mk [expr {int($H/$res)}] "|<-t_clk2q"]
L "## Timing" ""
L "Two cycles at the fread limit of $fmhz [dict get $fr unit] ([format %g $T] ns period, [format %g $H] ns per phase; [format %g $res] ns per character). The controller (\`rtl/rf_ctrl.v\`) latches the addresses while \`clk\` is high and drives the predecoded lines then; it raises \`RCLK0/1\` and \`WCLK\` while \`clk\` is low." ""
L "```text"
L [string trimright "time (ns)   $ax"]
L "clk         [wave w_clk]"
L "RCLK0/1     [wave w_rclk]   low = precharge, high = evaluate"
L "R*_PA/PB    $a   one-hot, set up before RCLK rises"
L "WCLK        [wave w_rclk]   high = write"
L "W_PA/PB, WD $wd   set up before WCLK rises (WD low when not writing)"
L "DOUT        $d   held until the next evaluate"
L [string trimright "            $mk"]
L "```" ""
set tq_pm [lindex [lindex $pmac(tcq) 0] $ix(layout)]
L "- Evaluate (RCLK high): the selected row's read select rises, the local bitlines evaluate, DOUT follows after t_clk2q: [lindex [lindex $srow [lsearch -exact $ids tcq]] 6] typical pre-layout (tt/27/1.80, drawn above to scale), worst [lindex [lindex $srow [lsearch -exact $ids tcq]] 7] pre-layout; [lindex [lindex $pmac(tcq) 0] $ix(layout)] ns on the extracted macro at [lindex [lindex $pmac(tcq) 0] $ix(corner)] (limit [limtxt [lindex $SPEC [lsearch -exact $ids tcq]] limit])."
L "- Precharge (RCLK low): the local bitlines are restored; DOUT holds the last read value (the GBL's hold latch; the GBL is precharged by a pulse when RCLK rises)."
L "- Write (WCLK high): the word selected by W_PA/W_PB takes WD. A read of the word being written in the same cycle returns undefined data."
if {[llength [glob -nocomplain -directory [src -libdir] rf32x8_2r1w__*.lib]]} {
  L "- Set-up and hold of the predecoded lines and the write data, minimum pulse widths, pin capacitances, internal energy and leakage: in the Liberty views ([rel [src -libdir]]/, characterised on the extracted macro; their header states the method and any sweep limit reached)." ""
} else {
  L "- Set-up and hold of the predecoded lines to the clocks: not characterised yet (make lib writes the Liberty views that carry them)." ""
}

L "## Specification" ""
L "Every row of [rel [src -spec]]. Pre-layout: min / typ / max over the held corners among the 27 PVT points (typ = tt/27/1.80 where the row is held there), from $presrc_txt. Post-layout: the extracted macro through its pins at the 5 short corners ([rel [src -postmacro]]), and the column whose port-0 half A is the extracted LBL slice. A result is PASS only when every measured corner passes." ""
L [row {row figure {held at} {brief limit} {project limit} {pre-layout min} {typ (tt/27/1.80)} {pre-layout max} {corners run} {pre-layout result} {post-layout: extracted macro} {post-layout: LBL slice (worst)} {post-layout result}}]
L "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach s $srow { L [row $s] }
L ""
L "### Post-layout: the extracted macro per corner" ""
L "From [rel [src -postmacro]] (column = pre-layout column benches, macro = macro schematic, layout = extracted macro; units as the limit)." ""
L [row {row corner figure column {macro (schematic)} {layout (extracted)} limit result}] "|---|---|---|---|---|---|---|---|"
foreach r [lrange $pmtab 1 end] {
  L [row [lmap k {row corner figure column macro layout limit {layout result}} {lindex $r $ix($k)}]]
}
L ""

L "## Monte Carlo (mismatch)" ""
L "From [rel [src -mc]] ($mctitle); a figure fails when any sample fails or mean -/+ 3 sigma crosses the limit." ""
L [row [lindex $mctab 0]] "|[string repeat ---| [llength [lindex $mctab 0]]]"
foreach r [lrange $mctab 1 end] { L [row $r] }
L ""

L "## Area and layout" ""
L [row {item value}] "|---|---|"
L [row [list "drawn box" "$drawn_w x $drawn_h um"]]
L [row [list "GDS bounding box (= LEF SIZE $lef_w x $lef_h)" "$gds_w x $gds_h um = $a_mac $a_mac_u (limit [limtxt [lindex $SPEC [lsearch -exact $ids amacro]] limit])"]]
L [row [list "bitcell" "$a_bit $a_bit_u (limit [limtxt [lindex $SPEC [lsearch -exact $ids abit]] limit])"]]
L [row [list "array efficiency $eff_how" $eff]]
L "" "From [rel [src -layout]]." "" {![rf32x8_2r1w layout](../reports/layout_macro.png)} ""

L "## Leakage and energy" ""
foreach id {ileak eread} {
  set s [lindex $srow [lsearch -exact $ids $id]]; set r [lindex $SPEC [lsearch -exact $ids $id]]
  L "- **[dict get $r figure]** ([dict get $r note]) Pre-layout: min [lindex $s 5], typ [lindex $s 6], max [lindex $s 7] ([lindex $s 8] corners, held at [lindex $s 2]); limit [lindex $s 4]. Post-layout extracted macro: [expr {[lindex $s 10] eq "-" ? "not measured" : [lindex $s 10]}]."
}
L ""
if {[info exists pmac(eread)]} {
  L [row {corner {e_read column (pJ)} {macro schematic (pJ)} {extracted macro (pJ)} result}] "|---|---|---|---|---|"
  foreach e $pmac(eread) { L [row [lmap k {corner column macro layout {layout result}} {lindex $e $ix($k)}]] }
  L ""
}
set lk [lsearch -glob -index 0 $cktab {Leakage*}]
if {$lk >= 0} {
  set lr [lindex $cktab $lk]
  L "Standby leakage of the dual-Vt design against the all-LVT variant: [lindex $lr 3] (standard keeper) / [lindex $lr 4] (CKP), normalised to the all-LVT standard design ([rel [src -ckp]])." ""
}

L "## Against the paper (Table 1, relative gains)" ""
L "Re-measured on this design ([rel [src -ckp]]): delays and contention at $ckcorners, robustness and leakage at $ckrob. The paper's figures are a comparison, not pass marks." ""
L [row [lindex $cktab 0]] "|[string repeat ---| [llength [lindex $cktab 0]]]"
foreach r [lrange $cktab 1 end] { L [row $r] }
L ""

L "## Known limits" ""
L "From README.md:" "" "> [string map [list \n "\n> "] $knownlim]" ""
L "From [rel [src -layout]] (LEF pins):" "" "> [string map [list \n "\n> "] $pinlimits]" ""
L "The measured steps toward closing the post-layout gap are in docs/porting_note.md, sections 3d-3g." ""

L "## Views" ""
L [row {view file}] "|---|---|"
if {[file exists [src -lef]]} { L [row [list "LEF abstract (SIZE $lef_w x $lef_h um)" "[rel [src -lef]]"]] }
set libs [lsort [glob -nocomplain -directory [src -libdir] rf32x8_2r1w__*.lib]]
if {[llength $libs]} {
  foreach f $libs { regexp {__(.*)\.lib$} [file tail $f] -> c; L [row [list "Liberty, corner $c" [rel $f]]] }
} else { L [row [list "Liberty" "none yet in [rel [src -libdir]]/"]] }
foreach {f what} {views/rf32x8_2r1w.v "behavioural Verilog" views/rf32x8_2r1w_bb.v "Verilog black box (ports only)"
                  views/rf32x8_2r1w.sym "xschem symbol" views/rf32x8_2r1w_tb.sch "xschem test bench"
                  netlist/rf32x8_2r1w.sp "SPICE netlist (schematic)"} {
  if {[file exists [file join $root $f]]} { L [row [list $what $f]] }
}
L ""
L "## Sources" ""
L "- specification: [rel [src -spec]]"
L "- pre-layout figures and LBL slice: $presrc_txt"
foreach {k what} {-postmacro "extracted macro" -mc "Monte Carlo" -layout "layout" -ckp "paper comparison" -readme "description, pin functions, known limits" -netlist "pin list" -lef "pin directions and layers"} {
  L "- $what: [rel [src $k]]"
}
L "- pre-layout source used: $presrc"

set out [file normalize [file join $root $opt(-out)]]
file mkdir [file dirname $out]
set h [open $out.tmp w]; fconfigure $h -encoding utf-8 -translation lf; puts -nonewline $h [join $o \n]\n; close $h
file rename -force $out.tmp $out
puts "gen_datasheet: [rel $out] (pre-layout source: $presrc; post-layout failing rows: [join $postfail {, }])"
