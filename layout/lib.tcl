# layout/lib.tcl -- helpers shared by the Magic layout generators (sourced inside magic).
#
#   lay::root                 repository root
#   lay::spice_devices F SUB  {name {d g s b model w l} ...} of subckt SUB in SPICE file F
#   lay::R layer x1 y1 x2 y2  paint a rectangle (um, snapped to the 5 nm grid)
#   lay::E layer x1 y1 x2 y2  erase a rectangle
#   lay::pin name layer x1 y1 x2 y2 idx class use   label + port
#   lay::drc_count            full-DRC error count of the current top cell (also prints the rules)
#
# All coordinates are in micrometres; every number goes through lay::g (round to 0.005 um).

namespace eval lay {
  namespace export R E C g
  variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc lay::g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

# ---- SPICE: devices of one subckt (continuation lines joined, params w= l= in um)
proc lay::spice_devices {file sub} {
  set f [open $file]; set txt [read $f]; close $f
  set lines {}
  foreach l [split $txt \n] {
    if {[regexp {^\s*\+(.*)$} $l -> rest]} { lset lines end "[lindex $lines end] $rest"; continue }
    lappend lines $l
  }
  set in 0; set devs [dict create]
  foreach l $lines {
    set t [string tolower [string trim $l]]
    if {$t eq "" || [string index $t 0] eq "*"} continue
    if {[regexp {^\.subckt\s+(\S+)} $t -> n]} { set in [expr {$n eq [string tolower $sub]}]; continue }
    if {[regexp {^\.ends} $t]} { if {$in} break; continue }
    if {!$in || [string index $t 0] ne "x"} continue
    set w [lrange [regsub -all {\s*=\s*} [string trim $l] =] 0 end]
    set name [string toupper [lindex $w 0]]
    set pos {}; set par [dict create]
    foreach x [lrange $w 1 end] {
      if {[regexp {^([^=]+)=(.*)$} $x -> k v]} { dict set par [string tolower $k] $v } else { lappend pos $x }
    }
    if {[llength $pos] != 5} { error "spice_devices: $name: expected 4 nodes and a model, got '$pos'" }
    lassign $pos d g s b model
    foreach k {w l} {
      if {![dict exists $par $k]} { error "spice_devices: $name has no $k=" }
      set v [string tolower [dict get $par $k]]
      regsub {u$} $v {} v
      if {![string is double -strict $v]} { error "spice_devices: $name $k=$v is not a number in um" }
      dict set par $k $v
    }
    dict set devs $name [list {*}[string toupper [list $d $g $s $b]] [string tolower $model] [dict get $par w] [dict get $par l]]
  }
  if {[dict size $devs] == 0} { error "spice_devices: no devices of subckt $sub in $file" }
  return $devs
}

# ---- painting
proc lay::box {x1 y1 x2 y2} {
  magic::box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
}
proc lay::R {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; magic::paint $layer }
proc lay::E {layer x1 y1 x2 y2} { box $x1 $y1 $x2 $y2; magic::erase $layer }
# a contact-sized square (0.17) centred at (cx, cy)
proc lay::C {layer cx cy {s 0.17}} { R $layer [expr {$cx-$s/2}] [expr {$cy-$s/2}] [expr {$cx+$s/2}] [expr {$cy+$s/2}] }

proc lay::pin {name layer x1 y1 x2 y2 idx cls use} {
  box $x1 $y1 $x2 $y2
  label $name FreeSans 0.1 0 0 0 center $layer
  port make $idx; port class $cls; port use $use
}

proc lay::drc_count {} {
  select top cell
  drc style drc(full)
  drc check
  drc catchup
  set n 0
  foreach {why boxes} [drc listall why] { incr n [llength $boxes]; puts "DRC: $why -> [llength $boxes]" }
  return $n
}
