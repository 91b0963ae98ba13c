#!/usr/bin/env tclsh
# bench/macropex.tcl OUTDIR ?-rc 0|1?
# The extracted macro as a netlist folder for bench/macro.tcl (the post-layout figures of the spec
# check): signoff/pex.tcl on build/layout/rf32x8_2r1w (flat, coupling caps, cthresh 0.01 fF; -rc 1 adds
# the wire R network), with probe labels put on the flat layout before extraction -- port 0's clocked
# PA lines PAC0_0 and PAC0_2 (their met2 tracks in the driver column, beside words 4 and 20), LBL0A of
# bit 0 (its pin pad in the strip's lbl_ckp_a), the lower half's keeper clock CKD0B (its met1 line in
# column 0's strip) and the PK2 gates K2 of bit 0's two port-0 LBLs -- and OUTDIR/PROBES naming them for
# the bench. Written to OUTDIR.tmp, renamed.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: tclsh bench/macropex.tcl OUTDIR ?-rc 0|1?"; exit 2 }
set rc 0
if {[set i [lsearch $argv -rc]] >= 0} { set rc [lindex $argv [expr {$i+1}]] }
set out [file normalize $out]
set lay $root/build/layout
foreach f {rf32x8_2r1w.geom.tcl periph.geom.tcl drvcol.geom.tcl rf_bitcell_2r1w.geom.tcl} { if {![file readable $lay/$f]} { puts stderr "macropex: $lay/$f missing (make macro)"; exit 2 } }
source $lay/rf32x8_2r1w.geom.tcl
source $lay/periph.geom.tcl
source $lay/drvcol.geom.tcl
source $lay/rf_bitcell_2r1w.geom.tcl
set XD $mgeom(XD); set Ys $mgeom(Ys); set Hs $pgeom(colstrip,H); set H $geom(H)
# port 0's clocked PA lines: PAC0_0 on its met2 track beside word 4 (upper array, rows from the strip up),
# PAC0_2 beside word 20 (lower array, rows from the strip down)
set probes [list PPAC0 m2 $dgeom(track,R0_PAC0) [expr {$Ys + $Hs + 4.5*$H}] PPAC2 m2 $dgeom(track,R0_PAC2) [expr {$Ys - 4.5*$H}]]
# column 0 is unmirrored: strip cell coordinates + (XD, Ys)
lassign $pgeom(colstrip,inst,L0A) lc lo ly
if {$lc ne "lbl_ckp_a" || $lo ne "0"} { puts stderr "macropex: L0A is $lc/$lo, expected lbl_ckp_a unmirrored"; exit 2 }
lassign $pgeom(lbl_ckp_a,LBL) lx lyy
lappend probes PLBL0A m1 [expr {$XD + $lx}] [expr {$Ys + $ly + $lyy}]
# the lower half's keeper clock CKD0B (its full-width met1 line in the strip) and the PK2 gates K2 of bit
# 0's two port-0 LBLs (a point on each K2 met1 bar in lbl_ckp_a), for T_keeper on the extracted macro
lappend probes PCKD0B m1 [expr {$XD + 1.90}] [expr {$Ys + $pgeom(colstrip,CKD0B)}]
lassign $pgeom(lbl_ckp_a,K2) kx ky
foreach {pn inst} {PK2A0 L0A PK2B0 L0B} {
  lassign $pgeom(colstrip,inst,$inst) c o y0
  if {$c ne "lbl_ckp_a" || $o ne "0"} { puts stderr "macropex: $inst is $c/$o, expected lbl_ckp_a unmirrored"; exit 2 }
  lappend probes $pn m1 [expr {$XD + $kx}] [expr {$Ys + $y0 + $ky}]
}
set tmp $out.tmp
file delete -force $tmp; file mkdir $tmp
set p [exec tclsh $root/signoff/pex.tcl rf32x8_2r1w -sch $root/netlist/rf32x8_2r1w.sp -net PLBL0A -rc $rc \
        -cthresh 0.01 -check 0 -probes $probes -out $root/build/pex/rf32x8_2r1w[expr {$rc ? "_rc" : ""}] 2>@1]
puts [lindex [split $p \n] end]
set src $root/build/pex/rf32x8_2r1w[expr {$rc ? "_rc" : ""}]/rf32x8_2r1w.spice
set f [open $src]; set t [read $f]; close $f
foreach n {PPAC0 PPAC2 PLBL0A PCKD0B PK2A0 PK2B0} { if {![regexp "\[ \n\]$n\[ \n\]" $t]} { puts stderr "macropex: probe $n is not a node of the extracted netlist"; exit 1 } }
file copy $src $tmp/rf32x8_2r1w.sp
set f [open $tmp/PROBES w]
puts $f "# bench/macropex.tcl: probe nodes of the extracted macro (labels put on the flat layout)"
puts $f "set probe(ck) xdut.ppac0\nset probe(ckb) xdut.ppac2\nset probe(lbl) xdut.plbl0a\nset probe(ckd) xdut.pckd0b\nset probe(k2a) xdut.pk2a0\nset probe(k2b) xdut.pk2b0"
close $f
file delete -force $out
file rename $tmp $out
