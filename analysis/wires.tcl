# analysis/wires.tcl -- met1 wire capacitance per um from the Magic tech file's extraction values
# (area, fringe and sidewall coupling of sky130A.tech's default extract style). Used by the hand
# analysis and by the benches' pre-layout wire estimates.
#   wires::cwire W S  -> F/um of a met1 line W wide with neighbours at spacing S on both sides,
#                        sidewall coupling counted to ground
namespace eval wires {
  variable area ""; variable peri ""; variable sw ""; variable swoff ""
}
proc wires::load {} {
  variable area; variable peri; variable sw; variable swoff
  if {$area ne ""} return
  set f [open $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]; set tech [read $f]; close $f
  foreach {kind var} {defaultareacap area defaultperimeter peri} {
    if {![regexp "\n\\s*$kind\\s+allm1\\s+\\S+\\s+(\[0-9.\]+)" $tech -> v]} { error "wires: no $kind for met1 in the tech file" }
    set $var $v
  }
  if {![regexp "\n\\s*defaultsidewall\\s+allm1\\s+\\S+\\s+(\[0-9.\]+)\\s+(\[0-9.\]+)" $tech -> sw swoff]} { error "wires: no sidewall for met1" }
}
proc wires::cwire {w s} {
  variable area; variable peri; variable sw; variable swoff
  load
  return [expr {($w*$area + 2*$peri + 2*$sw/($s+$swoff))*1e-18}]
}
