#!/usr/bin/env tclsh
# tests/t_preflight.tcl badpdk|notool
# Plants a broken environment and checks that `make preflight` stops with one clear line.
#  badpdk: PDK_ROOT points at a folder without sky130A   -> error names PDK_ROOT
#  notool: PATH holds every tool but magic                -> error names 'magic'
set root [file normalize [file dirname [info script]]/..]
cd $root
set mode [lindex $argv 0]
set make [auto_execok make]
proc run {envset} {
  global make
  set rc [catch {exec env {*}$envset $make --no-print-directory -C [pwd] preflight 2>@1} out]
  return [list $rc $out]
}
switch -- $mode {
  badpdk {
    set tmp [file normalize build/tests/fake_pdk]; file mkdir $tmp
    lassign [run [list PDK_ROOT=$tmp]] rc out
    set want "PDK_ROOT=$tmp has no sky130A"
  }
  notool {
    # a PATH with links to every tool the preflight needs except magic
    set dir [file normalize build/tests/path_nomagic]; file delete -force $dir; file mkdir $dir
    foreach t {ngspice netgen klayout verilator iverilog tclsh sta sh make env} {
      file link -symbolic $dir/$t [lindex [auto_execok $t] 0]
    }
    lassign [run [list PATH=$dir]] rc out
    set want "tool 'magic' not found"
  }
  default { puts "usage: t_preflight.tcl badpdk|notool"; exit 2 }
}
puts "exit=$rc"; puts $out
if {$rc == 0} { puts "FAIL: preflight passed in a broken environment"; exit 1 }
set errl [lsearch -all -inline [split $out \n] "preflight:*"]
if {[llength $errl] != 1 || ![string match "*$want*" [lindex $errl 0]]} { puts "FAIL: expected one line containing '$want'"; exit 1 }
puts "PASS: preflight stopped with: [lindex $errl 0]"
