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

# metal3 across a channel, from a right-edge pin to the next region's left-edge pin
proc madder::join {left right} {
  lassign $left layer1 ax1 ay1 ax2 ay2
  lassign $right layer2 bx1 by1 bx2 by2
  set y1 [expr {max($ay1, $by1)}]
  set y2 [expr {min($ay2, $by2)}]
  if {$layer1 ne "m3" || $layer2 ne "m3" || $y2 <= $y1} {
    error "madder::join: pins do not face each other: $left $right"
  }
  rect m3 $ax2 $y1 $bx1 $y2
  return [list m3 $ax2 $y1 $bx1 $y2]
}

foreach region {draw_a draw_b draw_c} {
  source [file join [file dirname [file normalize [info script]]] $region.tcl]
}

# regions
cellname rename (UNNAMED) madder
load madder
set channel 12
set A [madder::draw_a 0 0]
set xb [expr {[lindex [dict get $A bbox] 2] + $channel}]
set B [madder::draw_b $xb 0]
set xc [expr {[lindex [dict get $B bbox] 2] + $channel}]
set C [madder::draw_c $xc 0]
set xa2 [lindex [dict get $A bbox] 2]
set xb2 [lindex [dict get $B bbox] 2]

# rails across the channels
foreach {x1 x2} [list $xa2 $xb $xb2 $xc] {
  foreach layer {m1 m2} {
    madder::rect $layer $x1 0 $x2 5
    madder::rect $layer $x1 175 $x2 180
  }
}

# channel A-B and B-C
foreach net {rng tail vbn} {
  set wire($net) [madder::join [dict get $A pins $net] [dict get $B pins $net]]
}
foreach net {outp outn} {
  set wire($net) [madder::join [dict get $B pins $net] [dict get $C pins $net]]
}

# vbs from A to C on metal4 under region B
lassign [dict get $A pins vbs] - - y1 - y2
madder::rect m3 $xa2 $y1 [expr {$xa2 + 5}] $y2
madder::via m3 m4 [expr {$xa2 + 2}] $y1 [expr {$xa2 + 5}] $y2
madder::rect m4 [expr {$xa2 + 2}] 8 [expr {$xc - 2}] 12
madder::via m3 m4 [expr {$xc - 5}] $y1 [expr {$xc - 2}] $y2
madder::rect m3 [expr {$xc - 5}] $y1 $xc $y2

# ports, in the subcircuit's order
set index 1
foreach {net pin} [list vdd [dict get $A pins vdd] vss [dict get $A pins vss] rf [dict get $A pins rf] \
    lop [dict get $B pins lop] lon [dict get $B pins lon] rng $wire(rng) \
    ifp [dict get $C pins ifp] ifn [dict get $C pins ifn]] {
  madder::label $net {*}$pin $index
  incr index
}

# probed nets
foreach {net pin} [list g [dict get $A pins g] tail $wire(tail) vbn $wire(vbn) \
    outp $wire(outp) outn $wire(outn) gp [dict get $C pins gp] gn [dict get $C pins gn]] {
  madder::label $net {*}$pin
}

# check and write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "madder: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
drc check
drc catchup
set count [drc list count total]
foreach {why boxes} [drc listall why] {
  puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]"
}
puts "DRC count: $count"
save madder
gds write madder
quit -noprompt
