# madder region C: the IF buffer (coupling caps, gate resistors, followers and sinks)

namespace eval madder::c {
  variable x0 0
  variable y0 0
}

# painters in region coordinates
proc madder::c::rect {layer x1 y1 x2 y2} {
  variable x0
  variable y0
  madder::rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

proc madder::c::via {from to x1 y1 x2 y2} {
  variable x0
  variable y0
  madder::via $from $to [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

proc madder::c::dev {inst device x y args} {
  variable x0
  variable y0
  madder::dev $inst $device [expr {$x0 + $x}] [expr {$y0 + $y}] {*}$args
}

proc madder::c::pin {layer x1 y1 x2 y2} {
  variable x0
  variable y0
  set pin [list $layer]
  foreach {x y} [list $x1 $y1 $x2 $y2] {
    lappend pin [expr {round(1000.0 * ($x0 + $x)) / 1000.0}] [expr {round(1000.0 * ($y0 + $y)) / 1000.0}]
  }
  return $pin
}

# substrate tie: ptap with its contact row under metal1
proc madder::c::tap {x1 y1 x2 y2} {
  rect ptap $x1 $y1 $x2 $y2
  rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
  rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# source/drain stripe centres of a generator MOS placed at x (finger pitch 0.88 um at l 0.5)
proc madder::c::stripes {x nf} {
  set centres {}
  for {set i 0} {$i <= $nf} {incr i} {
    lappend centres [expr {$x + 0.15 + 0.88 * $i}]
  }
  return $centres
}

# via2 from a stripe's metal2 to a metal3 track between y1 and y2
proc madder::c::tap_stripe {xc y1 y2} {
  via m2 m3 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
}

proc madder::draw_c {x0 y0} {
  set madder::c::x0 $x0
  set madder::c::y0 $y0

  # floorplan: mirror axis of caps, resistors and both rows
  set width 67.0
  set axis 33.7
  set mos {l 0.5 conn_gates 1 viagate 0 botc 0}

  # rails, with the substrate tie row under vss
  foreach {y1 y2} {0 5 175 180} {
    madder::c::rect m1 0 $y1 $width $y2
    madder::c::rect m2 0 $y1 $width $y2
  }
  madder::c::via m1 m2 0.5 2.9 [expr {$width - 0.5}] 4.6
  madder::c::via m1 m2 0.5 175.4 [expr {$width - 0.5}] 179.6
  madder::c::tap 0.4 0.5 [expr {$width - 0.4}] 2.2

  # sink row, ABBA with dummies: kpa kna knb kpb
  set ky 5.5
  set kx [expr {$axis - 22.76}]
  set sinks [list c_kd1 2 $kx \
                  c_kpa 10 [expr {$kx + 3.06}] \
                  c_kna 10 [expr {$kx + 13.16}] \
                  c_knb 10 [expr {$kx + 23.26}] \
                  c_kpb 10 [expr {$kx + 33.36}] \
                  c_kd2 2 [expr {$kx + 43.46}]]
  foreach {inst nf x} $sinks {
    madder::c::dev $inst sg13_lv_nmos $x $ky w 4 nf $nf {*}$mos
    set at($inst) $x
  }

  # sink sources straight down into the vss rail
  foreach inst {c_kpa c_kna c_knb c_kpb} {
    set i 0
    foreach xc [madder::c::stripes $at($inst) 10] {
      if {$i % 2} {
        madder::c::rect m1 [expr {$xc - 0.15}] 4.9 [expr {$xc + 0.15}] 5.8
      }
      incr i
    }
  }

  # sink dummies: every stripe and the gate on vss, and up to the tie row
  foreach inst {c_kd1 c_kd2} {
    foreach xc [madder::c::stripes $at($inst) 2] {
      madder::c::rect m1 [expr {$xc - 0.15}] 4.9 [expr {$xc + 0.15}] 5.8
    }
    madder::c::rect m1 $at($inst) 9.5 [expr {$at($inst) + 2.06}] 12.1
  }

  # sink drains: ifn track low, ifp track high
  set ifn_k {5.9 7.5}
  set ifp_k {8.0 9.5}
  foreach track [list $ifn_k $ifp_k] {
    madder::c::rect m3 [expr {$at(c_kpa) - 0.1}] [lindex $track 0] [expr {$at(c_kpb) + 9.2}] [lindex $track 1]
  }
  foreach {inst track} [list c_kpa $ifp_k c_kna $ifn_k c_knb $ifn_k c_kpb $ifp_k] {
    set i 0
    foreach xc [madder::c::stripes $at($inst) 10] {
      if {$i % 2 == 0} {
        madder::c::tap_stripe $xc [expr {[lindex $track 0] + 0.2}] [expr {[lindex $track 1] - 0.2}]
      }
      incr i
    }
  }

  # vbs: gate bars joined on metal1, fed on metal2 from the left pin
  madder::c::rect m1 [expr {$at(c_kpa) + 0.15}] 9.82 [expr {$at(c_kpb) + 8.95}] 10.9
  madder::c::via m1 m2 [expr {$at(c_kpa) + 0.15}] 10.1 [expr {$at(c_kpa) + 1.15}] 10.8
  madder::c::rect m2 1.5 10.0 [expr {$at(c_kpa) + 1.25}] 11.0
  madder::c::via m2 m3 1.6 9.2 2.8 10.8
  madder::c::rect m3 0 9 3.0 11

  # tie row between the sink and follower rows
  madder::c::tap [expr {$kx + 0.1}] 12.0 [expr {$kx + 45.42}] 13.4

  # follower row, ABBA with dummies: fpa fna fnb fpb
  set fy 14.5
  set fx [expr {$axis - 9.56}]
  set followers [list c_fd1 1 $fx \
                      c_fpa 3 [expr {$fx + 2.18}] \
                      c_fna 3 [expr {$fx + 6.12}] \
                      c_fnb 3 [expr {$fx + 10.06}] \
                      c_fpb 3 [expr {$fx + 14.0}] \
                      c_fd2 1 [expr {$fx + 17.94}]]
  foreach {inst nf x} $followers {
    madder::c::dev $inst sg13_lv_nmos $x $fy w 10 nf $nf {*}$mos
    set at($inst) $x
  }

  # follower dummies on vss through the tie row
  foreach inst {c_fd1 c_fd2} {
    foreach xc [madder::c::stripes $at($inst) 1] {
      madder::c::rect m1 [expr {$xc - 0.15}] 13.4 [expr {$xc + 0.15}] 14.85
    }
    madder::c::rect m1 $at($inst) 24.5 [expr {$at($inst) + 1.18}] 25.1
  }

  # follower tracks: vdd on the drains, ifp and ifn on the sources
  # vdd is 3 um for both sides' 2 mA, ifp and ifn 1.8 um for 1 mA each
  set vdd_f {15.0 18.0}
  set ifp_f {18.6 20.4}
  set ifn_f {21.0 22.8}
  set left [expr {$at(c_fpa) - 0.1}]
  madder::c::rect m3 $left [lindex $vdd_f 0] 66.1 [lindex $vdd_f 1]
  madder::c::rect m3 $left [lindex $ifp_f 0] [expr {$axis + 12.9}] [lindex $ifp_f 1]
  madder::c::rect m3 $left [lindex $ifn_f 0] [expr {$axis + 16.4}] [lindex $ifn_f 1]
  foreach {inst track} [list c_fpa $ifp_f c_fna $ifn_f c_fnb $ifn_f c_fpb $ifp_f] {
    set i 0
    foreach xc [madder::c::stripes $at($inst) 3] {
      if {$i % 2 == 0} {
        madder::c::tap_stripe $xc [expr {[lindex $vdd_f 0] + 0.2}] [expr {[lindex $vdd_f 1] - 0.2}]
      } else {
        madder::c::tap_stripe $xc [expr {[lindex $track 0] + 0.2}] [expr {[lindex $track 1] - 0.2}]
      }
      incr i
    }
  }

  # follower gates: gp line low, gn line high, both across the row
  foreach {inst top} {c_fpa 26.5 c_fna 27.9 c_fnb 27.9 c_fpb 26.5} {
    set xc [expr {$at($inst) + 1.47}]
    madder::c::rect m1 [expr {$xc - 0.3}] 24.82 [expr {$xc + 0.3}] $top
    madder::c::via m1 m2 [expr {$xc - 0.2}] [expr {$top - 0.8}] [expr {$xc + 0.2}] [expr {$top - 0.2}]
  }
  madder::c::rect m2 [expr {$axis - 6.31}] 25.6 [expr {$axis + 6.31}] 26.4
  madder::c::rect m2 [expr {$axis - 6.31}] 27.0 [expr {$axis + 6.31}] 27.8

  # ifp and ifn up from both rows on metal4, out to the right edge on metal3
  set ifp_x [expr {$axis + 11.2}]
  set ifn_x [expr {$axis + 14.7}]
  madder::c::rect m4 [expr {$ifp_x - 0.1}] 8.0 [expr {$ifp_x + 1.7}] 40.0
  madder::c::rect m4 [expr {$ifn_x - 0.1}] 6.0 [expr {$ifn_x + 1.7}] 63.0
  madder::c::via m3 m4 $ifp_x 8.1 [expr {$ifp_x + 1.6}] 9.4
  madder::c::via m3 m4 $ifp_x 18.7 [expr {$ifp_x + 1.6}] 20.3
  madder::c::via m3 m4 $ifp_x 38.1 [expr {$ifp_x + 1.6}] 39.9
  madder::c::via m3 m4 $ifn_x 6.0 [expr {$ifn_x + 1.6}] 7.4
  madder::c::via m3 m4 $ifn_x 21.1 [expr {$ifn_x + 1.6}] 22.7
  madder::c::via m3 m4 $ifn_x 61.1 [expr {$ifn_x + 1.6}] 62.9
  madder::c::rect m3 [expr {$ifp_x - 0.1}] 38.0 $width 40.0
  madder::c::rect m3 [expr {$ifn_x - 0.1}] 61.0 $width 63.0

  # vdd strap down the right side to the follower drains and the resistors
  # 4 um of metal1 and metal2 keep the drop under 5 mV at 2 mA
  madder::c::rect m1 62.5 15.1 66.5 175
  madder::c::rect m2 62.5 15.1 66.5 175
  madder::c::via m1 m3 63.0 15.2 66.0 17.8
  madder::c::rect m2 [expr {$axis - 5.9}] 34.9 66.5 36.2

  # gate resistors, side by side in the same orientation, vdd end down
  set ry 35.4
  foreach {inst x} [list c_rgp [expr {$axis - 2.25}] c_rgn [expr {$axis + 1.75}]] {
    madder::c::dev $inst rppd $x $ry w 0.5 l 77 bar 0 guard 0
    set at($inst) $x
  }

  # coupling caps: p column left of the axis, n column its mirror image
  set xp [expr {$axis - 30.2}]
  set xn [expr {$axis + 3.0}]
  foreach {inst x y} [list c_cap2 $xp 118.5 c_cap1 $xp 147.7 c_can2 $xn 118.5 c_can1 $xn 147.7] {
    madder::c::dev $inst cap_cmim $x $y w 26 l 26
  }
  foreach x [list $xp $xn] {
    # bottom plates joined on metal5, top plates on topmetal1
    madder::c::rect m5 $x 145.6 [expr {$x + 27.2}] 147.8
    madder::c::rect m6 [expr {$x + 11.6}] 144.8 [expr {$x + 15.6}] 148.6
  }

  # outp and outn onto the bottom plates
  madder::c::rect m3 0 120 2.5 122
  madder::c::via m3 m5 1.2 120.1 2.4 121.9
  madder::c::rect m5 1.1 120 [expr {$xp + 0.2}] 122
  madder::c::rect m3 0 130 [expr {$axis + 2.3}] 132
  madder::c::via m3 m5 [expr {$axis + 0.8}] 130.1 [expr {$axis + 2.2}] 131.9
  madder::c::rect m5 [expr {$axis + 0.7}] 130 [expr {$xn + 0.2}] 132

  # gp and gn: top plate tab, topvia1 onto a metal5 island, down on metal3
  # The island sits 1 um below the bottom plate, clear of it on metal5.
  foreach {net sign gateline} {gp -1 26.0 gn 1 27.4} {
    set xi [expr {$axis + $sign * 5.3}]
    madder::c::rect m6 [expr {$xi - 1.5}] 114.5 [expr {$xi + 1.5}] 119.6
    madder::c::rect m5 [expr {$xi - 1.5}] 114.5 [expr {$xi + 1.5}] 117.5
    madder::c::rect via5 [expr {$xi - 0.9}] 115.1 [expr {$xi + 0.9}] 116.9
    madder::c::via m3 m5 [expr {$xi - 1.1}] 114.9 [expr {$xi + 1.1}] 117.1
    madder::c::rect m3 [expr {$xi - 0.3}] [expr {$gateline - 0.4}] [expr {$xi + 0.3}] 115.0
    madder::c::via m2 m3 [expr {$xi - 0.2}] [expr {$gateline - 0.3}] [expr {$xi + 0.2}] [expr {$gateline + 0.3}]
    set xr $at(c_r$net)
    madder::c::via m2 m3 [expr {$xr + 0.1}] [expr {$ry + 77.52}] [expr {$xr + 0.4}] [expr {$ry + 77.82}]
    if {$sign < 0} {
      madder::c::rect m3 [expr {$xi - 0.3}] [expr {$ry + 77.42}] [expr {$xr + 0.5}] [expr {$ry + 77.92}]
    } else {
      madder::c::rect m3 $xr [expr {$ry + 77.42}] [expr {$xi + 0.3}] [expr {$ry + 77.92}]
    }
    set probe($net) [madder::c::pin m3 [expr {$xi - 0.3}] 70 [expr {$xi + 0.3}] 72]
  }

  return [dict create \
    bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + 180}]] \
    pins [dict create \
      vdd [madder::c::pin m2 0 175 $width 180] \
      vss [madder::c::pin m2 0 0 $width 5] \
      vbs [madder::c::pin m3 0 9 3.0 11] \
      outp [madder::c::pin m3 0 120 2.5 122] \
      outn [madder::c::pin m3 0 130 2.5 132] \
      gp $probe(gp) \
      gn $probe(gn) \
      ifp [madder::c::pin m3 [expr {$width - 2}] 38 $width 40] \
      ifn [madder::c::pin m3 [expr {$width - 2}] 61 $width 63]]]
}
