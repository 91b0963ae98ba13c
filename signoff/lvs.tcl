#!/usr/bin/env tclsh
# signoff/lvs.tcl -- Magic extraction + netgen LVS of one layout cell against a schematic subckt.
#
#   tclsh signoff/lvs.tcl CELL ?-dir DIR? ?-sch FILE? ?-subckt NAME? ?-out DIR?
#     DIR     folder of CELL.mag (default build/layout)
#     FILE    schematic SPICE (default netlist/CELL.sp); NAME its subckt (default CELL). FILE may be a
#             list ("a.sp b.sp ..."): concatenated into OUT/CELL.sch.spice (leaf subckts from other files)
#     OUT     work folder (default build/signoff/lvs/<cell>/)
#     -softconn 1 (default) | 0   run the hard-connection check below
# Extraction: extract unique; extract all; ext2spice lvs -> OUT/CELL.spice. `extract unique` gives
# disconnected pieces that carry the same label text distinct names (NAME_uqN) instead of letting
# ext2spice merge them by name, so a split net cannot match by its label. Comparison:
#   netgen -batch lvs "OUT/CELL.spice CELL" "FILE NAME" sky130A_setup.tcl OUT/CELL.out -json
# netgen always exits 0, so the verdict is parsed: PASS needs "Circuits match uniquely." in the
# final result, no "Property errors were found", and in the JSON's last (top) entry empty
# badnets / badelements / properties and equal net and device counts.
# Hard-connection check (OUT/soft/): Magic counts the nwell and the substrate as conductors, so two
# pieces of VPWR (or VGND) that meet only through well taps are one net for the extraction above and
# for netgen, although the path is tens of kohm of well (the soft connection a Calibre-style deck
# flags). The check flattens the cell's GDS (KLayout), deletes every licon on tap (the well/substrate
# ties), reads it back into Magic and extracts it flat with `extract unique` and every child label kept,
# and the same flat GDS with its taps. Every net on a transistor drain/gate/source must stay one net:
# more such nets without the taps than with them is a failure (works on unlabelled flat copies too),
# and a piece of a top-level port that carries a child's label of the port's name (PORT_uqN: a
# child's VPWR/VGND rail, LBL0/LBL1/WBL track, ...) names the split.
# Last line:  lvs <cell> PASS   or   lvs <cell> FAIL reason,reason..   exit 0 / 1 (2: a tool failed).

set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "lvs: $msg"; exit 2 }
if {[llength $argv] < 1} { die "usage: tclsh signoff/lvs.tcl CELL ?-dir DIR? ?-sch FILE? ?-subckt NAME? ?-out DIR? ?-softconn 0|1?" }
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set pdk $env(PDK_ROOT)/sky130A/libs.tech
set cell [lindex $argv 0]
set opt [dict create -dir $root/build/layout -sch "" -subckt $cell -out "" -softconn 1]
foreach {k v} [lrange $argv 1 end] {
  if {![dict exists $opt $k]} { die "unknown option $k" }
  dict set opt $k $v
}
set dir [file normalize [dict get $opt -dir]]
set sch [dict get $opt -sch]; if {$sch eq ""} { set sch $root/netlist/$cell.sp }
# -sch may list several files (the top subckt's file and the files of its leaf subckts): they are
# concatenated into OUT/CELL.sch.spice so that netgen reads one hierarchical schematic
set schs [lmap f $sch {file normalize $f}]
set sch [lindex $schs 0]
set sub [dict get $opt -subckt]
set out [dict get $opt -out]; if {$out eq ""} { set out $root/build/signoff/lvs/$cell }
set out [file normalize $out]
if {![file readable $dir/$cell.mag]} { die "$dir/$cell.mag not found (generate the layout first)" }
foreach f $schs { if {![file readable $f]} { die "schematic $f not found" } }
file delete -force $out; file mkdir $out
if {[llength $schs] > 1} {
  set sch $out/$cell.sch.spice
  set fo [open $sch w]
  foreach f $schs {
    set fi [open $f]; set t [read $fi]; close $fi
    # .include lines would read a leaf twice: the files given are the whole schematic
    regsub -all -line {^\s*\.include\s.*$} $t "* (include dropped: concatenated)" t
    puts $fo "* ---- $f\n$t"
  }
  close $fo
}

# ---------------------------------------------------------------- extraction
set ms [open $out/extract.tcl w]
puts $ms "addpath $dir
load $cell
select top cell
extract path $out
extract unique
extract all
ext2spice lvs
ext2spice -p $out -o $out/$cell.spice
quit -noprompt"
close $ms
set rc [catch {exec magic -dnull -noconsole -rcfile $pdk/magic/sky130A.magicrc $out/extract.tcl < /dev/null 2>@1} mout]
set f [open $out/extract.log w]; puts $f $mout; close $f
if {![file readable $out/$cell.spice]} { die "extraction wrote no netlist (log: $out/extract.log)" }

# ---------------------------------------------------------------- netgen
set rc [catch {exec netgen -batch lvs "$out/$cell.spice $cell" "$sch $sub" $pdk/netgen/sky130A_setup.tcl \
                 $out/$cell.out -json < /dev/null 2>@1} nout]
set f [open $out/netgen.log w]; puts $f $nout; close $f
if {![file readable $out/$cell.out]} { die "netgen wrote no report (log: $out/netgen.log)" }
set f [open $out/$cell.out]; set txt [read $f]; close $f
set bad {}
if {![regexp {Final result:\s*Circuits match uniquely\.} $txt]} {
  if {[regexp {Final result:\s*([^\n]*)} $txt -> fr]} { lappend bad "result: [string trim $fr]" } else { lappend bad "no final result" }
}
if {[string match "*Property errors were found*" $txt]} { lappend bad property-errors }
# JSON: netgen writes OUT/CELL.json, an array of per-cell comparisons; the last one is the top cell.
# A small scanner (no JSON package here): split top-level values by bracket depth, strings skipped.
proc jsplit {s} {
  # s = the text inside one [...] or {...}; returns its top-level comma-separated items
  set items {}; set depth 0; set instr 0; set cur ""
  foreach ch [split $s ""] {
    if {$instr} { append cur $ch; if {$ch eq "\""} { set instr 0 }; continue }
    switch -- $ch {
      "\"" { set instr 1 }
      "\[" - "\{" { incr depth }
      "\]" - "\}" { incr depth -1 }
      "," { if {$depth == 0} { lappend items [string trim $cur]; set cur ""; continue } }
    }
    append cur $ch
  }
  if {[string trim $cur] ne ""} { lappend items [string trim $cur] }
  return $items
}
proc jinner {v} { return [string range [string trim $v] 1 end-1] }
set js $out/$cell.json
if {![file readable $js]} { lappend bad no-json } else {
  set f [open $js]; set j [read $f]; close $f
  set top [lindex [jsplit [jinner $j]] end]
  set fields [dict create]
  foreach kv [jsplit [jinner $top]] {
    if {[regexp {^"([^"]+)"\s*:\s*(.*)$} $kv -> k v]} { dict set fields $k [string trim $v] }
  }
  foreach key {badnets badelements properties} {
    if {[dict exists $fields $key] && [string trim [jinner [dict get $fields $key]]] ne ""} { lappend bad $key }
  }
  foreach key {nets devices} {
    if {![dict exists $fields $key]} { lappend bad "no-$key"; continue }
    lassign [jsplit [jinner [dict get $fields $key]]] a b
    set a [regsub -all {\s} $a {}]; set b [regsub -all {\s} $b {}]
    if {$a ne $b} { lappend bad "$key:$a/$b" }
  }
}
# ---------------------------------------------------------------- hard connections (no well/substrate)
set softinfo ""
if {[dict get $opt -softconn]} {
  set sd $out/soft; file mkdir $sd/tap $sd/untap
  # top-level port names, from the .mag
  set f [open $dir/$cell.mag]; set magtxt [read $f]; close $f
  set ports {}; set lab ""
  foreach l [split $magtxt \n] {
    if {[regexp {^[fr]label\s.*\s(\S+)$} $l -> lab]} continue
    if {[regexp {^port\s} $l] && $lab ne ""} { lappend ports $lab }
    set lab ""
  }
  set ms [open $sd/gds.tcl w]
  puts $ms "addpath $dir\nload $cell\ngds write $sd/$cell.hier.gds\nquit -noprompt"
  close $ms
  catch {exec magic -dnull -noconsole -rcfile $pdk/magic/sky130A.magicrc $sd/gds.tcl < /dev/null 2>@1} log
  # KLayout: flatten (children's labels kept), write it as is and without the licons on tap
  set py [open $sd/untap.py w]
  puts $py {import pya
ly = pya.Layout()
ly.read(inp)
top = ly.cell(topname)
top.flatten(True)
ly.write(outtap)
tap = ly.layer(65, 44); licon = ly.layer(66, 44)
rt = pya.Region(top.begin_shapes_rec(tap)); rl = pya.Region(top.begin_shapes_rec(licon))
keep = rl - rl.interacting(rt)
print("UNTAP licon %d removed %d" % (rl.count(), rl.count() - keep.count()))
top.shapes(licon).clear(); top.shapes(licon).insert(keep)
ly.write(outuntap)}
  close $py
  catch {exec klayout -b -r $sd/untap.py -rd inp=$sd/$cell.hier.gds -rd outtap=$sd/tap/$cell.gds \
           -rd outuntap=$sd/untap/$cell.gds -rd topname=$cell 2>@1} kout
  append log \n$kout
  # the same flat extraction of both, with unique label names
  proc termnets {file} {
    # nets on a transistor drain, gate or source (not body) in the flat netlist
    set f [open $file]; set t [read $f]; close $f
    regsub -all {\n\+} $t { } t
    set n [dict create]
    foreach l [split $t \n] {
      if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__} $l -> d g s]} { foreach x [list $d $g $s] { dict set n $x 1 } }
    }
    return [list [dict keys $n] $t]
  }
  foreach v {tap untap} {
    set ms [open $sd/$v/extract.tcl w]
    puts $ms "cd $sd/$v\ngds read $sd/$v/$cell.gds\nload $cell\nselect top cell\nextract path $sd/$v\nextract unique\nextract all\next2spice lvs\next2spice -p $sd/$v -o $sd/$v/$cell.spice\nquit -noprompt"
    close $ms
    catch {exec magic -dnull -noconsole -rcfile $pdk/magic/sky130A.magicrc $sd/$v/extract.tcl < /dev/null 2>@1} m
    append log \n$m
    if {![file readable $sd/$v/$cell.spice]} { set f [open $sd/extract.log w]; puts $f $log; close $f; die "hard-connection check: no $v extraction (log: $sd/extract.log)" }
    lassign [termnets $sd/$v/$cell.spice] tn($v) st($v)
  }
  set f [open $sd/extract.log w]; puts $f $log; close $f
  if {![regexp {UNTAP licon \d+ removed (\d+)} $kout -> nuntap]} { die "hard-connection check: KLayout step failed (log: $sd/extract.log)" }
  # 1. every net that reaches a device terminal must stay one net without the ties: more such nets
  #    without them = some net is split where only a well or the substrate joined it
  set extra [expr {[llength $tn(untap)] - [llength $tn(tap)]}]
  # 2. names: a piece of a top-level port that carries a child's label of the same name is NAME_uqN
  set pieces [dict create]
  foreach tok [lsort -unique [regexp -all -inline {[^\s=]+_uq\d+} $st(untap)]] {
    regexp {^(.*)_uq\d+$} $tok -> base
    if {[lsearch -exact $ports $base] >= 0 && [lsearch -exact $tn(untap) $tok] >= 0} { dict incr pieces $base }
  }
  set orphans [lmap n $tn(untap) {if {[lsearch -exact $tn(tap) $n] < 0 && ![regexp {_uq\d+$} $n]} {set n} else continue}]
  if {$extra > 0 || [dict size $pieces]} {
    dict for {p n} $pieces { lappend bad "softconn:$p+${n}pieces" }
    if {$extra > 0} { lappend bad "softconn:+${extra}nets" }
    set softinfo " (hard-connection check, without the $nuntap well/substrate tap contacts: [llength $tn(tap)] -> [llength $tn(untap)] nets on device terminals"
    if {[dict size $pieces]} { append softinfo "; [join [lmap {p n} $pieces {format "%s in %d pieces" $p [expr {$n+1}]}] {, }]" }
    if {[llength $orphans]} { append softinfo "; unlabelled new nets: [lrange $orphans 0 5][expr {[llength $orphans] > 6 ? " .." : ""}]" }
    append softinfo ")"
  } else {
    set softinfo " (hard connections: the [llength $tn(tap)] nets on device terminals, [llength $ports] ports among them, stay whole without the $nuntap tap contacts)"
  }
}
# a short reason list from the text when it failed
if {[llength $bad]} {
  foreach l [split $txt \n] {
    if {[regexp {(do not match|failed|altered|[Mm]ismatch|not equivalent)} $l]} { puts "  netgen: [string trim $l]" }
  }
  if {$softinfo ne ""} { puts "  $softinfo" }
  puts "lvs $cell FAIL [join $bad ,]"
  exit 1
}
if {$softinfo ne ""} { puts "  [string trim $softinfo { ()}]" }
puts "lvs $cell PASS"
exit 0
