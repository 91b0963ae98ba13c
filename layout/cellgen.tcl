# layout/cellgen.tcl -- "chain" CMOS cells for the macro periphery (sourced inside magic, after lib.tcl).
#
# A chain cell is a standard cell turned by 90 degrees: the gates are HORIZONTAL poly lines, the
# N diffusion is a vertical strip on the left, the P diffusion one on the right (in the nwell), and
# the devices follow each other upwards, source/drain regions ("contact slots") alternating with gates
# ("gate slots"). The column of the macro is narrow (3.81 um) and tall, which is what this shape fits:
# device widths run along x (up to ~1.25 um per side), the gate count along y.
#
#   cg::chain NAME DEVS SLOTS OPTS
#     DEVS   dict device -> {d g s b model w l} (lay::spice_devices of the cell's subckt)
#     SLOTS  list of {N P} from the bottom up; even index = contact slot, odd = gate slot.
#            contact slot item: a net name (contacted), "~" (uncontacted shared diffusion), "-" (none)
#            gate slot item   : a device name, "DEV/k" for one of k parallel fingers of W/k, or "-"
#     OPTS   dict: W (cell width), xN0 (left edge of the N diffusion), xP1 (right edge of the P
#            diffusion), xnw (left edge of the nwell), edge 1|0 (supply rails and taps on the cell's
#            left edge (VGND) and right edge (VPWR), half-shared with the cell mirrored in X)
#            optional: slot,I (minimum height of slot I), H (minimum cell height), railv (y list of the
#            rail mcon+via1, default H/2; {} for none), ncont,S,I (at most that many contacts on side S of
#            contact slot I), calign,S,I lo|hi (contacts pushed to the low / high x end of the diffusion),
#            nostrap,S,I (a VGND/VPWR contact that is NOT strapped to its edge rail on li)
#   The chain is checked against DEVS: every device (all its fingers) appears once, and every contact
#   slot's net (or, for "~", the shared node) is a source/drain of the devices on both sides.
#   Returns nothing; fills the array cg::G: H, y0/y1/yc of every slot, nx0/nx1 (N extent) and
#   px0/px1 (P extent) of every slot, c(N|P,i) = {x1 x2} of the li bar over a contact slot's contacts.
#   VGND contacts (N side) and VPWR contacts (P side) are strapped on li to the edge rails (edge 1).
#
# Other helpers (all um): cg::pc x y (poly contact + pads), cg::mc x y (li->met1), cg::v1 x y
# (met1->met2), cg::v2 x y (met2->met3), cg::tapcol, cg::port.

namespace eval cg {
  variable G
  array set G {}
}

proc cg::max {args} { return [tcl::mathfunc::max {*}$args] }
proc cg::min {args} { return [tcl::mathfunc::min {*}$args] }

# ------------------------------------------------------------------ small drawing helpers
# poly contact centred at (cx, cy): licon 0.17, poly pad 0.05 / 0.08 (x) around it, li 0.17 x 0.33
# (0.08 past the contact along x). dir y puts the 0.08 extensions along y instead.
proc cg::pc {cx cy {dir x}} {
  if {$dir eq "x"} {
    lay::R poly [expr {$cx-0.165}] [expr {$cy-0.135}] [expr {$cx+0.165}] [expr {$cy+0.135}]
    lay::R li [expr {$cx-0.165}] [expr {$cy-0.085}] [expr {$cx+0.165}] [expr {$cy+0.085}]
  } else {
    lay::R poly [expr {$cx-0.135}] [expr {$cy-0.165}] [expr {$cx+0.135}] [expr {$cy+0.165}]
    lay::R li [expr {$cx-0.085}] [expr {$cy-0.165}] [expr {$cx+0.085}] [expr {$cy+0.165}]
  }
  lay::C pc $cx $cy
}
# li -> met1: mcon 0.17, met1 pad 0.23 x 0.29 (0.03 / 0.06 enclosure) -- dir: long side of the pad
proc cg::mc {cx cy {dir y}} {
  lay::C mcon $cx $cy
  if {$dir eq "y"} { lay::R m1 [expr {$cx-0.115}] [expr {$cy-0.145}] [expr {$cx+0.115}] [expr {$cy+0.145}] } \
  else             { lay::R m1 [expr {$cx-0.145}] [expr {$cy-0.115}] [expr {$cx+0.145}] [expr {$cy+0.115}] }
}
# met1 -> met2: via1 drawn 0.26 (Magic contact incl. enclosure), pads 0.26 x 0.32 on both metals
proc cg::v1 {cx cy {dir y}} {
  lay::C v1 $cx $cy 0.26
  if {$dir eq "y"} { set a 0.13; set b 0.16 } else { set a 0.16; set b 0.13 }
  lay::R m1 [expr {$cx-$a}] [expr {$cy-$b}] [expr {$cx+$a}] [expr {$cy+$b}]
  lay::R m2 [expr {$cx-$a}] [expr {$cy-$b}] [expr {$cx+$a}] [expr {$cy+$b}]
}
# met2 -> met3: via2 drawn 0.28, met2 pad 0.28 x 0.37 (long side dir), met3 pad 0.33 x 0.33
proc cg::v2 {cx cy {dir y}} {
  lay::C v2 $cx $cy 0.28
  if {$dir eq "y"} { set a 0.14; set b 0.185 } else { set a 0.185; set b 0.14 }
  lay::R m2 [expr {$cx-$a}] [expr {$cy-$b}] [expr {$cx+$a}] [expr {$cy+$b}]
  lay::R m3 [expr {$cx-0.165}] [expr {$cy-0.165}] [expr {$cx+0.165}] [expr {$cy+0.165}]
}
# met3 -> met4: via3 drawn 0.32, met3 pad 0.32 x 0.38 (long side dir), met4 pad 0.32 x 0.32
proc cg::v3 {cx cy {dir y}} {
  lay::C v3 $cx $cy 0.32
  if {$dir eq "y"} { set a 0.16; set b 0.19 } else { set a 0.19; set b 0.16 }
  lay::R m3 [expr {$cx-$a}] [expr {$cy-$b}] [expr {$cx+$a}] [expr {$cy+$b}]
  lay::R m4 [expr {$cx-0.16}] [expr {$cy-0.16}] [expr {$cx+0.16}] [expr {$cy+0.16}]
}
proc cg::hw {layer x1 x2 y {w 0.17}} { lay::R $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc cg::vw {layer x y1 y2 {w 0.17}} { lay::R $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# label + port on a small box centred at (cx, cy)
proc cg::port {name layer cx cy idx cls use {hw 0.07}} {
  lay::pin $name $layer [expr {$cx-$hw}] [expr {$cy-$hw}] [expr {$cx+$hw}] [expr {$cy+$hw}] $idx $cls $use
}

# ------------------------------------------------------------------ the chain
proc cg::chain {name devs slots opts} {
  variable G
  array unset G
  set W   [dict get $opts W]
  set xN0 [dict get $opts xN0]
  set xP1 [dict get $opts xP1]
  set xnw [dict get $opts xnw]
  set edge [expr {[dict exists $opts edge] ? [dict get $opts edge] : 1}]
  set ns [llength $slots]
  if {$ns % 2 == 0} { error "$name: the slot list must start and end with a contact slot" }
  # ---- device use and connectivity check
  set used [dict create]
  for {set i 1} {$i < $ns} {incr i 2} {
    foreach side {0 1} {
      set it [lindex $slots $i $side]
      if {$it eq "-"} continue
      set k 1; set dn $it
      regexp {^([^/]+)/(\d+)$} $it -> dn k
      if {![dict exists $devs $dn]} { error "$name: slot $i: no device $dn in the schematic" }
      lassign [dict get $devs $dn] d g s b model w l
      set isp [string match *pfet* $model]
      if {$isp != $side} { error "$name: slot $i: $dn ($model) on the wrong side" }
      dict lappend used $dn $k
      set wf [expr {$w / double($k)}]
      set G(dev,$side,$i) [list $dn $g $model $wf $l $d $s]
      # the neighbours' nets
      set lo [lindex $slots [expr {$i-1}] $side]; set hi [lindex $slots [expr {$i+1}] $side]
      if {$lo eq "-" || $hi eq "-"} { error "$name: slot $i: $dn needs diffusion on both sides" }
      foreach {a bb} [list $lo $hi] {}
      set G(sd,$side,$i) [list $d $s]
    }
  }
  dict for {dn ks} $used {
    set k [lindex $ks 0]
    if {[llength $ks] != $k || [llength [lsort -unique $ks]] != 1} { error "$name: $dn drawn as fingers {$ks}, expected $k fingers of W/$k" }
  }
  foreach dn [dict keys $devs] { if {![dict exists $used $dn]} { error "$name: device $dn not placed" } }
  # contact-slot nets against the devices (uncontacted "~": the two neighbours share a node)
  for {set i 0} {$i < $ns} {incr i 2} {
    foreach side {0 1} {
      set it [lindex $slots $i $side]
      if {$it eq "-"} continue
      set nb {}
      foreach j [list [expr {$i-1}] [expr {$i+1}]] {
        if {[info exists G(dev,$side,$j)]} { lappend nb $G(sd,$side,$j) }
      }
      if {![llength $nb]} { error "$name: contact slot $i side $side has no device" }
      if {$it eq "~"} {
        if {[llength $nb] != 2} { error "$name: uncontacted slot $i needs devices on both sides" }
        set common {}; foreach n [lindex $nb 0] { if {$n in [lindex $nb 1]} { lappend common $n } }
        if {![llength $common]} { error "$name: slot $i: the two devices share no node" }
      } else {
        foreach pair $nb { if {$it ni $pair} { error "$name: slot $i: net $it is not a terminal of the neighbouring device ($pair)" } }
      }
    }
  }
  # ---- slot heights (y from the bottom)
  set y 0.0
  for {set i 0} {$i < $ns} {incr i} {
    if {$i % 2} {
      set h 0.0
      foreach side {0 1} { if {[info exists G(dev,$side,$i)]} { set h [max $h [lindex $G(dev,$side,$i) 4]] } }
      if {$h == 0} { error "$name: gate slot $i empty" }
    } else {
      set end [expr {$i == 0 || $i == $ns-1}]
      set contacted 0; set step 0; set vtmix 0; set anyd 0
      foreach side {0 1} {
        set it [lindex $slots $i $side]
        if {$it eq "-"} continue
        set anyd 1
        if {$it ne "~"} { set contacted 1 }
        set ws {}; set vts {}
        foreach j [list [expr {$i-1}] [expr {$i+1}]] {
          if {[info exists G(dev,$side,$j)]} { lappend ws [lindex $G(dev,$side,$j) 3]; lappend vts [lindex $G(dev,$side,$j) 2] }
        }
        if {[llength [lsort -unique -real $ws]] > 1} { set step 1 }
        if {[llength [lsort -unique $vts]] > 1} { set vtmix 1 }
      }
      if {!$anyd} { error "$name: contact slot $i has no diffusion" }
      if {$end} { set h 0.42 } elseif {$contacted} { set h [expr {$step ? 0.34 : 0.28}] } else { set h [expr {$step ? 0.34 : 0.25}] }
      if {$vtmix && !$end} { set h [max $h 0.40] }
      if {[dict exists $opts slot,$i]} { set h [max $h [dict get $opts slot,$i]] }
    }
    set G(y0,$i) $y; set y [expr {$y + $h}]; set G(y1,$i) $y; set G(yc,$i) [expr {($G(y0,$i)+$y)/2.0}]
    set G(h,$i) $h
  }
  set H [expr {ceil($y/0.01 - 1e-6)*0.01}]
  if {[dict exists $opts H]} { set H [max $H [dict get $opts H]] }
  set G(H) $H; set G(ns) $ns; set G(W) $W
  # ---- diffusion, gates, implants
  set dtype {ndiff pdiff}
  for {set i 1} {$i < $ns} {incr i 2} {
    foreach side {0 1} {
      if {![info exists G(dev,$side,$i)]} continue
      lassign $G(dev,$side,$i) dn g model w l
      set x1 [expr {$side ? $xP1 - $w : $xN0}]; set x2 [expr {$side ? $xP1 : $xN0 + $w}]
      set G(x,$side,$i) [list $x1 $x2]
      set yb [expr {$G(yc,$i) - $l/2.0}]; set yt [expr {$G(yc,$i) + $l/2.0}]
      set G(g,$side,$i) [list $yb $yt]
      # S/D overhang 0.25 into the neighbouring slots (capped by the slot)
      set e0 [min 0.26 $G(h,[expr {$i-1}])]; set e1 [min 0.26 $G(h,[expr {$i+1}])]
      lay::R [lindex $dtype $side] $x1 [expr {$yb - $e0}] $x2 [expr {$yt + $e1}]
      switch -glob -- $model {
        *nfet_01v8_lvt { lay::R nfetlvt $x1 $yb $x2 $yt }
        *pfet_01v8_hvt { lay::R pfethvt $x1 $yb $x2 $yt }
        *nfet_01v8 - *pfet_01v8 {}
        default { error "$name: model $model not supported" }
      }
    }
    # poly: one line when both sides are gated by the same net with the same L, else one per side
    set gs {}
    foreach side {0 1} { if {[info exists G(dev,$side,$i)]} { lappend gs $side } }
    if {[llength $gs] == 2 && [lindex $G(dev,0,$i) 1] eq [lindex $G(dev,1,$i) 1] && [lindex $G(dev,0,$i) 4] == [lindex $G(dev,1,$i) 4]} {
      lassign $G(g,0,$i) yb yt
      lay::R poly [expr {[lindex $G(x,0,$i) 0] - 0.13}] $yb [expr {[lindex $G(x,1,$i) 1] + 0.13}] $yt
      set G(shared,$i) 1
    } else {
      foreach side $gs {
        lassign $G(g,$side,$i) yb yt
        lay::R poly [expr {[lindex $G(x,$side,$i) 0] - 0.13}] $yb [expr {[lindex $G(x,$side,$i) 1] + 0.13}] $yt
      }
      set G(shared,$i) 0
    }
  }
  # contact slots: diffusion of the narrower neighbour over the whole slot, contacts, li bar
  for {set i 0} {$i < $ns} {incr i 2} {
    foreach side {0 1} {
      set it [lindex $slots $i $side]
      if {$it eq "-"} continue
      set ws {}
      foreach j [list [expr {$i-1}] [expr {$i+1}]] { if {[info exists G(dev,$side,$j)]} { lappend ws [lindex $G(dev,$side,$j) 3] } }
      set wmin [min {*}$ws]
      set x1 [expr {$side ? $xP1 - $wmin : $xN0}]; set x2 [expr {$side ? $xP1 : $xN0 + $wmin}]
      # vertical extent: whole slot, except at a chain end (diffusion 0.06 past the contact)
      set y0 $G(y0,$i); set y1 $G(y1,$i)
      set below [info exists G(dev,$side,[expr {$i-1}])]; set above [info exists G(dev,$side,[expr {$i+1}])]
      if {!$below} { set y0 [expr {$i == 0 ? 0.135 : $G(yc,$i) - 0.145}] }
      if {!$above} { set y1 [expr {$i == $ns-1 ? $G(H) - 0.135 : $G(yc,$i) + 0.145}] }
      lay::R [lindex $dtype $side] $x1 $y0 $x2 $y1
      set G(d,$side,$i) [list $x1 $x2]
      if {$it eq "~"} continue
      # contacts: as many as fit at 0.34 pitch with 0.06 to the diffusion edges, centred
      set n [expr {max(1, int(($wmin - 0.12 - 0.17)/0.34 + 1e-6) + 1)}]
      if {[dict exists $opts ncont,$side,$i]} { set n [min $n [dict get $opts ncont,$side,$i]] }
      set span [expr {$n*0.17 + ($n-1)*0.17}]
      set cx0 [expr {($x1 + $x2)/2.0 - $span/2.0 + 0.085}]
      # contacts pushed to one end of the diffusion (calign,side,i = lo|hi)
      if {[dict exists $opts calign,$side,$i]} {
        if {[dict get $opts calign,$side,$i] eq "lo"} { set cx0 [expr {$x1 + 0.06 + 0.085}] } else { set cx0 [expr {$x2 - 0.06 - 0.085 - 0.34*($n-1)}] }
      }
      set ct [expr {$side ? "pdc" : "ndc"}]
      if {$i == 0 || !$below} { set cy [expr {$y0 + 0.06 + 0.085}] } elseif {$i == $ns-1 || !$above} { set cy [expr {$y1 - 0.06 - 0.085}] } else { set cy $G(yc,$i) }
      for {set k 0} {$k < $n} {incr k} { lay::C $ct [expr {$cx0 + 0.34*$k}] $cy }
      set lx1 [expr {$cx0 - 0.085 - 0.08}]; set lx2 [expr {$cx0 + 0.34*($n-1) + 0.085 + 0.08}]
      set strap [expr {$edge && ![dict exists $opts nostrap,$side,$i]}]
      if {$strap && $side == 0 && $it eq "VGND"} { set lx1 0.0 }
      if {$strap && $side == 1 && $it eq "VPWR"} { set lx2 $W }
      lay::R li $lx1 [expr {$cy-0.085}] $lx2 [expr {$cy+0.085}]
      set G(c,$side,$i) [list $lx1 $lx2]
      set G(cy,$side,$i) $cy
      set G(cx,$side,$i) [list $cx0 [expr {$cx0 + 0.34*($n-1)}]]
    }
  }
  # ---- nwell, edge rails and taps
  lay::R nwell $xnw -0.2 [expr {$edge ? $W + 0.305 : $xP1 + 0.18}] [expr {$H + 0.2}]
  if {$edge} {
    # left edge VGND (p-tap), right edge VPWR (n-tap), each half-shared with the cell mirrored in X:
    # tap diffusion, li strip and a met2 rail over the whole height; mcon + met1 pad + via1 at the
    # heights given in opts railv (free of the cell's met1)
    set railv [expr {[dict exists $opts railv] ? [dict get $opts railv] : [list [expr {$H/2.0}]]}]
    foreach {x sd ct} [list 0 psd psc $W nsd nsc] {
      lay::R $sd [expr {$x-0.125}] 0 [expr {$x+0.125}] $H
      lay::R li [expr {$x-0.085}] 0 [expr {$x+0.085}] $H
      lay::R m2 [expr {$x-0.165}] 0 [expr {$x+0.165}] $H
      # tap contacts every ~0.51 um, 0.25 from the cell ends
      set nt [expr {max(1, int(($H - 0.5)/0.51) + 1)}]
      set sp [expr {$nt > 1 ? ($H - 0.5)/($nt-1) : 0}]
      for {set k 0} {$k < $nt} {incr k} {
        lay::C $ct $x [expr {$nt > 1 ? 0.25 + $k*$sp : $H/2.0}]
      }
      foreach yy $railv {
        lay::C mcon $x $yy
        lay::C v1 $x $yy 0.26
        lay::R m1 [expr {$x-0.13}] [expr {$yy-0.16}] [expr {$x+0.13}] [expr {$yy+0.16}]
      }
    }
  }
}

# gate slot i: x range of the poly over the side's device, and its y centre
proc cg::gx {side i} { variable G; return $G(x,$side,$i) }
proc cg::gy {i} { variable G; return $G(yc,$i) }
# extend the gate poly of slot i from the device edge to x (outside the diffusion) and put a contact there
proc cg::gpc {side i x {dir x}} {
  variable G
  lassign $G(g,$side,$i) yb yt
  lassign $G(x,$side,$i) x1 x2
  if {$x < $x1} { lay::R poly [expr {$x - 0.1}] $yb $x1 $yt } else { lay::R poly $x2 $yb [expr {$x + 0.1}] $yt }
  pc $x $G(yc,$i) $dir
}
