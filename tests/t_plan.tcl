#!/usr/bin/env tclsh
# tests/t_plan.tcl : the hand analysis' plan (analysis/design.tcl) and the netlists (netlist/) carry the
# same device models and sizes, role by role, so the hand analysis describes the circuit that is
# simulated. Also checks that netlist/rf_col.sp is what bench/gen_col.tcl writes.
set root [file normalize [file dirname [info script]]/..]
cd $root
source analysis/design.tcl
# role -> {file subckt instances}
set map {
  cell_pd    {rf_bitcell_2r1w.sp rf_bitcell_2r1w {XPD1 XPD2}}
  cell_pu    {rf_bitcell_2r1w.sp rf_bitcell_2r1w {XPU1 XPU2}}
  cell_wpass {rf_bitcell_2r1w.sp rf_bitcell_2r1w {XWP}}
  cell_wstk  {rf_bitcell_2r1w.sp rf_bitcell_2r1w {XWS1 XWS2}}
  rsel       {rf_bitcell_2r1w.sp rf_bitcell_2r1w {XR0S XR1S}}
  rdata      {rf_bitcell_2r1w.sp rf_bitcell_2r1w {XR0D XR1D}}
  pre_lbl    {lbl_periph.sp lbl_ckp {XPRE}}
  knand_n    {lbl_periph.sp lbl_ckp {XKNN1 XKNN2}}
  knand_p    {lbl_periph.sp lbl_ckp {XKNP1 XKNP2}}
  nand_n     {read_path.sp nand_merge {XN1 XN2}}
  nand_p     {read_path.sp nand_merge {XP1 XP2}}
  gbl_pd     {read_path.sp gbl {XPD}}
  gbl_foot   {read_path.sp gbl {XFT}}
  pre_gbl    {read_path.sp gbl {XPRE}}
  gbl_keep   {read_path.sp gbl {XKP}}
  gbl_keepn  {read_path.sp gbl {XKN XKN2}}
  inv_n      {read_path.sp gbl {XIN}}
  inv_p      {read_path.sp gbl {XIP}}
  ckb1_n     {drivers.sp ckbuf {XN1}}
  ckb1_p     {drivers.sp ckbuf {XP1}}
  ckb2_n     {drivers.sp ckbuf {XN2}}
  ckb2_p     {drivers.sp ckbuf {XP2}}
  wdrv_n     {drivers.sp wdrv {XN2}}
  wdrv_p     {drivers.sp wdrv {XP2}}
  dly_n      {drivers.sp dly {XN1 XN2 XN3}}
  dly_p      {drivers.sp dly {XP1 XP2 XP3}}
  dly_drv_n  {drivers.sp dly {XN4}}
  dly_drv_p  {drivers.sp dly {XP4}}
  pag_n      {drivers.sp pagate {XN1 XN2}}
  pag_p      {drivers.sp pagate {XP1 XP2}}
  pag_inv_n  {drivers.sp pagate {XIN}}
  pag_inv_p  {drivers.sp pagate {XIP}}
  hc_nor_n   {drivers.sp halfclk {XN1 XN2}}
  hc_nor_p   {drivers.sp halfclk {XP1 XP2}}
  hc_inv_n   {drivers.sp halfclk {XIN}}
  hc_inv_p   {drivers.sp halfclk {XIP}}
  gp_n       {drivers.sp gblpre {XN1 XN2 XN3}}
  gp_p       {drivers.sp gblpre {XP2 XP3}}
  gp_ckp     {drivers.sp gblpre {XP1}}
  row_nand_n {drivers.sp rowdrv {XN1 XN2}}
  row_pac_n  {drivers.sp rowdrv {XN3}}
  row_nand_p {drivers.sp rowdrv {XP1 XP2 XP3}}
  out_n      {read_path.sp outdrv {XN}}
  out_p      {read_path.sp outdrv {XP}}
  row_inv_n  {drivers.sp rowdrv {XIN}}
  row_inv_p  {drivers.sp rowdrv {XIP}}
}
proc devices {file} {
  set f [open netlist/$file]; set cur ""; set d {}
  foreach l [split [read $f] \n] {
    set l [string trim $l]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> s]} { set cur $s; continue }
    if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
    if {[regexp {^(X\S+)\s.*sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)} $l -> n m w ll]} { dict set d $cur/$n [list $m $w $ll] }
  }
  close $f; return $d
}
set bad 0
foreach {role spec} $map {
  lassign $spec file sub insts
  set plan [set ::plan::$role]
  set d [devices $file]
  foreach i $insts {
    if {![dict exists $d $sub/$i]} { puts "FAIL: $role: $sub/$i not found in netlist/$file"; incr bad; continue }
    lassign [dict get $d $sub/$i] m w l
    lassign $plan pm pw pl
    if {$m ne $pm || $w != $pw || $l != $pl} { puts "FAIL: $role: plan $pm $pw/$pl, netlist $sub/$i $m $w/$l"; incr bad } else { puts "ok   $role: $sub/$i $m $w/$l" }
  }
}
# keepers: the hand analysis' results (build/hand/hand_results.tcl) against the netlist
if {[file readable build/hand/hand_results.tcl]} {
  source build/hand/hand_results.tcl
  set d [devices lbl_periph.sp]
  foreach {k inst} {w_pk1 lbl_ckp/XPK1 w_pk2 lbl_ckp/XPK2 w_pk0 lbl_pk0/XPK0} {
    lassign [dict get $d $inst] m w l
    if {$w != $hand($k) || $l != $hand(l_keeper)} { puts "FAIL: $inst $w/$l, hand analysis $hand($k)/$hand(l_keeper)"; incr bad } else { puts "ok   $inst $w/$l = hand analysis" }
  }
} else { puts "FAIL: build/hand/hand_results.tcl missing (run make hand)"; incr bad }
# the column netlist is the generator's output
exec tclsh bench/gen_col.tcl build/tests/rf_col.sp
set f [open build/tests/rf_col.sp]; set a [read $f]; close $f
set f [open netlist/rf_col.sp]; set b [read $f]; close $f
if {$a ne $b} { puts "FAIL: netlist/rf_col.sp differs from bench/gen_col.tcl's output"; incr bad } else { puts "ok   netlist/rf_col.sp = generator output" }
exec tclsh bench/gen_lbl16.tcl build/tests/lbl16.sp
set f [open build/tests/lbl16.sp]; set a [read $f]; close $f
set f [open netlist/lbl16.sp]; set b [read $f]; close $f
if {$a ne $b} { puts "FAIL: netlist/lbl16.sp differs from bench/gen_lbl16.tcl's output"; incr bad } else { puts "ok   netlist/lbl16.sp = generator output" }
exec tclsh bench/gen_macro.tcl build/tests/rf32x8_2r1w.sp
set f [open build/tests/rf32x8_2r1w.sp]; set a [read $f]; close $f
set f [open netlist/rf32x8_2r1w.sp]; set b [read $f]; close $f
if {$a ne $b} { puts "FAIL: netlist/rf32x8_2r1w.sp differs from bench/gen_macro.tcl's output"; incr bad } else { puts "ok   netlist/rf32x8_2r1w.sp = generator output" }
puts "t_plan: [expr {$bad ? "FAIL" : "PASS"}]"
exit [expr {$bad ? 1 : 0}]
