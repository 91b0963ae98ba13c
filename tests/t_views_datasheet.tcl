#!/usr/bin/env tclsh
# tests/t_views_datasheet.tcl -- the datasheet views/datasheet.md (run from anywhere; no simulation, a few seconds)
#   1. views/gen_datasheet.tcl regenerates it into build/tests/views_datasheet/; the result must be
#      byte-identical to the committed views/datasheet.md (a stale datasheet fails), and a second run
#      identical to the first
#   2. every figure the datasheet quotes in its specification table, its per-corner post-layout table and
#      its Monte Carlo table is compared with the source files, read here by this test's own parsers (not
#      the generator's):
#        - limits against spec/spec.tcl
#        - pre-layout min / typ / max, corners run and result against reports/spec_check.md when the
#          datasheet says it used it (it must when that file exists), else against the per-corner bench
#          results build/results/sch/<bench>/<corner>.txt
#        - LBL-slice column against the same report's post-layout column, or build/results/pex/
#        - extracted macro against reports/post_layout_macro.md (counts, worst value, every cell of the
#          per-corner table); the status box must name exactly the rows whose post-layout result is FAIL
#        - area rows against reports/layout.md; Monte Carlo table cell by cell against reports/mc.md
#   3. planted faults: copies of post_layout_macro.md, mc.md and the pre-layout source with one figure
#      changed, and a copy of the datasheet with one figure changed, must each make the comparison fail
# Last line "t_views_datasheet: PASS" or "t_views_datasheet: FAIL"; exit 0/1.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set T build/tests/views_datasheet
file delete -force $T
file mkdir $T
set t0 [clock milliseconds]
set nfail 0
proc ok {c what} {
  global nfail
  if {!$c} { incr nfail }
  puts [format "%-4s %s" [expr {$c ? "ok" : "FAIL"}] $what]
  return $c
}
proc slurp {f} { set h [open $f]; fconfigure $h -translation binary; set t [read $h]; close $h; return $t }
proc utf {f} { set h [open $f]; fconfigure $h -encoding utf-8; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; fconfigure $h -encoding utf-8 -translation lf; puts -nonewline $h $t; close $h }
proc finish {} {
  global nfail t0
  puts "time [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
  puts "t_views_datasheet: [expr {$nfail ? "FAIL" : "PASS"}]"
  exit [expr {$nfail ? 1 : 0}]
}
# -speccheck FILE / -ds FILE: another location of reports/spec_check.md / of the datasheet (a dry run of the test)
array set opt {-speccheck reports/spec_check.md -ds views/datasheet.md}
array set opt $argv
set DS $opt(-ds)
if {![ok [file readable $DS] "committed $DS present"]} finish

# ---------------------------------------------------------------- 1. regeneration
set g1 $T/datasheet.md; set g2 $T/datasheet2.md
set rc [catch {exec tclsh views/gen_datasheet.tcl -speccheck $opt(-speccheck) -out $g1 2>@1} msg]
if {![ok [expr {!$rc}] "generator runs: [lindex [split $msg \n] end]"]} finish
catch {exec tclsh views/gen_datasheet.tcl -speccheck $opt(-speccheck) -out $g2 2>@1}
ok [expr {[file exists $g2] && [slurp $g1] eq [slurp $g2]}] "generator is deterministic (two runs identical)"
set same [expr {[slurp $g1] eq [slurp $DS]}]
if {!$same} {
  catch {exec diff $DS $g1} d
  puts [join [lrange [split $d \n] 0 11] \n]
}
ok $same "regenerated datasheet byte-identical to the committed $DS"

# ---------------------------------------------------------------- 2. the independent comparison
namespace eval sp { source spec/spec.tcl }
proc num {x} { return [string is double -strict $x] }
proc same {a b} { expr {[num $a] && [num $b] ? $a == $b : $a eq $b} }
proc tcells {l} {
  set l [string trim $l]
  if {![string match |*| $l]} { return {} }
  return [lmap c [split [string range $l 1 end-1] |] {string trim $c}]
}
# rows of the table following the header line that matches regexp RE (header included)
proc table_after {text re} {
  set out {}; set on 0
  foreach l [split $text \n] {
    if {!$on} { if {[regexp $re $l]} { set on 1; lappend out [tcells $l] }; continue }
    if {[string match |---* $l]} continue
    set c [tcells $l]
    if {![llength $c]} break
    lappend out $c
  }
  return $out
}
proc allcorners {} {
  set l {}
  foreach p $sp::SPEC_PROCESSES { foreach t $sp::SPEC_TEMPS { foreach v $sp::SPEC_VDDS { lappend l "$p/$t/$v" } } }
  return $l
}
proc heldby {r} {
  set h {}
  foreach c [allcorners] {
    foreach pat [dict get $r cond] {
      set m 1
      foreach a $pat b [split $c /] { if {$a ne "*" && $a ne $b} { set m 0 } }
      if {$m} { lappend h $c; break }
    }
  }
  return $h
}
proc ok1 {r v} {
  set lim [dict get $r limit]
  switch [dict get $r kind] {
    range { return [expr {$v eq "1"}] }
    min { return [expr {[num $v] && $v >= $lim}] }
    max { return [expr {[num $v] && $v <= $lim}] }
  }
}
# source values: pre(id) and sl(id) = dict corner -> value
proc load_sources {src} {
  global pre sl
  array unset pre; array unset sl
  foreach r $sp::SPEC { set pre([dict get $r id]) {}; set sl([dict get $r id]) {} }
  if {[dict get $src kind] eq "report"} {
    set t [utf [dict get $src pre]]
    set hdr [lindex [table_after $t {^\| row \| corner \| figure}] 0]
    set im [lsearch -glob $hdr measured*]; set ip [lsearch -exact $hdr post-layout]
    foreach l [split $t \n] {
      set c [tcells $l]
      if {[llength $c] < 5 || ![info exists pre([lindex $c 0])] || [lindex $c 1] in {- -/-/- corner}} continue
      set m [lindex $c $im]
      if {[string match "no result file*" $m]} continue
      dict set pre([lindex $c 0]) [lindex $c 1] [lindex $m 0]
      if {$ip >= 0 && [lindex $c $ip] ni {- {not run}}} { dict set sl([lindex $c 0]) [lindex $c 1] [lindex [lindex $c $ip] 0] }
    }
  } else {
    foreach r $sp::SPEC {
      if {[dict get $r bench] eq "layout"} continue
      foreach c [heldby $r] {
        foreach {d key fig} [list [dict get $src pre] pre [dict get $r figure] [dict get $src slice] sl [expr {[dict get $r figure] eq "func_ok" ? "func_mac" : [dict get $r figure]}]] {
          if {$key eq "sl" && [dict get $r bench] ni {read ugnm}} continue
          set f $d/[dict get $r bench]/[string map {/ _} $c].txt
          if {![file readable $f]} continue
          foreach l [split [slurp $f] \n] { if {[lindex $l 0] eq $fig} { dict set ${key}([dict get $r id]) $c [lindex $l 1] } }
        }
      }
    }
  }
}
# a cell "V U (corner)" or "V (corner; ...)": {value corner}
proc vc {cell} {
  if {[regexp {^(\S+)(?: \S+)? \(([^;)]+)[;)]} $cell -> v c]} { return [list $v $c] }
  return {}
}
proc check {ds src} {
  global pre sl
  set err {}
  load_sources $src
  set t [utf $ds]
  # the pre-layout source the datasheet claims
  if {![regexp {\n- pre-layout source used: (\S+)} $t -> used]} { lappend err "no 'pre-layout source used' line" } \
  elseif {$used ne [dict get $src kind]} { lappend err "datasheet used '$used', expected '[dict get $src kind]'" }
  set tab [table_after $t {^\| row \| figure \| held at}]
  set hdr [lindex $tab 0]
  foreach k {row {brief limit} {project limit} {pre-layout min} {typ (tt/27/1.80)} {pre-layout max} {corners run} {pre-layout result} {post-layout: extracted macro} {post-layout: LBL slice (worst)} {post-layout result}} {
    set col($k) [lsearch -exact $hdr $k]
    if {$col($k) < 0} { lappend err "spec table: no column '$k'"; return $err }
  }
  set rows [lrange $tab 1 end]
  set ids [lmap r $sp::SPEC {dict get $r id}]
  if {[lmap r $rows {lindex $r 0}] ne $ids} { lappend err "spec table rows [lmap r $rows {lindex $r 0}] are not spec.tcl's $ids"; return $err }
  # post_layout_macro.md
  set pm [utf [dict get $src postmacro]]
  set pmtab [table_after $pm {^\| row \| corner \| figure}]
  set ph [lindex $pmtab 0]
  foreach k {row corner figure column macro layout limit {layout result}} { set pc($k) [lsearch -exact $ph $k] }
  array set pmr {}
  foreach r [lrange $pmtab 1 end] { lappend pmr([lindex $r $pc(row)]) $r }
  set layt [utf [dict get $src layout]]
  set postfail {}
  foreach r $sp::SPEC row $rows {
    set id [dict get $r id]; set kind [dict get $r kind]
    proc cell {k} { upvar row row col col; return [lindex $row $col($k)] }
    # limits
    foreach {k key} {{brief limit} brief_limit {project limit} limit} {
      set u " [dict get $r unit]"
      set nums [regexp -all -inline {[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?} [string range [cell $k] 0 end-[string length $u]]]
      set want [dict get $r $key]
      if {[llength $nums] != [llength $want] || [string range [cell $k] end-[expr {[string length $u]-1}] end] ne $u} { lappend err "$id: $k '[cell $k]' vs spec '$want [dict get $r unit]'"; continue }
      foreach a $nums b $want { if {$a != $b} { lappend err "$id: $k '[cell $k]' vs spec '$want'" } }
    }
    if {[dict get $r bench] eq "layout"} {
      set v [lindex [cell {post-layout: extracted macro}] 0]
      set src_v ""
      if {$id eq "abit"} { regexp {\| rf_bitcell_2r1w \| [^|]*= ([\d.]+) um\^2} $layt -> src_v }
      if {$id eq "amacro"} { regexp {\| GDS bounding box[^|]*\| [\d.]+ x [\d.]+ um = ([\d.]+) mm\^2} $layt -> src_v }
      if {[dict get $src kind] eq "report" && [regexp "\\n\\| $id \\| -(?:/-/-)? \\| \\S+ \\| (\\S+) " [utf [dict get $src pre]] -> rv] && [num $rv]} { set src_v $rv }
      if {![same $v $src_v]} { lappend err "$id: area '$v' vs source '$src_v'" }
      set res [expr {[ok1 $r $v] ? "PASS" : "FAIL"}]
      if {[cell {post-layout result}] ne $res} { lappend err "$id: post-layout result '[cell {post-layout result}]', expected $res" }
      if {$res eq "FAIL"} { lappend postfail $id }
      continue
    }
    # pre-layout
    set h [heldby $r]; set d $pre($id)
    set n [llength [dict keys $d]]
    if {[cell {corners run}] ne "$n/[llength $h]"} { lappend err "$id: corners run '[cell {corners run}]', source has $n/[llength $h]" }
    set vals [dict values $d]
    set nums [lmap v $vals {expr {[num $v] ? $v : [continue]}}]
    if {$n} {
      if {$kind eq "range"} {
        foreach k {{pre-layout min} {pre-layout max}} f {min max} {
          set want [expr {$f eq "min" ? [tcl::mathfunc::min {*}$nums] : [tcl::mathfunc::max {*}$nums]}]
          set k1 [llength [lsearch -all -exact $vals $want]]
          if {![regexp {^(\S+) \((\d+) corners?\)$} [cell $k] -> v kk] || ![same $v $want] || $kk != $k1} { lappend err "$id: $k '[cell $k]', source $want at $k1 corners" }
        }
      } else {
        foreach k {{pre-layout min} {pre-layout max}} f {min max} {
          set want [expr {$f eq "min" ? [tcl::mathfunc::min {*}$nums] : [tcl::mathfunc::max {*}$nums]}]
          lassign [vc [cell $k]] v c
          if {![dict exists $d $c] || ![same [dict get $d $c] $v] || ![same $v $want]} { lappend err "$id: $k '[cell $k]', source extreme $want[expr {[dict exists $d $c] ? ", at $c [dict get $d $c]" : ""}]" }
        }
      }
      set typ [expr {[dict exists $d tt/27/1.80] ? [dict get $d tt/27/1.80] : "-"}]
      if {![same [lindex [cell {typ (tt/27/1.80)}] 0] $typ]} { lappend err "$id: typ '[cell {typ (tt/27/1.80)}]', source $typ" }
      set nf 0; foreach v $vals { if {![ok1 $r $v]} { incr nf } }
      set want [expr {$nf ? "FAIL" : "PASS"}]
      if {[lindex [cell {pre-layout result}] 0] ne $want} { lappend err "$id: pre-layout result '[cell {pre-layout result}]', expected $want" }
    }
    # extracted macro
    set mres ""
    set mc [cell {post-layout: extracted macro}]
    if {[info exists pmr($id)]} {
      set nn [llength $pmr($id)]; set nf 0; set wv {}
      foreach e $pmr($id) { if {[lindex $e $pc(layout\ result)] ne "PASS"} { incr nf } }
      set mres [expr {$nf ? "FAIL" : "PASS"}]
      if {![regexp {^(PASS|FAIL) at (\d+) of (\d+)} $mc -> mr k kn] || $mr ne $mres || $kn != $nn || ($mres eq "FAIL" && $k != $nf)} { lappend err "$id: extracted macro '$mc', source $mres at $nf of $nn" }
      set lv {}; foreach e $pmr($id) { if {[num [lindex $e $pc(layout)]]} { dict set lv [lindex $e $pc(corner)] [lindex $e $pc(layout)] } }
      if {[regexp {worst (?:measured )?(\S+)(?: \S+)? \(([^)]+)\)} $mc -> v c]} {
        set nums [dict values $lv]
        set want [expr {$kind eq "min" || $kind eq "range" ? [tcl::mathfunc::min {*}$nums] : [tcl::mathfunc::max {*}$nums]}]
        if {![dict exists $lv $c] || ![same [dict get $lv $c] $v] || ![same $v $want]} { lappend err "$id: extracted macro worst '$v ($c)', source worst $want" }
      } elseif {[dict size $lv]} { lappend err "$id: extracted macro worst value missing" }
    } elseif {[regexp {^FAIL \(implied: (\S+) (\S+) at (\S+),} $mc -> f v c]} {
      set hit 0
      foreach e [expr {[info exists pmr(supply)] ? $pmr(supply) : {}}] { if {[lindex $e $pc(figure)] eq $f && [lindex $e $pc(corner)] eq $c && [lindex $e $pc(layout)] eq $v && $v eq "0"} { set hit 1 } }
      if {!$hit} { lappend err "$id: implied macro failure '$mc' not in the source" }
      set mres FAIL
    } elseif {$mc ne "-"} { lappend err "$id: extracted macro '$mc' but the source has no such row" }
    # LBL slice
    set sres ""
    set sc [cell {post-layout: LBL slice (worst)}]
    set sd $sl($id)
    if {[dict size $sd]} {
      set nums [lmap v [dict values $sd] {expr {[num $v] ? $v : [continue]}}]
      set want [expr {$kind eq "min" || $kind eq "range" ? [tcl::mathfunc::min {*}$nums] : [tcl::mathfunc::max {*}$nums]}]
      lassign [vc $sc] v c
      if {![dict exists $sd $c] || ![same [dict get $sd $c] $v] || ![same $v $want] || ![regexp "; [dict size $sd] corners?\\)" $sc]} { lappend err "$id: LBL slice '$sc', source worst $want of [dict size $sd]" }
      set nf 0; foreach v [dict values $sd] { if {![ok1 $r $v]} { incr nf } }
      set sres [expr {$nf ? "FAIL" : "PASS"}]
    } elseif {$sc ne "-"} { lappend err "$id: LBL slice '$sc' but the source has none" }
    set post [expr {$mres eq "FAIL" || $sres eq "FAIL" ? "FAIL" : ($mres eq "" && $sres eq "" ? "not measured" : "PASS")}]
    if {[cell {post-layout result}] ne $post} { lappend err "$id: post-layout result '[cell {post-layout result}]', expected $post" }
    if {$post eq "FAIL"} { lappend postfail $id }
  }
  # the status box names exactly the failing rows
  if {![regexp {rows \*\*([^*]+)\*\* fail on the extracted layout} $t -> named]} { set named "" }
  if {[split [string map {", " ,} $named] ,] ne $postfail} { lappend err "status box names '$named', post-layout failures are '[join $postfail {, }]'" }
  # per-corner table: every cell
  set dt [table_after $t {^\| row \| corner \| figure \| column}]
  set want [lmap r [lrange $pmtab 1 end] {lmap k {row corner figure column macro layout limit {layout result}} {lindex $r $pc($k)}}]
  if {[llength $dt] - 1 != [llength $want]} { lappend err "per-corner post-layout table: [expr {[llength $dt]-1}] rows, source [llength $want]" } else {
    foreach a [lrange $dt 1 end] b $want { foreach x $a y $b { if {![same $x $y]} { lappend err "per-corner post-layout [lindex $b 0] [lindex $b 1]: '$x' vs source '$y'" } } }
  }
  # Monte Carlo table: every cell, numbers compared as numbers
  set mt [table_after [utf [dict get $src mc]] {^\| figure \| corner \| n \|}]
  set dm [table_after $t {^\| figure \| corner \| n \|}]
  if {[llength $mt] < 2 || [llength $dm] != [llength $mt]} { lappend err "MC table: [expr {[llength $dm]-1}] rows, source [expr {[llength $mt]-1}]" } else {
    foreach a $dm b $mt {
      if {[llength $a] != [llength $b]} { lappend err "MC row [lindex $b 0]: [llength $a] cells, source [llength $b]"; continue }
      foreach x $a y $b {
        set nx [regexp -all -inline {[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?} $x]; set ny [regexp -all -inline {[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?} $y]
        set eq [expr {[llength $nx] == [llength $ny] && [regsub -all {[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?} $x #] eq [regsub -all {[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?} $y #]}]
        foreach p $nx q $ny { if {$eq && $p != $q} { set eq 0 } }
        if {!$eq} { lappend err "MC [lindex $b 0]: '$x' vs source '$y'" }
      }
    }
  }
  return $err
}

set spec_report $opt(-speccheck)
set SRC [dict create postmacro reports/post_layout_macro.md mc reports/mc.md layout reports/layout.md]
if {[file exists $spec_report]} { dict set SRC kind report; dict set SRC pre $spec_report } \
else { dict set SRC kind results; dict set SRC pre build/results/sch; dict set SRC slice build/results/pex }
puts "pre-layout source: [dict get $SRC kind] ([dict get $SRC pre])"
set errs [check $DS $SRC]
foreach e [lrange $errs 0 9] { puts "     $e" }
ok [expr {![llength $errs]}] "every figure of the spec, post-layout and MC tables matches its source ([llength $errs] differences)"

# ---------------------------------------------------------------- 3. planted faults
proc fault {name src want} {
  global DS
  set errs [check $DS $src]
  set i [lsearch -glob $errs $want]
  ok [expr {$i >= 0}] "fault $name caught: [expr {$i >= 0 ? [lindex $errs $i] : "not detected ([llength $errs] other differences)"}]"
}
# (a) the extracted macro's t_lbl at ss/110/1.62 changed in a copy of post_layout_macro.md
set pm [utf reports/post_layout_macro.md]
set pm2 [regsub {(\| tlbl \| ss/110/1.62 \| t_lbl \| [^|]+\| [^|]+\| )(\d+)\.(\d)} $pm {\1\2.9}]
if {$pm2 eq $pm} { set pm2 [regsub {(\| tlbl \| ss/110/1.62 \| t_lbl \| [^|]+\| [^|]+\| )(\d+)} $pm {\1999}] }
if {[ok [expr {$pm2 ne $pm}] "fault post_layout_macro planted"]} {
  spit $T/post_layout_macro.md $pm2
  fault post_layout_macro [dict replace $SRC postmacro $T/post_layout_macro.md] "*ss/110/1.62*"
}
# (b) mc.md: the t_lbl mean changed
set mc [utf reports/mc.md]
set mc2 [regsub {(\n\| tlbl \(t_lbl\) \| [^|]+\| \d+ \| )([\d.]+)} $mc "\\1X\\2"]
set mc2 [string map {"| X" "| 1"} $mc2]
if {[ok [expr {$mc2 ne $mc}] "fault mc planted"]} {
  spit $T/mc.md $mc2
  fault mc [dict replace $SRC mc $T/mc.md] "MC tlbl*"
}
# (c) the pre-layout source: typical t_lbl changed
if {[dict get $SRC kind] eq "report"} {
  set sr [utf $spec_report]
  set sr2 [regsub {(\n\| tlbl \| tt/27/1.80 \| t_lbl \| )(\d)} $sr {\1X\2}]
  set sr2 [string map {"| X" "| 9"} $sr2]
  set ok [ok [expr {$sr2 ne $sr}] "fault pre-layout (report) planted"]
  if {$ok} { spit $T/spec_check.md $sr2; fault pre_layout [dict replace $SRC pre $T/spec_check.md] "tlbl: typ*" }
} else {
  file mkdir $T/sch/read
  foreach f [glob -nocomplain build/results/sch/read/*.txt] { file copy $f $T/sch/read/ }
  foreach d [glob -nocomplain -type d build/results/sch/*] { if {[file tail $d] ne "read"} { file copy $d $T/sch/ } }
  set f $T/sch/read/tt_27_1.80.txt
  set x [slurp $f]
  set x2 [string map [list "\nt_lbl " "\nt_lbl 9"] $x]
  if {[ok [expr {$x2 ne $x}] "fault pre-layout (results) planted"]} { spit $f $x2; fault pre_layout [dict replace $SRC pre $T/sch] "tlbl: typ*" }
}
# (d) the datasheet itself: one quoted figure changed (tcq pre-layout max)
set ds [utf $DS]
set ds2 [regsub {(\n\| tcq \|(?: [^|]*\|){6} )(\d)} $ds {\1X\2}]
set ds2 [string map {"| X" "| 7"} $ds2]
if {[ok [expr {$ds2 ne $ds}] "fault datasheet planted"]} {
  spit $T/datasheet_fault.md $ds2
  set errs [check $T/datasheet_fault.md $SRC]
  set i [lsearch -glob $errs "tcq: pre-layout max*"]
  ok [expr {$i >= 0}] "fault datasheet caught: [expr {$i >= 0 ? [lindex $errs $i] : "not detected"}]"
  ok [expr {[slurp $T/datasheet_fault.md] ne [slurp $g1]}] "fault datasheet differs from the regenerated one"
}
finish
