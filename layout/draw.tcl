# Geometry-free drawing helpers for the Magic layout scripts.  A script sources this
# file inside its own namespace, so that each script keeps its own origin:
#   namespace eval madder [list source [file join [file dirname [info script]] draw.tcl]]

# metal order, and the contact type between each metal and the next
variable metals {m1 m2 m3 m4 m5}
variable cuts {via1 via2 via3 via4}
# lower-left corner of the region being drawn; rect, via, dev and pin are relative to it
variable origin {0 0}

proc at {x y} {
  variable origin
  set origin [list $x $y]
}

# absolute point, rounded to 1 nm
proc abs {x y} {
  variable origin
  lassign $origin x0 y0
  return [list [expr {round(1000.0 * ($x0 + $x)) / 1000.0}] [expr {round(1000.0 * ($y0 + $y)) / 1000.0}]]
}

# pin rectangle in absolute microns, for the region's returned dict
proc pin {layer x1 y1 x2 y2} {
  return [list $layer {*}[abs $x1 $y1] {*}[abs $x2 $y2]]
}

# rectangle in microns
proc rect {layer x1 y1 x2 y2} {
  lassign [abs $x1 $y1] x1 y1
  lassign [abs $x2 $y2] x2 y2
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# vias from metal FROM up to metal TO over a rectangle; the metals overlap it by 0.1 um
proc via {from to x1 y1 x2 y2} {
  variable metals
  variable cuts
  set i [lsearch $metals $from]
  set j [lsearch $metals $to]
  if {$i < 0 || $j <= $i} { error "[namespace current]::via: bad metals $from $to" }
  for {set k $i} {$k <= $j} {incr k} {
    rect [lindex $metals $k] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
  }
  for {set k $i} {$k < $j} {incr k} {
    rect [lindex $cuts $k] $x1 $y1 $x2 $y2
  }
}

# one device from the kit's generator, its bounding box's lower-left at X Y; returns the bbox
proc dev {inst device x y args} {
  lassign [abs $x $y] x y
  box values 0 0 0 0
  magic::gencell sg13g2::$device $inst {*}[dict merge [sg13g2::${device}_defaults] $args]
  select cell $inst
  lassign [box values] a b c d
  move [expr {$x - $a}]um [expr {$y - $b}]um
  return [box values]
}

# a device turned by 90 degrees, its bbox lower-left at x y
proc turned {inst device x y args} {
  dev $inst $device 0 0 {*}$args
  select cell $inst
  rotate 90
  lassign [box values] a b
  lassign [abs $x $y] x y
  move [expr {$x - $a}]um [expr {$y - $b}]um
  select clear
}

# label on metal, for a port or a probed net
proc label {net layer x1 y1 x2 y2 {port {}}} {
  lassign [abs $x1 $y1] x1 y1
  lassign [abs $x2 $y2] x2 y2
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  magic::label $net c $layer
  if {$port ne {}} {
    magic::port make $port
  }
}
