# tests/pattern.tcl -- parser/validator for rf_ctrl pattern files (tests/cases/pattern_*.txt)
#
#   source tests/pattern.tcl
#     pattern::parse FILE          -> list of cycle dicts (keys: line cycle wen waddr wdata
#                                     ren0 raddr0 exp0 ren1 raddr1 exp1; "" where the file says --)
#                                     errors with "pattern: FILE:LINE: what is wrong"
#     pattern::words FILE          -> the file's word count (after a successful parse)
#     pattern::write_hex CYCLES OUT   $readmemh vector file, one 56-bit word per cycle
#   tclsh tests/pattern.tcl check FILE        exit 0 and one "ok" line, or the error line and exit 1
#   tclsh tests/pattern.tcl hex FILE OUT      check, then write the vector file
#
# File format: "#" to end of line is a comment, blank lines are ignored.
#   words N                        once, before the first data line (slice/array word count)
#   cycle wen waddr wdata ren0 raddr0 exp0 ren1 raddr1 exp1     one line per clock cycle
# cycle: decimal, 0,1,2,... consecutive. wen/renP: 0 or 1. addresses: decimal 0..N-1.
# wdata/expP: 2 hex digits. "--" = not used: waddr/wdata must be -- when wen=0, raddrP/expP
# must be -- when renP=0; expP -- with renP=1 reads without checking. A read port may not
# read the word written in the same cycle (the macro returns undefined data).
#
# Hex vector (write_hex): 14 hex digits per line = {flags, waddr, wdata, raddr0, exp0,
# raddr1, exp1}, 8 bits each; flags = {valid, 2'b0, wen, ren0, chk0, ren1, chk1}.
# Entries after the last cycle are left unset (X), so a testbench stops at flags[7] !== 1.

namespace eval pattern {
  variable nwords
  proc bad {file ln msg} { error "pattern: $file:$ln: $msg" }
  proc words {file} { variable nwords; return $nwords($file) }

  proc parse {file} {
    variable nwords
    if {[catch {open $file} fh]} { bad $file 0 "cannot open file" }
    set lines [split [read $fh] \n]; close $fh
    set words ""; set cycles {}; set ln 0
    set names {cycle wen waddr wdata ren0 raddr0 exp0 ren1 raddr1 exp1}
    foreach raw $lines {
      incr ln
      set l [string trim [regsub {#.*} $raw ""]]
      if {$l eq ""} continue
      set f [regexp -all -inline {\S+} $l]
      if {[lindex $f 0] eq "words"} {
        if {$words ne ""} { bad $file $ln "second 'words' line" }
        if {[llength $f] != 2 || ![regexp {^[1-9][0-9]*$} [lindex $f 1]] || [lindex $f 1] > 256} {
          bad $file $ln "'words' needs one decimal count 1..256, got '[lrange $f 1 end]'" }
        if {[llength $cycles]} { bad $file $ln "'words' must come before the first data line" }
        set words [lindex $f 1]; continue
      }
      if {$words eq ""} { bad $file $ln "data line before the 'words N' line" }
      if {[llength $f] != 10} { bad $file $ln "expected 10 fields ($names), got [llength $f]" }
      set d [dict create line $ln]
      foreach k $names v $f { dict set d $k $v }
      if {![regexp {^[0-9]+$} [dict get $d cycle]] || [scan [dict get $d cycle] %d] != [llength $cycles]} {
        bad $file $ln "cycle '[dict get $d cycle]' but expected [llength $cycles] (cycles count 0,1,2,... with no gap)" }
      dict set d cycle [llength $cycles]
      foreach {en a x} {wen waddr wdata ren0 raddr0 exp0 ren1 raddr1 exp1} {
        set e [dict get $d $en]
        if {$e ni {0 1}} { bad $file $ln "$en must be 0 or 1, got '$e'" }
        foreach k [list $a $x] {
          set v [dict get $d $k]
          if {$v eq "--"} { dict set d $k ""; continue }
          if {!$e} { bad $file $ln "$k given ('$v') but $en=0 (use --)" }
          if {$k eq $a} {
            if {![regexp {^[0-9]+$} $v]} { bad $file $ln "$k '$v' is not a decimal address" }
            scan $v %d v
            if {$v >= $words} { bad $file $ln "$k $v out of range 0..[expr {$words-1}] (words $words)" }
          } else {
            if {![regexp {^[0-9a-fA-F]{2}$} $v]} { bad $file $ln "$k '$v' is not 2 hex digits" }
            scan $v %x v
          }
          dict set d $k $v
        }
        if {$e && [dict get $d $a] eq ""} { bad $file $ln "$en=1 but $a is --" }
      }
      if {[dict get $d wen] && [dict get $d wdata] eq ""} { bad $file $ln "wen=1 but wdata is --" }
      foreach p {0 1} {
        if {[dict get $d wen] && [dict get $d ren$p] && [dict get $d raddr$p] == [dict get $d waddr]} {
          bad $file $ln "read port $p reads word [dict get $d waddr] in the cycle it is written (undefined data)" }
      }
      lappend cycles $d
    }
    if {$words eq ""} { bad $file $ln "no 'words N' line" }
    if {![llength $cycles]} { bad $file $ln "no data lines" }
    set nwords($file) $words
    return $cycles
  }

  proc write_hex {cycles out} {
    set fh [open $out w]
    puts $fh "// rf_ctrl pattern vectors: {flags,waddr,wdata,raddr0,exp0,raddr1,exp1}, flags={valid,00,wen,ren0,chk0,ren1,chk1}"
    foreach d $cycles {
      set fl 0x80; set v {}
      foreach {bit k} {4 wen 3 ren0 1 ren1} { if {[dict get $d $k]} { set fl [expr {$fl | (1<<$bit)}] } }
      foreach {bit p} {2 0 0 1} { if {[dict get $d exp$p] ne ""} { set fl [expr {$fl | (1<<$bit)}] } }
      foreach k {waddr wdata raddr0 exp0 raddr1 exp1} {
        set x [dict get $d $k]; lappend v [format %02x [expr {$x eq "" ? 0 : $x}]]
      }
      puts $fh "[format %02x $fl][join $v {}]   // cycle [dict get $d cycle]"
    }
    close $fh
  }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  lassign $argv cmd file out
  if {$cmd ni {check hex} || $file eq "" || ($cmd eq "hex" && $out eq "")} {
    puts stderr "usage: tclsh tests/pattern.tcl check FILE | hex FILE OUT"; exit 2 }
  if {[catch {pattern::parse $file} c]} { puts $c; exit 1 }
  if {$cmd eq "hex"} { pattern::write_hex $c $out }
  puts "pattern: $file: ok, [llength $c] cycles, [pattern::words $file] words"
  exit 0
}
