#!/usr/bin/env tclsh
# bench/mc_report.tcl -- report and spec check of mismatch Monte Carlo results (bench/mc.tcl).
#
#   tclsh bench/mc_report.tcl -out REPORT.md ?-title TEXT? RESULT.txt ...
#
# For each result file (one figure: ugnm, snm, wtrip or tlbl): mean, sigma, min, max, mean -/+ 3 sigma
# against the spec limit (limit and kind from spec/spec.tcl, not from the result file), the failing
# samples, the number of samples, the run's date and commit (from the file's header), the parts of
# a sample (detail lines: mean/sigma/min/max per part), and a histogram written as SVG and
# converted to PNG beside the report (mc_<figure>.png, ImageMagick `convert`).
# The MC spec check: a figure FAILs when any sample fails the limit or is unmeasured, or when
# mean - 3 sigma (min rows) / mean + 3 sigma (max rows) crosses the limit.
# Exit 0 when every figure passes, 1 when any fails, 2 on a usage error.
set here [file dirname [file normalize [info script]]]
source [file join $here .. spec spec.tcl]

set out ""; set title "Mismatch Monte Carlo"; set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  switch -- $a {
    -out   { set out [lindex $argv [incr i]] }
    -title { set title [lindex $argv [incr i]] }
    default { lappend files $a }
  }
}
if {$out eq "" || ![llength $files]} {
  puts stderr "usage: tclsh bench/mc_report.tcl -out REPORT.md ?-title TEXT? RESULT.txt ..."; exit 2
}
set out [file normalize $out]
set odir [file dirname $out]
file mkdir $odir

proc stats {vals} {
  set n [llength $vals]
  if {!$n} { return {} }
  set s 0.0; foreach v $vals { set s [expr {$s + $v}] }
  set m [expr {$s/$n}]
  set q 0.0; foreach v $vals { set q [expr {$q + ($v-$m)**2}] }
  set sd [expr {$n > 1 ? sqrt($q/($n-1)) : 0.0}]
  return [list $m $sd [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals]]
}
proc fmt {x} { if {![string is double -strict $x]} { return $x }; return [format %.4g $x] }

# ---- histogram: SVG written here, PNG by ImageMagick
proc histogram {png fig vals unit limit kind mean sd} {
  set W 520; set H 300; set x0 60; set x1 500; set y0 250; set y1 40
  set n [llength $vals]
  set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
  set m3 [expr {$kind eq "min" ? $mean - 3*$sd : $mean + 3*$sd}]
  # x range: the samples and mean -/+ 3 sigma; the limit is drawn when it lies within 2x that span
  set a [expr {min($lo, $m3)}]; set b [expr {max($hi, $m3)}]
  set span [expr {$b - $a}]; if {$span <= 0} { set span [expr {abs($a) > 0 ? abs($a)*0.01 : 1e-3}] }
  set limin [expr {$limit >= $a - $span && $limit <= $b + $span}]
  if {$limin} { set a [expr {min($a, $limit)}]; set b [expr {max($b, $limit)}]; set span [expr {$b - $a}] }
  set a [expr {$a - 0.05*$span}]; set b [expr {$b + 0.05*$span}]
  set nb [expr {$n >= 200 ? 30 : ($n >= 50 ? 20 : 12)}]
  set blo [expr {$lo}]; set bw [expr {($hi - $lo)/double($nb)}]; if {$bw <= 0} { set bw [expr {$span/$nb}] }
  set cnt [lrepeat $nb 0]
  foreach v $vals {
    set k [expr {int(($v - $blo)/$bw)}]; if {$k >= $nb} { set k [expr {$nb-1}] }; if {$k < 0} { set k 0 }
    lset cnt $k [expr {[lindex $cnt $k] + 1}]
  }
  set cmax [tcl::mathfunc::max {*}$cnt]
  proc X {v} { upvar a a b b x0 x0 x1 x1; expr {$x0 + ($v - $a)/($b - $a)*($x1 - $x0)} }
  set S {}
  lappend S "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' viewBox='0 0 $W $H'>"
  lappend S "<rect x='0' y='0' width='$W' height='$H' fill='white'/>"
  lappend S "<text x='[expr {$W/2}]' y='22' font-family='DejaVu Sans' font-size='14' text-anchor='middle'>$fig: $n samples, mean [fmt $mean], sigma [fmt $sd] $unit</text>"
  for {set k 0} {$k < $nb} {incr k} {
    set c [lindex $cnt $k]; if {!$c} continue
    set xa [X [expr {$blo + $k*$bw}]]; set xb [X [expr {$blo + ($k+1)*$bw}]]
    set h [expr {($y0 - $y1)*$c/double($cmax)}]
    lappend S [format "<rect x='%.1f' y='%.1f' width='%.1f' height='%.1f' fill='#6a8fc7' stroke='#2d4d80' stroke-width='0.5'/>" $xa [expr {$y0 - $h}] [expr {max($xb - $xa, 1.0)}] $h]
  }
  # axes and ticks
  lappend S "<line x1='$x0' y1='$y0' x2='$x1' y2='$y0' stroke='black'/>" "<line x1='$x0' y1='$y0' x2='$x0' y2='$y1' stroke='black'/>"
  for {set t 0} {$t <= 5} {incr t} {
    set v [expr {$a + ($b - $a)*$t/5.0}]; set x [X $v]
    lappend S [format "<line x1='%.1f' y1='$y0' x2='%.1f' y2='[expr {$y0+5}]' stroke='black'/>" $x $x]
    lappend S [format "<text x='%.1f' y='[expr {$y0+18}]' font-family='DejaVu Sans' font-size='11' text-anchor='middle'>%s</text>" $x [fmt $v]]
  }
  lappend S "<text x='[expr {($x0+$x1)/2}]' y='[expr {$y0+36}]' font-family='DejaVu Sans' font-size='12' text-anchor='middle'>$fig \[$unit\]</text>"
  lappend S "<text x='[expr {$x0-8}]' y='[expr {$y1+4}]' font-family='DejaVu Sans' font-size='11' text-anchor='end'>$cmax</text>"
  lappend S "<text x='[expr {$x0-8}]' y='[expr {$y0}]' font-family='DejaVu Sans' font-size='11' text-anchor='end'>0</text>"
  # mean, mean -/+ 3 sigma, limit
  set xm [X $mean]; set x3 [X $m3]
  lappend S [format "<line x1='%.1f' y1='$y0' x2='%.1f' y2='$y1' stroke='black' stroke-dasharray='2,2'/>" $xm $xm]
  lappend S [format "<line x1='%.1f' y1='$y0' x2='%.1f' y2='$y1' stroke='#d08000' stroke-width='2' stroke-dasharray='6,3'/>" $x3 $x3]
  lappend S [format "<text x='%.1f' y='[expr {$y1-4}]' font-family='DejaVu Sans' font-size='11' fill='#d08000' text-anchor='middle'>mean%s3s</text>" $x3 [expr {$kind eq "min" ? "-" : "+"}]]
  if {$limin} {
    set xl [X $limit]
    lappend S [format "<line x1='%.1f' y1='$y0' x2='%.1f' y2='$y1' stroke='red' stroke-width='2'/>" $xl $xl]
    lappend S [format "<text x='%.1f' y='[expr {$y1+12}]' font-family='DejaVu Sans' font-size='11' fill='red' text-anchor='middle'>limit %s</text>" $xl [fmt $limit]]
  } else {
    set side [expr {$limit < $a ? "left" : "right"}]
    set xt [expr {$side eq "left" ? $x0 + 4 : $x1 - 4}]; set anc [expr {$side eq "left" ? "start" : "end"}]
    lappend S "<text x='$xt' y='[expr {$y1+30}]' font-family='DejaVu Sans' font-size='11' fill='red' text-anchor='$anc'>limit [fmt $limit] $unit (off scale, $side)</text>"
  }
  lappend S "</svg>"
  set svg [file rootname $png].svg
  set f [open $svg w]; puts $f [join $S \n]; close $f
  if {[catch {exec convert $svg -strip -colors 32 $png} err] || ![file exists $png]} {
    puts stderr "mc_report: convert $svg failed: $err"; return 0
  }
  file delete $svg
  return 1
}

set md {}
lappend md "# $title" ""
lappend md "Generated by bench/mc_report.tcl from the bench/mc.tcl result files; limits from spec/spec.tcl."
lappend md "Mismatch: the corner's \`*_mm\` library (process corner + per-device AGAUSS mismatch of every"
lappend md "device of the circuit under test); fixed seeds, one sample per seed. The MC spec check fails a"
lappend md "figure when any sample fails the limit (or is unmeasured) or when mean - 3 sigma (minimum rows)"
lappend md "/ mean + 3 sigma (maximum rows) crosses the limit." ""
lappend md "| figure | corner | n | mean | sigma | min | max | mean -/+ 3 sigma | limit | failing samples | result |"
lappend md "|---|---|---|---|---|---|---|---|---|---|---|"
set body {}; set allok 1
foreach file $files {
  if {![file readable $file]} { puts stderr "mc_report: $file not readable"; set allok 0; lappend md "| ? | - | - | - | - | - | - | - | - | - | FAIL (no result file $file) |"; continue }
  set f [open $file]; set txt [read $f]; close $f
  set fig ""; set hdr {}; set vals {}; set bad {}; set ns 0; set det {}
  foreach l [split $txt \n] {
    if {[string match "# mc *" $l]} { set fig [lindex $l 2]; lappend hdr [string range $l 2 end]; continue }
    if {[string match "# *" $l]} { lappend hdr [string range $l 2 end]; continue }
    switch -- [lindex $l 0] {
      sample { incr ns; lassign $l - s v u; if {[string is double -strict $v]} { lappend vals [list $s $v] } else { lappend bad [list $s FAIL] } }
      detail { lassign $l - s nm v u; if {[string is double -strict $v]} { dict lappend det $nm $v }; dict set detu $nm $u }
    }
  }
  set row ""
  foreach r $SPEC { if {[dict get $r id] eq $fig} { set row $r } }
  if {$row eq ""} { puts stderr "mc_report: $file: figure '$fig' is not a spec row"; set allok 0; continue }
  set kind [dict get $row kind]; set limit [dict get $row limit]; set unit [dict get $row unit]
  set h [join $hdr " "]
  regexp {corner (\S+) (\S+) (\S+)} $h -> pc tc vc
  regexp {lib (\S+)} $h -> lib
  regexp {date (\S+ \S+)} $h -> date
  regexp {commit (\S+)} $h -> commit
  regexp {netdir (\S+)} $h -> netdir
  set vs {}
  foreach p $vals {
    lassign $p s v; lappend vs $v
    if {($kind eq "min" && $v < $limit) || ($kind eq "max" && $v > $limit)} { lappend bad [list $s $v] }
  }
  set st [stats $vs]
  set ok [expr {[llength $bad] == 0 && $ns > 0 && [llength $st]}]
  if {[llength $st]} {
    lassign $st mean sd mn mx
    set m3 [expr {$kind eq "min" ? $mean - 3*$sd : $mean + 3*$sd}]
    if {($kind eq "min" && $m3 < $limit) || ($kind eq "max" && $m3 > $limit)} { set ok 0 }
  } else { lassign {- - - - -} mean sd mn mx m3 }
  if {!$ok} { set allok 0 }
  set rel [expr {$kind eq "min" ? ">=" : "<="}]
  set badtxt [expr {[llength $bad] ? "[llength $bad]: [join [lmap p [lrange $bad 0 9] {format "seed %s (%s)" {*}$p}] {, }][expr {[llength $bad] > 10 ? ", ..." : ""}]" : "0"}]
  lappend md "| $fig ([dict get $row figure]) | $pc $tc C $vc V | $ns | [fmt $mean] $unit | [fmt $sd] $unit | [fmt $mn] $unit | [fmt $mx] $unit | [fmt $m3] $unit | $rel $limit $unit | $badtxt | [expr {$ok ? "PASS" : "FAIL"}] |"
  puts [format "%-6s %s  n %d  mean %s  sigma %s  min %s  max %s  m3s %s  limit %s %s  failing %d" $fig [expr {$ok ? "PASS" : "FAIL"}] $ns [fmt $mean] [fmt $sd] [fmt $mn] [fmt $mx] [fmt $m3] $rel$limit $unit [llength $bad]]
  # per-figure section
  lappend body "" "## $fig" ""
  lappend body "- run: $date, commit $commit, library $lib, netlist folder $netdir, $ns samples"
  lappend body "- spec row $fig: [dict get $row figure] $rel $limit $unit"
  if {[dict size $det]} {
    lappend body "- parts of a sample:" ""
    lappend body "| part | mean | sigma | min | max |" "|---|---|---|---|---|"
    dict for {nm dv} $det {
      lassign [stats $dv] a b c d
      lappend body "| $nm | [fmt $a] [dict get $detu $nm] | [fmt $b] [dict get $detu $nm] | [fmt $c] [dict get $detu $nm] | [fmt $d] [dict get $detu $nm] |"
    }
    lappend body ""
  }
  if {[llength $vs] > 1} {
    set png $odir/mc_$fig.png
    if {[histogram $png $fig $vs $unit $limit $kind $mean $sd]} { lappend body "!\[$fig histogram\]([file tail $png])" }
  }
}
set methods {
## Method (bench/mc.tcl)

- Models: `<corner>_mm` of `libs.tech/combined/sky130.lib.spice` is the corner's `.lib` with
  `MC_MM_SWITCH=1`: the corner's parameters plus a per-instance `AGAUSS` draw (vth0, tox, ...)
  scaled by `1/sqrt(l*w*mult)`. Checked with two identical devices per type at ss_mm, 20 seeds
  (27 C): nfet_01v8 0.42/0.15 Vth mean 0.823/0.837 V (ss nominal 0.841), sigma 72/69 mV,
  sigma(A-B) 106 mV; nfet_01v8_lvt 0.64/0.15 sigma 20/14 mV; pfet_01v8_hvt 0.42/0.15 sigma 19 mV;
  the plain ss library gives identical devices. ff_mm draws the same deltas around the ff centre.
- Seeds from a file; each ngspice session runs `setseed s; mc_source; analyses` per seed, so the
  draw depends on the seed alone (a seed gives the same figure in any job and position; tests/t_mc.tcl).
  With `-mm 0` the same decks reproduce the nominal benches (snm, wtrip, ugnm, tlbl checked).
- Every device of the circuit under test is instantiated once and carries one draw:
  - ugnm: bench/ugnm.tcl's DC deck (whole column, ckp). Sample = min(ugnm_case2, ugnm_pk1), both
    DC sweeps on the same instances (CKD forced high, then low). ugnm_pk1 (PK1 alone) is a lower
    bound of the transient case 1 of the spec figure, which is not run in the MC. Each cell's Q/QB
    carries a 10 kOhm clamp to its stored rail: without it the DC solution can put the cells on the
    latch saddle (Q = QB); in the stored state the clamps carry only leakage. Samples whose cells
    leave the stored state are FAIL.
  - snm: one cell; Q or QB forced through a switched 1 mOhm / 1e15 Ohm resistor; sweep 1 forces Q
    (QB = f(Q)), sweep 2 forces QB (Q = g(QB)), both on the same 4 latch devices; Seevinck square
    (bench/bitcell.tcl), smaller lobe.
  - wtrip: one cell and one write driver; write 0 then write 1 trip sweeps (bench/bitcell.tcl's
    fold search) on the same instances; min of the two fractions.
  - tlbl: bench/read.tcl's deck (context, decoders, stimulus) cut to cycle A (3.2 ns); max of the
    two ports' CK 50 % -> LBL 50 %.
- Corners: ugnm ff 110 1.98 and tlbl ss 110 1.62 (the spec rows' corners); snm and wtrip at
  ss -40 1.62, the worst nominal ss point for SNM and the worst of all 27 for the write trip
  (bench/bitcell.tcl), also the worse of ss -40/ss 110 under mismatch (30 seeds).
}
set f [open $out.tmp w]; puts $f [join [concat $md $body [list $methods]] \n]; close $f
file rename -force $out.tmp $out
puts "mc_report: [expr {$allok ? "PASS" : "FAIL"}] -> $out"
exit [expr {$allok ? 0 : 1}]
