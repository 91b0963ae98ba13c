#!/usr/bin/env tclsh
# tests/t_layout_drvcol.tcl : the macro's left driver column drvcol (layout/drvcol.tcl).
#  1. generates the bitcell, the periphery (layout/periph.tcl, when present: the real strip heights) and
#     then rowdrv, ckbuf, drvdly, pagate, halfclk, gblpre and drvcol into build/tests/t_layout_drvcol/w32
#     (RF_WORDS=32) and .../w16 (RF_WORDS=16); the generator's own Magic DRC of the leaf cells is 0. When
#     the periphery generator fails or its colstrip has not the strip nets drvcol drives (PREN0 PCK0A ..
#     CKD1B), drvcol is built against its placeholder strip and the abutment below leaves colstrip out
#  2. Magic full DRC + KLayout sky130A_mr feol/beol/offgrid (signoff/drc.tcl): 0 and 0 on the six leaf
#     cells and on drvcol for 32 and 16 words
#  3. LVS (signoff/lvs.tcl, with its hard-connection check): the leaf cells against netlist/drivers.sp
#     (rowdrv, ckbuf, pagate, halfclk, gblpre; drvdly against dly), drvcol (32 and 16 words) against the
#     drvcol.sp the generator wrote + netlist/drivers.sp; rowdrv, ckbuf, pagate, halfclk and gblpre
#     compared as subcells (3 x words, 3, 2 x words/8, 4, 2 instances)
#  4. abutment: drvcol (32 words) with two bitcell columns at x = XD (column 0 unmirrored, column 1
#     mirrored in X), bitcell rows beside words 0-2, 14-15, 16-18 and 30-31 (both halves, both row
#     mirrorings, next to the strip and at both ends) and, when layout/periph.tcl produced it, the two
#     columns' colstrip at y = Ys: Magic + KLayout DRC 0; extracted, every bitcell row sits on its
#     word's three lines and every colstrip strip net on drvcol's stub of that name
#  5. geometry: pins on the bottom edge on the 0.35 um grid (x = gx0 + k*P), word-line stubs at the bitcell's heights,
#     the ten strip stubs at the periphery's heights, straps >= 0.33 wide (drvcol.geom.tcl)
#  6. planted fault on a COPY: the met1 stub from word 5's port-0 rowdrv PB pad to its R0_PB5 track cut
#     (the rowdrv's PB input floats) -> LVS must fail
# Prints one line per check and finally "t_layout_drvcol: PASS|FAIL"; exit 1 on failure.
set root [file normalize [file dirname [info script]]/..]
cd $root
set T [file normalize build/tests/t_layout_drvcol]
file delete -force $T; file mkdir $T
set rc_file $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set bad 0
proc ok {cond msg} { global bad; puts [format "%-4s %s" [expr {$cond ? "ok" : "FAIL"}] $msg]; if {!$cond} { incr bad } }
proc magic {script {envset {}}} {
  global rc_file
  catch {exec env {*}$envset magic -dnull -noconsole -rcfile $rc_file $script < /dev/null 2>@1} out
  return $out
}
set t0 [clock milliseconds]
set N netlist
set STRIPNETS {PREN0 PCK0A PCK0B CKD0A CKD0B PREN1 PCK1A PCK1B CKD1A CKD1B}
set LEAVES {rowdrv ckbuf drvdly pagate halfclk gblpre}

# ---------------------------------------------------------------- 1. generate
# the periphery generator (layout/periph.tcl, someone else's) runs first when present, so that drvcol
# takes the real strip heights from its periph.geom.tcl and the abutment below includes colstrip
foreach nw {32 16} {
  set lay $T/w$nw; file mkdir $lay
  set out [magic layout/rf_bitcell_2r1w.tcl [list RF_LAYOUT_OUT=$lay]]
  if {[file readable layout/periph.tcl]} {
    set pout [magic layout/periph.tcl [list RF_LAYOUT_OUT=$lay]]
    set f [open $T/periph_w$nw.log w]; puts $f $pout; close $f
  }
  # the periphery counts only when it wrote a colstrip with the strip nets drvcol drives; else drvcol
  # takes its placeholder strip (and the periphery's files are moved aside)
  set colstrip [expr {[file readable $lay/colstrip.mag] && [file readable $lay/periph.geom.tcl]}]
  if {$colstrip} {
    array unset pgeom; source $lay/periph.geom.tcl
    foreach n [concat H $STRIPNETS] { if {![info exists pgeom(colstrip,$n)]} { set colstrip 0 } }
  }
  if {!$colstrip} { foreach f [glob -nocomplain $lay/periph.geom.tcl $lay/colstrip.mag] { file rename -force $f $f.unused } }
  set COLSTRIP($nw) $colstrip
  append out [magic layout/drvcol.tcl [list RF_LAYOUT_OUT=$lay RF_WORDS=$nw DRVCOL_NODRC=1]]
  set f [open $T/generate_w$nw.log w]; puts $f $out; close $f
  set g [regexp {CELL drvcol W (\S+) H (\S+) DRC \S+ WORDS (\d+) STRIP (\S+)} $out -> w h wn src]
  ok [expr {$g && $wn == $nw && [file readable $lay/drvcol.mag] && [file readable $lay/drvcol.sp] && [file readable $lay/drvcol.geom.tcl]}] \
     "generated drvcol $nw words: [expr {$g ? "XD $w um, height $h um, strip from $src" : "no CELL line (log $T/generate_w$nw.log)"}]"
  if {$nw == 32} {
    foreach c $LEAVES {
      set g [regexp "CELL $c W (\\S+) H (\\S+) DRC (\\d+)" $out -> cw ch n]
      ok [expr {$g && $n == 0}] "generated $c: [expr {$g ? "$cw x $ch um, generator's Magic DRC $n" : "no CELL line"}]"
    }
  }
}
if {$bad} { puts "t_layout_drvcol: FAIL"; exit 1 }
set colstrip $COLSTRIP(32)
source $T/w32/rf_bitcell_2r1w.geom.tcl
source $T/w32/drvcol.geom.tcl

# ---------------------------------------------------------------- 4. abutment composite (32 words)
set ab $T/abut; file mkdir $ab
foreach m [glob $T/w32/*.mag] { file copy -force $m $ab/ }
set Hb $geom(H); set Wc $geom(Wc); set XD $dgeom(XD); set Ys $dgeom(Ys); set Hs $dgeom(Hs)
set words {0 1 2 14 15 16 17 18 30 31}
set s "cd $ab\naddpath $ab\ncellname create drvcol_abut\nload drvcol_abut\ngetcell drvcol 0 child 0 0 parent 0um 0um\n"
if {$colstrip} {
  # the column's periphery strip at y = Ys, column 0 unmirrored and column 1 mirrored in X
  append s "getcell colstrip 0 child 0 0 parent ${XD}um ${Ys}um\n"
  append s "getcell colstrip h child 0 0 parent [format %.3f [expr {$XD + 2*$Wc}]]um ${Ys}um\n"
}
foreach w $words {
  if {$w < 16} { set i $w; set yb [expr {$Ys + $Hs + $i*$Hb}]; set m [expr {$i % 2 == 0}] } \
  else { set i [expr {$w - 16}]; set yb [expr {$Ys - ($i+1)*$Hb}]; set m [expr {$i % 2 == 1}] }
  set yo [format %.3f [expr {$m ? $yb + $Hb : $yb}]]
  append s "getcell rf_bitcell_2r1w [expr {$m ? "v" : "0"}] child 0 0 parent ${XD}um ${yo}um\n"
  append s "getcell rf_bitcell_2r1w [expr {$m ? "180" : "h"}] child 0 0 parent [format %.3f [expr {$XD + 2*$Wc}]]um ${yo}um\n"
}
append s "save drvcol_abut\nselect top cell\nextract path $ab\nextract all\next2spice lvs\next2spice -p $ab -o $ab/drvcol_abut.spice\nquit -noprompt\n"
set f [open $ab/abut.tcl w]; puts $f $s; close $f
magic $ab/abut.tcl
set f [open $ab/drvcol_abut.mag]; set nuse [regexp -all -line {^use rf_bitcell_2r1w } [read $f]]; close $f

# ---------------------------------------------------------------- 6. fault copy: word 5's R0 PB stub cut
set fd $T/lvs_pbopen; file mkdir $fd
foreach m [glob $T/w32/*.mag] { file copy -force $m $fd/ }
set yb5 [expr {$Ys + $Hs + 5*$Hb}]                    ;# word 5: upper row 5, not mirrored
set yf [expr {$yb5 + $dgeom(rowdrv,yPB)}]
set xp [expr {$dgeom(ox,C) + $dgeom(rowdrv,xPB)}]; set xt $dgeom(track,R0_PB5)
set x1 [expr {min($xp,$xt) + 0.25}]; set x2 [expr {max($xp,$xt) - 0.25}]
set s [open $fd/overlay.tcl w]
puts $s "cd $fd\naddpath $fd\nsource [file normalize layout/lib.tcl]\nload drvcol\nlay::E m1 $x1 [expr {$yf-0.2}] $x2 [expr {$yf+0.2}]\nsave drvcol\nquit -noprompt"
close $s
magic $fd/overlay.tcl

# ---------------------------------------------------------------- run the checks in parallel
set jobs {}
proc job {name cmd} { global jobs; dict set jobs $name [open "|$cmd 2>@1" r] }
proc collect {} {
  global jobs res T
  dict for {name fh} $jobs {
    set txt [read $fh]; set rc [catch {close $fh}]
    dict set res $name [list $rc [string trimright $txt]]
    set f [open $T/$name.log w]; puts $f $txt; close $f
  }
  set jobs {}
}
set res [dict create]
set DRV $N/drivers.sp
foreach c $LEAVES { job drc_$c [list tclsh signoff/drc.tcl $c -dir $T/w32 -out $T/drc_$c] }
foreach nw {32 16} { job drc_drvcol$nw [list tclsh signoff/drc.tcl drvcol -dir $T/w$nw -out $T/drc_drvcol$nw] }
job drc_abut [list tclsh signoff/drc.tcl drvcol_abut -dir $ab -out $T/drc_abut]
collect
foreach {c sub} {rowdrv rowdrv ckbuf ckbuf drvdly dly pagate pagate halfclk halfclk gblpre gblpre} { job lvs_$c [list tclsh signoff/lvs.tcl $c -dir $T/w32 -sch $DRV -subckt $sub -out $T/lvs_$c] }
foreach nw {32 16} { job lvs_drvcol$nw [list tclsh signoff/lvs.tcl drvcol -dir $T/w$nw -sch [list $T/w$nw/drvcol.sp $DRV] -subckt drvcol -out $T/lvs_drvcol$nw] }
job lvs_pbopen [list tclsh signoff/lvs.tcl drvcol -dir $fd -sch [list $T/w32/drvcol.sp $DRV] -subckt drvcol -out $fd/lvs]
collect
proc last {name} { global res; return [lindex [split [lindex [dict get $res $name] 1] \n] end] }
proc rc {name} { global res; return [lindex [dict get $res $name] 0] }

# ---------------------------------------------------------------- verdicts
foreach c $LEAVES { ok [expr {[last drc_$c] eq "drc $c magic 0 klayout 0" && ![rc drc_$c]}] [last drc_$c] }
foreach nw {32 16} { ok [expr {[last drc_drvcol$nw] eq "drc drvcol magic 0 klayout 0" && ![rc drc_drvcol$nw]}] "[last drc_drvcol$nw] ($nw words)" }
ok [expr {[last drc_abut] eq "drc drvcol_abut magic 0 klayout 0" && ![rc drc_abut] && $nuse == 2*[llength $words]}] \
   "abutment, drvcol + 2 bitcell columns (unmirrored, mirrored in X) beside words $words ($nuse bitcells)[expr {$colstrip ? " + 2 colstrip at the strip" : ""}]: [last drc_abut]"
# connectivity of the abutment (extracted hierarchically): each bitcell's RS0/RS1/WWL is drvcol's line
# of its word, each colstrip clock is drvcol's stub of the same name
set cbad {}
if {[file readable $ab/drvcol_abut.spice]} {
  set f [open $ab/drvcol_abut.spice]; set t [read $f]; close $f
  regsub -all {\n\+} $t { } t
  foreach {- c p} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $t] { set SUB($c) $p }
  set top [string range $t [string first ".subckt drvcol_abut" $t] end]
  set dc {}; set bits {}; set strips {}
  foreach l [split $top \n] {
    if {![string match X* $l]} continue
    set w [lrange $l 1 end-1]; set c [lindex $l end]
    set m [dict create]; foreach pn $SUB($c) n $w { dict set m $pn $n }
    switch $c { drvcol { set dc $m } rf_bitcell_2r1w { lappend bits $m } colstrip { lappend strips $m } }
  }
  # bitcell -> word: the drvcol pin whose net it is
  set rev [dict create]; dict for {pn n} $dc { dict set rev $n $pn }
  set seen {}
  foreach b $bits {
    set ws {}
    foreach k {RS0 RS1 WWL} {
      set pn [expr {[dict exists $rev [dict get $b $k]] ? [dict get $rev [dict get $b $k]] : "?"}]
      if {![regexp "^${k}_(\\d+)\$" $pn -> wd]} { lappend cbad "bitcell $k on $pn" } else { lappend ws $wd }
    }
    if {[llength [lsort -unique $ws]] == 1} { lappend seen [lindex $ws 0] } else { lappend cbad "bitcell lines of words $ws" }
  }
  foreach wd $words { if {[llength [lsearch -all $seen $wd]] != 2} { lappend cbad "word $wd: [llength [lsearch -all $seen $wd]] bitcells" } }
  foreach st $strips {
    foreach k $STRIPNETS { if {![dict exists $st $k] || [dict get $st $k] ne [dict get $dc $k]} { lappend cbad "colstrip $k" } }
  }
} else { lappend cbad "no extraction" }
ok [expr {![llength $cbad]}] "abutment connectivity: each bitcell row on its word's RS0/RS1/WWL stubs[expr {$colstrip ? ", both colstrips' ten strip nets on drvcol's stubs" : ""}][expr {[llength $cbad] ? " -- [lrange $cbad 0 5]" : ""}]"
foreach c $LEAVES {
  ok [expr {[last lvs_$c] eq "lvs $c PASS" && ![rc lvs_$c]}] "[last lvs_$c] (netlist/drivers.sp)"
}
foreach nw {32 16} {
  set o $T/lvs_drvcol$nw/drvcol.out
  # every leaf but the delay element (drvdly against dly: flattened) compared as a subcell
  set want [list rowdrv [expr {3*$nw}] ckbuf 3 pagate [expr {2*$nw/8}] halfclk 4 gblpre 2]
  set sub 1; set txt ""
  if {[file readable $o]} { set f [open $o]; set txt [read $f]; close $f }
  foreach {c n} $want { if {![regexp "(^|\\s)$c \\($n\\)" $txt]} { set sub 0 } }
  ok [expr {[last lvs_drvcol$nw] eq "lvs drvcol PASS" && ![rc lvs_drvcol$nw] && $sub}] \
     "[last lvs_drvcol$nw] ($nw words; [join [lmap {c n} $want {format "%d %s" $n $c}] {, }] compared as subcells[expr {$sub ? "" : ": NOT all"}]; [expr {[regexp {hard connections: the (\d+) nets} [lindex [dict get $res lvs_drvcol$nw] 1] -> nn] ? "$nn nets stay whole without the well/substrate ties" : "hard-connection line missing"}])"
}
# ---- geometry from drvcol.geom.tcl
foreach nw {32 16} {
  array unset dgeom; source $T/w$nw/drvcol.geom.tcl
  set pins {RCLK0 RCLK1 WCLK}
  foreach p {R0 R1 W} { for {set i 0} {$i < $nw/8} {incr i} { lappend pins ${p}_PA$i }; for {set i 0} {$i < 8} {incr i} { lappend pins ${p}_PB$i } }
  set offg {}; set miss {}
  foreach p $pins {
    if {![info exists dgeom(pin,$p)]} { lappend miss $p; continue }
    set k [expr {($dgeom(pin,$p) - $dgeom(gx0))/$dgeom(P)}]
    if {abs($k - round($k)) > 1e-6} { lappend offg $p }
  }
  set xs [lmap p $pins {expr {[info exists dgeom(pin,$p)] ? $dgeom(pin,$p) : -1}}]
  set dup [expr {[llength [lsort -unique -real $xs]] != [llength $xs]}]
  ok [expr {![llength $miss] && ![llength $offg] && !$dup}] "$nw words: [llength $pins] bottom-edge pins on x = $dgeom(gx0) + k*$dgeom(P) um, each at its own x (met2 PA/PB, met3 clocks)[expr {[llength $miss] ? ", missing $miss" : ""}][expr {[llength $offg] ? ", off grid $offg" : ""}][expr {$dup ? ", two pins share an x" : ""}]"
  set badw {}
  for {set w 0} {$w < $nw} {incr w} {
    set half [expr {$nw/2}]
    if {$w < $half} { set i $w; set yb [expr {$dgeom(Ys) + $dgeom(Hs) + $i*$Hb}]; set m [expr {$i % 2 == 0}] } \
    else { set i [expr {$w - $half}]; set yb [expr {$dgeom(Ys) - ($i+1)*$Hb}]; set m [expr {$i % 2 == 1}] }
    foreach n {RS0 RS1 WWL} yl {y_rs0 y_rs1 y_wwl} {
      set want [expr {$m ? $yb + $Hb - $geom($yl) : $yb + $geom($yl)}]
      if {abs($dgeom(out,${n}_$w) - $want) > 1e-3} { lappend badw ${n}_$w }
    }
  }
  ok [expr {![llength $badw]}] "$nw words: the [expr {3*$nw}] word-line stubs end at x = XD at the bitcell rows' RS0/RS1/WWL heights[expr {[llength $badw] ? " (wrong: [lrange $badw 0 5])" : ""}]"
  # the strip stubs: at the periphery's heights (or the placeholder's), ending at x = XD
  set bads {}
  set pgf [file join $T w$nw periph.geom.tcl]
  array unset pgeom; if {[file readable $pgf]} { source $pgf }
  foreach n $STRIPNETS {
    if {![info exists dgeom(stub,$n)]} { lappend bads "$n missing"; continue }
    lassign $dgeom(stub,$n) ya yr wd
    if {abs($ya - $dgeom(Ys) - $yr) > 1e-3} { lappend bads $n }
    if {[info exists pgeom(colstrip,$n)] && abs($yr - $pgeom(colstrip,$n)) > 1e-3} { lappend bads "$n not at the periphery's [lindex $pgeom(colstrip,$n) 0]" }
  }
  ok [expr {![llength $bads]}] "$nw words: strip stubs $STRIPNETS at Ys + [join [lmap n $STRIPNETS {expr {[info exists dgeom(stub,$n)] ? [lindex $dgeom(stub,$n) 1] : "?"}}] /] um ($dgeom(pgeom_src))[expr {[llength $bads] ? " -- $bads" : ""}]"
  puts "info $nw words: XD $dgeom(XD) um, height $dgeom(H) um (Ys $dgeom(Ys), Hs $dgeom(Hs); the strip section needs Hs >= $dgeom(strip,hsneed)); met3 straps VGND x = $dgeom(strap,VGND), VPWR x = $dgeom(strap,VPWR)"
}
ok [expr {[string match "lvs drvcol FAIL*" [last lvs_pbopen]] && [rc lvs_pbopen]}] \
   "fault: word 5's R0 PB stub cut (x [format %.2f $x1]..[format %.2f $x2], y [format %.3f $yf]) -> [last lvs_pbopen]"
puts [format "info runtime %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
puts "t_layout_drvcol: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
