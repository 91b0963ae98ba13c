#!/usr/bin/env tclsh
# bench/variants.tcl lvt SRC DST
# Makes the all-LVT comparison variant of the netlists (the paper's "Low Vt" design): every read select
# nfet_01v8 -> nfet_01v8_lvt and every keeper pfet_01v8_hvt -> pfet_01v8_lvt (the keepers' L = 0.5
# satisfies the lvt pfet's minimum length of 0.35), sizes unchanged. Used only by the CKP-vs-PK0
# comparison (reports/ckp_vs_pk0.md); the product is the dual-Vt design in netlist/.
lassign $argv kind src dst
if {$kind ne "lvt" || $src eq "" || $dst eq ""} { puts stderr "usage: tclsh bench/variants.tcl lvt SRC DST"; exit 2 }
set src [file normalize $src]; set dst [file normalize $dst]
if {$src eq $dst} { puts stderr "variants: destination equals source"; exit 2 }
file delete -force $dst; file mkdir $dst
set n 0
foreach f [glob -directory $src *.sp] {
  set h [open $f]; set t [read $h]; close $h
  set out {}
  foreach l [split $t \n] {
    if {[regexp {^XR[01]S } $l]} { set l [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt} $l]; incr n }
    if {[regexp {^XPK[012] } $l]} { set l [string map {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_lvt} $l]; incr n }
    lappend out $l
  }
  set h [open $dst/[file tail $f] w]; puts -nonewline $h [join $out \n]; close $h
}
if {$n != 5} { puts stderr "variants: expected 5 device lines to change (2 selects, PK0, PK1, PK2), changed $n"; exit 1 }
puts "variants: lvt -> $dst ($n device lines)"
