#!/usr/bin/env tclsh
# tests/t_readme.tcl : the README names exactly two set-up commands (make, make test) and
# .ci/run calls make test.
set root [file normalize [file dirname [info script]]/..]
set f [open $root/README.md]; set txt [read $f]; close $f
set bad 0
if {![regexp {(?n)^## Set-up on a fresh machine\n((?:.*\n)*?)(?=^## )} $txt -> sec]} { puts "FAIL: no '## Set-up on a fresh machine' section"; exit 1 }
set cmds [regexp -all -inline {(?n)^    (\S.*)$} $sec]
set cmds [lmap {all c} $cmds {string trim $c}]
puts "set-up commands: $cmds"
if {$cmds ne {make {make test}}} { puts "FAIL: want exactly 'make' and 'make test'"; incr bad }
set f [open $root/.ci/run]; set ci [read $f]; close $f
if {![regexp {make[^\n]* test} $ci]} { puts "FAIL: .ci/run does not call make test"; incr bad }
exit [expr {$bad ? 1 : 0}]
