# signoff/faults/lib.tcl -- planted-fault netlist folders.
#
# A fault is one parameter edit on one device line of one netlist file. The source folder is never
# touched: every netlist/*.sp is copied into a destination folder and the edit is made there; a
# bench is then pointed at it with -netdir DST.
#
#   fault::apply SRC DST FILE INSTANCE PARAM VALUE
#     FILE      netlist file name inside SRC (e.g. rf_bitcell_2r1w.sp)
#     INSTANCE  SUBCKT/NAME (e.g. rf_bitcell_2r1w/XWP) or NAME; instance names repeat across
#               subcircuits (XP1 is in ckbuf, rowdrv, wdrv, dly12), so the line must be unique
#               after scoping, otherwise it is an error
#     PARAM     w, l or any name=value on the line (case-insensitive)
#     VALUE     a number (set), or *F (scale the present value by F, e.g. *0.25, *2)
#   Errors (Tcl error, message starts "fault:"): SRC missing or equal to DST, FILE missing, the
#   instance line matched 0 or >1 times, PARAM matched 0 or >1 times on it, VALUE not a number,
#   the edit changes nothing (a fault that leaves the netlist as it was is not a fault).
#   Returns a dict {file .. instance .. param .. old .. new .. line_old .. line_new ..} and prints
#   what it changed.
#
#   fault::recipe ARGV FILE INSTANCE PARAM VALUE
#     the body of a one-line recipe file: ARGV = {SRC DST}; exit 0 on success, 2 on error.
#     Recipe files: signoff/faults/<fault>.tcl, run as  tclsh signoff/faults/<fault>.tcl SRC DST

namespace eval fault {}

proc fault::apply {src dst file instance param value} {
  set src [file normalize $src]; set dst [file normalize $dst]
  if {![file isdirectory $src]} { error "fault: source folder $src not found" }
  if {$src eq $dst} { error "fault: destination equals source ($src); the source is never edited" }
  if {![file readable $src/$file]} { error "fault: $src/$file not found" }
  if {[regexp {^\*(.+)$} $value -> scale]} {
    if {![string is double -strict $scale]} { error "fault: scale '$value' is not *NUMBER" }
  } else {
    set scale ""
    if {![string is double -strict $value]} { error "fault: value '$value' is not a number or *NUMBER" }
  }
  if {[regexp {^([^/]+)/([^/]+)$} $instance -> sub inst]} {} else { set sub ""; set inst $instance }

  set f [open $src/$file]; set text [read $f]; close $f
  set lines [split $text \n]
  # locate the instance line (scoped to the subcircuit when given)
  set cur ""; set hits {}
  for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [string trim [lindex $lines $i]]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> s]} { set cur $s; continue }
    if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
    if {[string equal -nocase [lindex [split $l] 0] $inst] && ($sub eq "" || [string equal -nocase $cur $sub])} {
      lappend hits $i
    }
  }
  if {[llength $hits] != 1} { error "fault: instance $instance matched [llength $hits] lines in $file (need exactly 1)" }
  set i [lindex $hits 0]; set old [lindex $lines $i]
  if {$i + 1 < [llength $lines] && [string match +* [string trim [lindex $lines $i+1]]]} {
    error "fault: $instance in $file continues on a + line; not supported"
  }
  set re "(?i)(\\s)([regsub -all {\W} $param {\\&}])(\\s*=\\s*)(\[^\\s\]+)"
  set n [regexp -all $re $old]
  if {$n != 1} { error "fault: parameter $param matched $n times on the $instance line of $file (need exactly 1): $old" }
  regexp $re $old -> - - - was
  if {![string is double -strict $was]} { error "fault: $instance $param=$was is not a plain number" }
  set new [expr {$scale ne "" ? $was * $scale : double($value)}]
  set new [format %.6g $new]
  if {$new == $was} { error "fault: $instance $param is already $was in $file; the edit would change nothing" }
  set line [regsub $re $old "\\1\\2\\3$new"]
  lset lines $i $line

  file mkdir $dst
  foreach g [glob -nocomplain -directory $src *.sp] { file copy -force $g $dst }
  set f [open $dst/$file w]; puts -nonewline $f [join $lines \n]; close $f
  puts "fault: $file: $instance $param $was -> $new"
  puts "fault:   - $old"
  puts "fault:   + $line"
  return [dict create file $file instance $instance param $param old $was new $new line_old $old line_new $line]
}

proc fault::recipe {argv file instance param value} {
  if {[llength $argv] != 2} {
    puts stderr "usage: tclsh [info script] SRC_NETLIST_DIR DST_DIR"; exit 2
  }
  if {[catch {fault::apply {*}$argv $file $instance $param $value} err]} { puts stderr $err; exit 2 }
  exit 0
}

#   fault::apply_subckt SRC DST FILE SUBCKT PARAM VALUE
#     the same edit on every device line of one subcircuit (e.g. every inverter of the delay
#     element); each line must carry PARAM exactly once. Returns the number of lines changed.
proc fault::apply_subckt {src dst file subckt param value} {
  set src [file normalize $src]
  if {![file readable $src/$file]} { error "fault: $src/$file not found" }
  set f [open $src/$file]; set text [read $f]; close $f
  set names {}; set cur ""
  foreach l [split $text \n] {
    set l [string trim $l]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> s]} { set cur $s; continue }
    if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
    if {[string equal -nocase $cur $subckt] && [regexp -nocase {^x\S+} $l name]} { lappend names $name }
  }
  if {![llength $names]} { error "fault: subcircuit $subckt has no devices in $file" }
  # the first edit copies SRC to DST; the others edit DST in place through a scratch copy
  fault::apply $src $dst $file $subckt/[lindex $names 0] $param $value
  set tmp [file normalize $dst.tmp]
  foreach n [lrange $names 1 end] {
    file delete -force $tmp; file copy -force $dst $tmp
    fault::apply $tmp $dst $file $subckt/$n $param $value
  }
  file delete -force $tmp
  return [llength $names]
}
proc fault::recipe_subckt {argv file subckt param value} {
  if {[llength $argv] != 2} { puts stderr "usage: tclsh [info script] SRC_NETLIST_DIR DST_DIR"; exit 2 }
  if {[catch {fault::apply_subckt {*}$argv $file $subckt $param $value} err]} { puts stderr $err; exit 2 }
  exit 0
}

#   fault::replace_subckt SRC DST FILE SUBCKT OVERLAY
#     copies SRC to DST, removes the definition of SUBCKT from FILE there and adds the overlay netlist
#     OVERLAY (which defines SUBCKT anew) to DST. For faults that change a block's structure.
proc fault::replace_subckt {src dst file subckt overlay} {
  set src [file normalize $src]; set dst [file normalize $dst]
  if {$src eq $dst} { error "fault: destination equals source ($src)" }
  if {![file readable $src/$file]} { error "fault: $src/$file not found" }
  if {![file readable $overlay]} { error "fault: overlay $overlay not found" }
  set f [open $src/$file]; set lines [split [read $f] \n]; close $f
  set out {}; set in 0; set n 0
  foreach l $lines {
    set t [string trim $l]
    if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" "$t "]} { set in 1; incr n; continue }
    if {$in} { if {[regexp -nocase {^\.ends} $t]} { set in 0 }; continue }
    lappend out $l
  }
  if {$n != 1} { error "fault: subcircuit $subckt defined $n times in $file (need exactly 1)" }
  set f [open $overlay]; set ov [read $f]; close $f
  if {![regexp -nocase -line "^\\.subckt\\s+$subckt\\s" $ov]} { error "fault: $overlay does not define $subckt" }
  file delete -force $dst; file mkdir $dst
  foreach g [glob -nocomplain -directory $src *.sp] { file copy -force $g $dst }
  set f [open $dst/$file w]; puts -nonewline $f [join $out \n]; close $f
  file copy -force $overlay $dst/fault_[file tail $overlay]
  puts "fault: $file: subcircuit $subckt replaced by [file tail $overlay]"
}
