# madder: the whole mixer drawn with the kit's Magic generators, placed and wired by hand.
# Run by `make layout` from build/layout with the kit's magicrc; writes madder.mag and madder.gds.

namespace eval madder {
  # metal order, and the contact type between each metal and the next
  variable metals {m1 m2 m3 m4 m5}
  variable cuts {via1 via2 via3 via4}
}

# rectangle in microns
proc madder::rect {layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# vias from metal FROM up to metal TO over a rectangle; the metals overlap it by 0.1 um
proc madder::via {from to x1 y1 x2 y2} {
  variable metals
  variable cuts
  set i [lsearch $metals $from]
  set j [lsearch $metals $to]
  if {$i < 0 || $j <= $i} { error "madder::via: bad metals $from $to" }
  for {set k $i} {$k <= $j} {incr k} {
    rect [lindex $metals $k] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
  }
  for {set k $i} {$k < $j} {incr k} {
    rect [lindex $cuts $k] $x1 $y1 $x2 $y2
  }
}

# one device from the kit's generator, its bounding box's lower-left at X Y; returns the bbox
proc madder::dev {inst device x y args} {
  box values 0 0 0 0
  magic::gencell sg13g2::$device $inst {*}[dict merge [sg13g2::${device}_defaults] $args]
  select cell $inst
  lassign [box values] a b c d
  move [expr {$x - $a}]um [expr {$y - $b}]um
  return [box values]
}

# label on metal, for a port or a probed net
proc madder::label {net layer x1 y1 x2 y2 {port {}}} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  magic::label $net c $layer
  if {$port ne {}} {
    magic::port make $port
  }
}
