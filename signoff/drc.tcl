#!/usr/bin/env tclsh
# signoff/drc.tcl -- Magic full DRC and the KLayout sky130A_mr deck on one layout cell.
#
#   tclsh signoff/drc.tcl CELL     ?-dir DIR? ?-out DIR?     Magic cell DIR/CELL.mag (default build/layout)
#   tclsh signoff/drc.tcl FILE.gds ?-top CELL? ?-out DIR?   a GDS file (top cell: -top, default file name)
#
# Magic: drc style drc(full), drc check, count = sum of the boxes of `drc listall why` (the rules
# are printed). The GDS checked by KLayout is the one Magic writes from the .mag (or the given file):
#   klayout -b -r sky130A_mr.drc -rd input=.. -rd report=.. -rd feol=1 -rd beol=1 -rd offgrid=1
# count = number of <item> in the report (the deck exits 0 with violations; without the three -rd
# flags it checks nothing). Output in OUT/ (default build/signoff/drc/<cell>/).
# Last line:  drc <cell> magic N klayout M      exit 0 if both are 0, 1 if not, 2 if a tool failed.

set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "drc: $msg"; exit 2 }
if {[llength $argv] < 1} { die "usage: tclsh signoff/drc.tcl CELL|FILE.gds ?-dir DIR? ?-top CELL? ?-out DIR?" }
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set pdk $env(PDK_ROOT)/sky130A/libs.tech
set what [lindex $argv 0]
set opt [dict create -dir $root/build/layout -top "" -out ""]
foreach {k v} [lrange $argv 1 end] {
  if {![dict exists $opt $k]} { die "unknown option $k" }
  dict set opt $k $v
}
if {[string match *.gds $what]} {
  set gds [file normalize $what]
  if {![file readable $gds]} { die "$gds not found" }
  set cell [dict get $opt -top]; if {$cell eq ""} { set cell [file rootname [file tail $gds]] }
  set src gds
} else {
  set cell $what
  set dir [file normalize [dict get $opt -dir]]
  if {![file readable $dir/$cell.mag]} { die "$dir/$cell.mag not found (generate the layout first)" }
  set src mag
}
set out [dict get $opt -out]; if {$out eq ""} { set out $root/build/signoff/drc/$cell }
set out [file normalize $out]; file mkdir $out

# ---------------------------------------------------------------- Magic
set ms [open $out/magic_drc.tcl w]
if {$src eq "mag"} {
  puts $ms "addpath $dir\nload $cell\ngds write $out/$cell.gds"
  set gds $out/$cell.gds
} else {
  puts $ms "gds read $gds\nload $cell"
}
puts $ms {
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] { incr n [llength $boxes]; puts "MAGICRULE [llength $boxes] $why" }
puts "MAGICCOUNT $n"
quit -noprompt
}
close $ms
set rc [catch {exec magic -dnull -noconsole -rcfile $pdk/magic/sky130A.magicrc $out/magic_drc.tcl \
                 < /dev/null 2>@1} mout]
set f [open $out/magic.log w]; puts $f $mout; close $f
if {![regexp {MAGICCOUNT (\d+)} $mout -> nmagic]} { die "magic gave no count (log: $out/magic.log)" }
foreach l [split $mout \n] { if {[regexp {^MAGICRULE (.*)} $l -> r]} { puts "  magic: $r" } }
if {![file readable $gds]} { die "no GDS at $gds" }

# ---------------------------------------------------------------- KLayout
set rdb $out/$cell.lyrdb
file delete -force $rdb
set rc [catch {exec klayout -b -r $pdk/klayout/drc/sky130A_mr.drc -rd input=$gds -rd report=$rdb \
                 -rd feol=1 -rd beol=1 -rd offgrid=1 -rd topcell=$cell 2>@1} kout]
set f [open $out/klayout.log w]; puts $f $kout; close $f
if {![file readable $rdb]} { die "klayout wrote no report (log: $out/klayout.log)" }
set f [open $rdb]; set x [read $f]; close $f
if {![regexp {<report-database>} $x]} { die "$rdb is not a report database" }
set nkl [regexp -all {<item>} $x]
# per-rule counts: category of each item
set cats [dict create]
foreach {- c} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $x] { dict incr cats $c }
dict for {c n} $cats { puts "  klayout: $n $c" }
puts "drc $cell magic $nmagic klayout $nkl"
exit [expr {($nmagic || $nkl) ? 1 : 0}]
