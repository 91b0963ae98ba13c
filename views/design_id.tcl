# views/design_id.tcl -- fingerprint of the design the Liberty views were characterised on: SHA-256 over
# the sources that make the extracted macro (netlist/*.sp, layout/*.tcl, signoff/pex.tcl,
# bench/macropex.tcl). views/char.tcl writes it into each results file (.char); tests/t_views_lib.tcl fails
# when a committed .char was made from other sources (the .lib is stale: re-run views/char.tcl).
proc design_id {root} {
  set files [lsort [concat [glob -nocomplain $root/netlist/*.sp] [glob -nocomplain $root/layout/*.tcl] \
                           [list $root/signoff/pex.tcl $root/bench/macropex.tcl]]]
  set sums {}
  foreach f $files {
    if {![file readable $f]} { error "design_id: $f missing" }
    lappend sums "[lindex [exec sha256sum $f] 0] [file tail [file dirname $f]]/[file tail $f]"
  }
  set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] design_id.[pid]]
  set h [open $tmp w]; puts $h [join $sums \n]; close $h
  set id [lindex [exec sha256sum $tmp] 0]
  file delete $tmp
  return [string range $id 0 15]
}
