# bench/plot.tcl -- small x-y line plots drawn with ImageMagick's MVG (no plotting package on the
# machine). plot::xy PNG TITLE XLABEL YLABEL SERIES ?HLINES?
#   SERIES: list of {label {x y x y ...}}; HLINES: list of {label y} drawn dashed (limits).
namespace eval plot {}
proc plot::nice {lo hi} {
  if {$hi <= $lo} { set hi [expr {$lo + 1}] }
  set span [expr {$hi - $lo}]; set step [expr {pow(10, floor(log10($span)))}]
  foreach m {1 2 5 10} { if {$span/($step*$m) <= 6} { set step [expr {$step*$m}]; break } }
  return [list [expr {floor($lo/$step)*$step}] [expr {ceil($hi/$step)*$step}] $step]
}
proc plot::xy {png title xl yl series {hlines {}}} {
  set W 560; set H 380; set l 70; set r 20; set t 40; set b 55
  set xs {}; set ys {}
  foreach s $series { foreach {x y} [lindex $s 1] { lappend xs $x; lappend ys $y } }
  foreach hl $hlines { lappend ys [lindex $hl 1] }
  if {![llength $xs]} { error "plot: no data for $png" }
  lassign [nice [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] x0 x1 dx
  lassign [nice [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] y0 y1 dy
  set px [list apply {{x x0 x1 l W r} { expr {$l + ($x-$x0)/($x1-$x0)*($W-$l-$r)} }}]
  proc ::plot::X {x} [list expr "$l + (\$x-$x0)/double($x1-$x0)*($W-$l-$r)"]
  proc ::plot::Y {y} [list expr "$H - $b - (\$y-$y0)/double($y1-$y0)*($H-$t-$b)"]
  set o {}
  lappend o "viewbox 0 0 $W $H" "fill white" "rectangle 0,0 $W,$H" "font DejaVu-Sans"
  lappend o "fill black" "stroke none" "font-size 15" "text-anchor middle" "text [expr {$W/2}],22 '$title'"
  lappend o "font-size 11"
  for {set x $x0} {$x <= $x1 + 1e-9*$dx} {set x [expr {$x + $dx}]} {
    set X [format %.1f [X $x]]
    lappend o "stroke #dddddd" "line $X,$t $X,[expr {$H-$b}]" "stroke none" "fill black" "text-anchor middle" "text $X,[expr {$H-$b+16}] '[format %.4g $x]'"
  }
  for {set y $y0} {$y <= $y1 + 1e-9*$dy} {set y [expr {$y + $dy}]} {
    set Y [format %.1f [Y $y]]
    lappend o "stroke #dddddd" "line $l,$Y [expr {$W-$r}],$Y" "stroke none" "fill black" "text-anchor end" "text [expr {$l-6}],[expr {$Y+4}] '[format %.4g $y]'"
  }
  lappend o "fill none" "stroke black" "rectangle $l,$t [expr {$W-$r}],[expr {$H-$b}]"
  lappend o "stroke none" "fill black" "font-size 13" "text-anchor middle" "text [expr {($W+$l-$r)/2}],[expr {$H-14}] '$xl'"
  lappend o "push graphic-context" "translate 16,[expr {($H-$b+$t)/2}]" "rotate -90" "text 0,0 '$yl'" "pop graphic-context"
  set colors {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b}
  set i 0
  lappend o "font-size 12" "text-anchor start"
  foreach s $series {
    set c [lindex $colors [expr {$i % 6}]]
    set pts {}
    foreach {x y} [lindex $s 1] { lappend pts "[format %.1f [X $x]],[format %.1f [Y $y]]" }
    lappend o "fill none" "stroke $c" "stroke-width 2" "polyline [join $pts { }]"
    lappend o "stroke none" "fill $c" "text [expr {$l+10}],[expr {$t+16+16*$i}] '[lindex $s 0]'"
    incr i
  }
  foreach hl $hlines {
    set Y [format %.1f [Y [lindex $hl 1]]]
    lappend o "fill none" "stroke black" "stroke-width 1" "stroke-dasharray 6 4" "line $l,$Y [expr {$W-$r}],$Y" "stroke-dasharray none"
    lappend o "stroke none" "fill black" "font-size 11" "text-anchor end" "text [expr {$W-$r-4}],[expr {$Y-4}] '[lindex $hl 0]'"
  }
  set svg [file rootname $png].mvg
  set f [open $svg w]; puts $f [join $o \n]; close $f
  exec convert -size ${W}x$H mvg:$svg $png
  file delete $svg
}
