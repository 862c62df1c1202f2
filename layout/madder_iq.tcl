# madder_iq: the quadrature mixer, drawn with the kit's Magic generators and wired by hand

namespace eval madder_iq [list source [file join [file dirname [info script]] draw.tcl]]

# M1's row, left to right: I and Q units split five and five, both centroids on Mref (M)
set madder_iq::row_order {I Q I Q Q M I I Q Q I}

# rails of a region: vss with its substrate tie, vdd, both on metal1 and metal2
proc madder_iq::rails {width height} {
  foreach {bottom top} [list 0 5 [expr {$height - 5}] $height] {
    madder_iq::rect m1 0 $bottom $width $top
    madder_iq::rect m2 0 $bottom $width $top
    madder_iq::via m1 m2 0.5 [expr {$bottom + 0.6}] [expr {$width - 0.5}] [expr {$top - 0.6}]
  }
  madder_iq::rect ptap 0.3 0.5 [expr {$width - 0.3}] 2.2
  madder_iq::rect ptapc 0.4 0.6 [expr {$width - 0.4}] 2.1
}

# region B: one channel's switching pair, Cf and the range switch

proc madder_iq::draw_b {x0 y0} {
  madder_iq::at $x0 $y0
  set width 100.0

  # switching pair, ABBA with a dummy at each end; the tail band meets the centre's
  set yd 35.2
  set pair {b_dpl 23.22 b_swpa 25.54 b_swna 31.43 b_swnb 37.32 b_swpb 43.21 b_dpr 49.10}
  foreach {inst x} $pair {
    if {[string match b_dp* $inst]} {
      madder_iq::dev $inst sg13_lv_nmos $x $yd w 5 l 0.13 nf 2 topc 0 viasrc 0 viadrn 0 viagate 0
      madder_iq::rect m1 [expr {$x + 0.02}] [expr {$yd - 3.9}] [expr {$x + 1.3}] [expr {$yd + 0.6}]
    } else {
      # drains leave on metal1 over the top, as madder's, to keep metal2 off the tail
      madder_iq::dev $inst sg13_lv_nmos $x $yd w 5 l 0.13 nf 9 topc 0 viasrc 0 viadrn 0 viagate 0
      for {set k 0} {$k <= 9} {incr k} {
        set xs [expr {$x + 0.05 + 0.51 * $k}]
        if {$k % 2 == 0} {
          madder_iq::rect via1 $xs [expr {$yd + 0.7}] [expr {$xs + 0.2}] [expr {$yd + 4.5}]
          madder_iq::rect via2 $xs [expr {$yd + 0.7}] [expr {$xs + 0.2}] [expr {$yd + 4.5}]
          madder_iq::rect m2 $xs [expr {$yd + 0.6}] [expr {$xs + 0.2}] [expr {$yd + 4.6}]
        } else {
          madder_iq::rect m1 [expr {$xs - 0.03}] [expr {$yd + 5.2}] [expr {$xs + 0.23}] [expr {$yd + 7.0}]
        }
      }
    }
  }

  # gate bars: lon joins the inner halves directly
  set gy1 [expr {$yd - 1.5}]
  set gy2 [expr {$yd + 0.23}]
  madder_iq::rect m1 25.815 $gy1 30.155 $gy2
  madder_iq::rect m1 31.705 $gy1 41.935 $gy2
  madder_iq::rect m1 43.485 $gy1 47.825 $gy2

  # lop and lon from the bottom edge, mirror images about the pair's centre
  set centre 36.82
  set lop [expr {$centre - 7.0}]
  set lon [expr {$centre + 3.0}]
  madder_iq::rect m3 $lop 0 [expr {$lop + 4.0}] [expr {$yd - 0.5}]
  madder_iq::rect m3 $lon 0 [expr {$lon + 4.0}] [expr {$yd - 0.5}]
  madder_iq::via m3 m4 [expr {$lop + 0.2}] [expr {$yd - 1.3}] [expr {$lop + 3.8}] [expr {$yd - 0.7}]
  madder_iq::rect m4 25.9 $gy1 47.7 [expr {$yd - 0.5}]
  madder_iq::via m1 m4 26.0 [expr {$yd - 1.3}] 29.0 [expr {$yd - 0.7}]
  madder_iq::via m1 m4 44.6 [expr {$yd - 1.3}] 47.6 [expr {$yd - 0.7}]
  madder_iq::via m1 m3 [expr {$lon + 0.2}] [expr {$yd - 1.3}] [expr {$lon + 1.5}] [expr {$yd - 0.7}]

  # substrate ties below the pair, down to the rail between the LO lines
  madder_iq::rect ptap 23.2 [expr {$yd - 4.4}] 50.8 [expr {$yd - 3.4}]
  madder_iq::rect ptapc 23.4 [expr {$yd - 4.2}] 50.6 [expr {$yd - 3.6}]
  madder_iq::rect m1 23.2 [expr {$yd - 4.4}] 50.8 [expr {$yd - 3.4}]
  madder_iq::rect m2 [expr {$centre - 1.0}] 3 [expr {$centre + 1.0}] [expr {$yd - 3.4}]
  madder_iq::via m1 m2 [expr {$centre - 0.8}] [expr {$yd - 4.2}] [expr {$centre + 0.8}] [expr {$yd - 3.6}]

  # tail, straight in from the left edge
  madder_iq::rect m3 0 [expr {$yd + 0.6}] 48.3 [expr {$yd + 4.6}]

  # drain collectors: outn across the inner halves, outp up from the outer ones
  set cy1 [expr {$yd + 5.6}]
  set cy2 [expr {$yd + 7.0}]
  madder_iq::rect m1 26.07 $cy1 30.41 $cy2
  madder_iq::rect m1 31.96 $cy1 42.19 $cy2
  madder_iq::rect m1 43.74 $cy1 48.08 $cy2
  set py1 [expr {$yd + 9.1}]
  set py2 [expr {$yd + 11.1}]
  foreach x {26.5 44.6} {
    madder_iq::rect m1 $x $cy2 [expr {$x + 3.0}] $py2
    madder_iq::via m1 m3 [expr {$x + 0.2}] [expr {$py1 + 0.2}] [expr {$x + 2.8}] [expr {$py2 - 0.2}]
  }

  # outp: metal3 bar, up the left edge to the resistors and up to the buffer
  madder_iq::rect m3 2.4 $py1 72.0 $py2
  madder_iq::rect m3 2.4 $py1 3.6 196.0
  madder_iq::rect m3 70.5 $py1 72.0 122.0
  madder_iq::rect m3 70.5 120.0 $width 122.0

  # outn: metal4 bus over both outer collectors, up the left edge and up to the buffer
  madder_iq::via m1 m4 [expr {$centre - 1.0}] [expr {$cy1 + 0.2}] [expr {$centre + 1.0}] [expr {$cy2 - 0.2}]
  madder_iq::rect m4 4.4 $cy1 76.5 $cy2
  madder_iq::rect m4 4.4 $cy1 5.0 207.4
  madder_iq::rect m4 75.0 $cy1 76.5 132.0
  madder_iq::via m3 m4 75.1 130.2 76.4 131.8
  madder_iq::rect m3 75.0 130.0 $width 132.0

  # filter caps beside the risers, top plates on TopMetal1
  set cy 56.0
  madder_iq::dev b_cfp cap_cmim 50.0 $cy w 17.5 l 17.5
  madder_iq::dev b_cfn cap_cmim 78.5 $cy w 17.5 l 17.5
  madder_iq::rect m6 66.0 [expr {$cy + 7.0}] 72.3 [expr {$cy + 11.0}]
  madder_iq::rect via5 70.6 [expr {$cy + 7.4}] 71.9 [expr {$cy + 10.6}]
  madder_iq::via m3 m5 70.7 [expr {$cy + 7.5}] 71.8 [expr {$cy + 10.5}]
  madder_iq::rect m6 74.7 [expr {$cy + 7.0}] 80.0 [expr {$cy + 11.0}]
  madder_iq::rect via5 75.1 [expr {$cy + 7.4}] 76.4 [expr {$cy + 10.6}]
  madder_iq::via m4 m5 75.2 [expr {$cy + 7.5}] 76.3 [expr {$cy + 10.5}]

  # bottom plates to vdd
  foreach x {52.0 85.0} {
    madder_iq::rect m5 $x [expr {$cy + 17.0}] [expr {$x + 4.0}] 179.5
    madder_iq::via m2 m5 [expr {$x + 0.2}] 175.5 [expr {$x + 3.8}] 179.5
  }

  # range switch: Msp and Msn in one NWell, the tie between them
  set yp 164.5
  madder_iq::rect nwell 8.7 164.4 22.3 173.5
  madder_iq::rect ntap 15.0 165.3 16.0 172.5
  madder_iq::rect ntapc 15.1 165.5 15.9 172.3
  madder_iq::rect m1 15.0 165.3 16.0 175
  madder_iq::rect m1 9.5 163.5 21.5 [expr {$yp + 0.23}]
  foreach {inst x} {b_msp 9.0 b_msn 17.0} {
    madder_iq::dev $inst sg13_lv_pmos $x $yp w 8 l 0.13 nf 4 topc 0 viagate 0
    for {set k 0} {$k <= 4} {incr k} {
      set xs [expr {$x + 0.36 + 0.51 * $k}]
      if {$k % 2 == 0} {
        madder_iq::rect m2 $xs [expr {$yp + 8.2}] [expr {$xs + 0.2}] 175
      } else {
        madder_iq::rect via2 $xs 165.6 [expr {$xs + 0.2}] 171.4
      }
    }
  }

  # xp and xn: drain plates, up over the vdd rail to the ends of R2
  madder_iq::rect m3 5.6 165.5 12.2 171.5
  madder_iq::rect m3 5.6 165.5 6.0 181.6
  madder_iq::rect m3 6.5 172.5 20.2 173.3
  madder_iq::rect m3 17.2 165.5 20.2 173.3
  madder_iq::rect m3 6.5 172.5 6.9 181.6
  madder_iq::via m2 m3 5.6 180.9 6.0 181.5
  madder_iq::via m2 m3 6.5 180.9 6.9 181.5

  # rng: metal4 in from the left edge, up the side, onto the switch gates
  madder_iq::rect m4 0 13.0 2.0 15.0
  madder_iq::rect m4 0.5 13.0 2.0 163.0
  madder_iq::via m1 m4 0.6 162.1 1.9 162.9
  madder_iq::rect m1 0.5 162.0 16.0 163.0
  madder_iq::rect m1 15.0 162.0 16.0 164.0

  # vbs on metal4 under the region, to the buffer
  madder_iq::rect m4 0 8.0 [expr {$width + 12.0 + 3.0}] 12.0

  set pins {}
  foreach {net layer x1 y1 x2 y2} [list \
      lop m3 $lop 0 [expr {$lop + 4.0}] 5 \
      lon m3 $lon 0 [expr {$lon + 4.0}] 5 \
      rng m4 0 13.0 2.0 15.0 \
      vbs m4 0 8.0 2.0 12.0 \
      tail m3 0 [expr {$yd + 0.6}] 5 [expr {$yd + 4.6}] \
      outp m3 [expr {$width - 4}] 120 $width 122 \
      outn m3 [expr {$width - 4}] 130 $width 132] {
    dict set pins $net [madder_iq::pin $layer $x1 $y1 $x2 $y2]
  }
  return [dict create width $width pins $pins]
}

# the load resistors: RL and R2 as straight strips across the channel, ABBA about RL

proc madder_iq::draw_band {x0 y0} {
  madder_iq::at $x0 $y0

  # R2: six strips a side, each short by its heads' share of the one-strip value
  set l2 165.57
  set lrl 158.4
  set x 7.5
  set right [expr {$x + $l2 + 0.4}]
  madder_iq::rect poly $x 184.0 [expr {$x + $l2 + 0.7}] 184.5
  madder_iq::rect poly $x 208.4 [expr {$x + $l2 + 0.7}] 208.9
  foreach {side y1} {p 185.3 n 200.1} {
    for {set j 1} {$j <= 6} {incr j} {
      set y [expr {$y1 + 1.3 * ($j - 1)}]
      madder_iq::turned b_r2${side}$j rsil $x $y w 0.5 l $l2 bar 0 guard 0 vias 0
      set row($side$j) $y
    }
    # links: right ends after odd strips, left ends after even ones
    for {set j 1} {$j < 6} {incr j} {
      set ya [expr {$row($side$j) + 0.02}]
      set yb [expr {$row($side[expr {$j + 1}]) + 0.48}]
      if {$j % 2} {
        madder_iq::rect m1 $right $ya [expr {$right + 0.3}] $yb
      } else {
        madder_iq::rect m1 $x $ya [expr {$x + 0.3}] $yb
      }
    }
  }

  # RL, one strip a side, vdd at the right end
  foreach {side y} {p 193.8 n 196.6} {
    madder_iq::turned b_rl$side rsil $x $y w 2 l $lrl bar 0 guard 0 vias 0
    set rl($side) $y
    set xr [expr {$x + $lrl + 0.4}]
    madder_iq::rect m1 $xr [expr {$y + 0.05}] 175.0 [expr {$y + 1.95}]
  }

  # left ends: outp (metal3) and outn (metal4) risers, xp and xn down to the switch
  madder_iq::rect m1 2.3 [expr {$row(p1) + 0.02}] [expr {$x + 0.3}] [expr {$row(p1) + 0.48}]
  madder_iq::via m1 m3 2.5 [expr {$row(p1) + 0.05}] 3.5 [expr {$row(p1) + 0.45}]
  madder_iq::rect m1 2.3 [expr {$rl(p) + 0.05}] [expr {$x + 0.3}] [expr {$rl(p) + 1.95}]
  madder_iq::via m1 m3 2.5 [expr {$rl(p) + 0.3}] 3.5 [expr {$rl(p) + 1.7}]
  madder_iq::rect m1 4.3 [expr {$rl(n) + 0.05}] [expr {$x + 0.3}] [expr {$rl(n) + 1.95}]
  madder_iq::via m1 m4 4.5 [expr {$rl(n) + 0.3}] 4.9 [expr {$rl(n) + 1.7}]
  madder_iq::rect m1 4.3 [expr {$row(n1) + 0.02}] [expr {$x + 0.3}] [expr {$row(n1) + 0.48}]
  madder_iq::via m1 m4 4.5 [expr {$row(n1) + 0.05}] 4.9 [expr {$row(n1) + 0.45}]
  madder_iq::rect m1 5.5 [expr {$row(p6) + 0.02}] [expr {$x + 0.3}] [expr {$row(p6) + 0.48}]
  madder_iq::via m1 m2 5.6 [expr {$row(p6) + 0.1}] 6.0 [expr {$row(p6) + 0.4}]
  madder_iq::rect m2 5.5 181.5 6.1 [expr {$row(p6) + 0.5}]
  madder_iq::rect m1 6.4 [expr {$row(n6) + 0.02}] [expr {$x + 0.3}] [expr {$row(n6) + 0.48}]
  madder_iq::via m1 m2 6.5 [expr {$row(n6) + 0.1}] 6.9 [expr {$row(n6) + 0.4}]
  madder_iq::rect m2 6.4 181.5 7.0 [expr {$row(n6) + 0.5}]
}

# region C: the IF buffer, madder's at the half-width followers and sinks

# substrate tie: ptap with its contact row under metal1
proc madder_iq::tap {x1 y1 x2 y2} {
  madder_iq::rect ptap $x1 $y1 $x2 $y2
  madder_iq::rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
  madder_iq::rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# source/drain stripe centres of a generator MOS at l 0.5 (finger pitch 0.88 um)
proc madder_iq::stripes {x nf} {
  set centres {}
  for {set i 0} {$i <= $nf} {incr i} {
    lappend centres [expr {$x + 0.15 + 0.88 * $i}]
  }
  return $centres
}

proc madder_iq::draw_c {x0 y0} {
  madder_iq::at $x0 $y0
  set width 67.0
  set axis 33.7
  set mos {l 0.5 conn_gates 1 viagate 0 botc 0}

  # sink row, ABBA with dummies: kpa kna knb kpb (7, 7, 6 and 6 fingers)
  set ky 5.5
  set kx [expr {$axis - 16.6}]
  set sinks [list c_kd1 2 $kx \
                  c_kpa 7 [expr {$kx + 3.06}] \
                  c_kna 7 [expr {$kx + 10.52}] \
                  c_knb 6 [expr {$kx + 17.98}] \
                  c_kpb 6 [expr {$kx + 24.56}] \
                  c_kd2 2 [expr {$kx + 31.14}]]
  foreach {inst nf x} $sinks {
    madder_iq::dev $inst sg13_lv_nmos $x $ky w 4 nf $nf {*}$mos
    set at($inst) $x
    set fingers($inst) $nf
  }

  # sink sources straight down into the vss rail
  foreach inst {c_kpa c_kna c_knb c_kpb} {
    set i 0
    foreach xc [madder_iq::stripes $at($inst) $fingers($inst)] {
      if {$i % 2} {
        madder_iq::rect m1 [expr {$xc - 0.15}] 4.9 [expr {$xc + 0.15}] 5.8
      }
      incr i
    }
  }

  # sink dummies: every stripe and the gate on vss, and up to the tie row
  foreach inst {c_kd1 c_kd2} {
    foreach xc [madder_iq::stripes $at($inst) 2] {
      madder_iq::rect m1 [expr {$xc - 0.15}] 4.9 [expr {$xc + 0.15}] 5.8
    }
    madder_iq::rect m1 $at($inst) 9.5 [expr {$at($inst) + 2.06}] 12.1
  }

  # sink drains: ifn track low, ifp track high
  set ifn_k {5.9 7.5}
  set ifp_k {8.0 9.5}
  set kright [expr {$at(c_kpb) + 0.3 + 0.88 * 6}]
  foreach {track end} [list $ifn_k [expr {$axis + 16.5}] $ifp_k [expr {$kright + 0.1}]] {
    madder_iq::rect m3 [expr {$at(c_kpa) - 0.1}] [lindex $track 0] $end [lindex $track 1]
  }
  foreach {inst track} [list c_kpa $ifp_k c_kna $ifn_k c_knb $ifn_k c_kpb $ifp_k] {
    set i 0
    foreach xc [madder_iq::stripes $at($inst) $fingers($inst)] {
      if {$i % 2 == 0} {
        madder_iq::via m2 m3 [expr {$xc - 0.1}] [expr {[lindex $track 0] + 0.2}] [expr {$xc + 0.1}] [expr {[lindex $track 1] - 0.2}]
      }
      incr i
    }
  }

  # vbs: gate bars joined on metal1, fed on metal2 from the left, metal4 from region B
  madder_iq::rect m1 [expr {$at(c_kpa) + 0.15}] 9.82 [expr {$kright - 0.15}] 10.9
  madder_iq::via m1 m2 [expr {$at(c_kpa) + 0.15}] 10.1 [expr {$at(c_kpa) + 1.15}] 10.8
  madder_iq::rect m2 1.5 10.0 [expr {$at(c_kpa) + 1.25}] 11.0
  madder_iq::via m2 m4 1.6 10.1 2.8 10.9
  madder_iq::rect m4 0 8.0 3.0 12.0

  # tie row between the sink and follower rows
  madder_iq::tap [expr {$kx + 0.1}] 12.0 [expr {$kx + 33.1}] 13.4

  # follower row, ABBA with dummies: fpa fna fnb fpb
  set fy 14.5
  set fx [expr {$axis - 7.8}]
  set followers [list c_fd1 1 $fx \
                      c_fpa 2 [expr {$fx + 2.18}] \
                      c_fna 2 [expr {$fx + 5.24}] \
                      c_fnb 2 [expr {$fx + 8.30}] \
                      c_fpb 2 [expr {$fx + 11.36}] \
                      c_fd2 1 [expr {$fx + 14.42}]]
  foreach {inst nf x} $followers {
    madder_iq::dev $inst sg13_lv_nmos $x $fy w 10 nf $nf {*}$mos
    set at($inst) $x
  }

  # follower dummies on vss through the tie row
  foreach inst {c_fd1 c_fd2} {
    foreach xc [madder_iq::stripes $at($inst) 1] {
      madder_iq::rect m1 [expr {$xc - 0.15}] 13.4 [expr {$xc + 0.15}] 14.85
    }
    madder_iq::rect m1 $at($inst) 24.5 [expr {$at($inst) + 1.18}] 25.1
  }

  # follower tracks: vdd on the drains, ifp and ifn on the sources
  set vdd_f {15.0 18.0}
  set ifp_f {18.6 20.4}
  set ifn_f {21.0 22.8}
  set left [expr {$at(c_fpa) - 0.1}]
  madder_iq::rect m3 $left [lindex $vdd_f 0] 66.1 [lindex $vdd_f 1]
  madder_iq::rect m3 $left [lindex $ifp_f 0] [expr {$axis + 12.9}] [lindex $ifp_f 1]
  madder_iq::rect m3 $left [lindex $ifn_f 0] [expr {$axis + 16.4}] [lindex $ifn_f 1]
  foreach {inst track} [list c_fpa $ifp_f c_fna $ifn_f c_fnb $ifn_f c_fpb $ifp_f] {
    set i 0
    foreach xc [madder_iq::stripes $at($inst) 2] {
      if {$i % 2 == 0} {
        set t $vdd_f
      } else {
        set t $track
      }
      madder_iq::via m2 m3 [expr {$xc - 0.1}] [expr {[lindex $t 0] + 0.2}] [expr {$xc + 0.1}] [expr {[lindex $t 1] - 0.2}]
      incr i
    }
  }

  # follower gates: gp line low, gn line high, both across the row
  foreach {inst top} {c_fpa 26.5 c_fna 27.9 c_fnb 27.9 c_fpb 26.5} {
    set xc [expr {$at($inst) + 1.03}]
    madder_iq::rect m1 [expr {$xc - 0.3}] 24.82 [expr {$xc + 0.3}] $top
    madder_iq::via m1 m2 [expr {$xc - 0.2}] [expr {$top - 0.8}] [expr {$xc + 0.2}] [expr {$top - 0.2}]
  }
  madder_iq::rect m2 [expr {$axis - 6.31}] 25.6 [expr {$axis + 6.31}] 26.4
  madder_iq::rect m2 [expr {$axis - 6.31}] 27.0 [expr {$axis + 6.31}] 27.8

  # ifp and ifn up from both rows on metal4, out to the right edge on metal3
  set ifp_x [expr {$axis + 11.2}]
  set ifn_x [expr {$axis + 14.7}]
  madder_iq::rect m4 [expr {$ifp_x - 0.1}] 8.0 [expr {$ifp_x + 1.7}] 40.0
  madder_iq::rect m4 [expr {$ifn_x - 0.1}] 6.0 [expr {$ifn_x + 1.7}] 63.0
  madder_iq::via m3 m4 $ifp_x 8.1 [expr {$ifp_x + 1.6}] 9.4
  madder_iq::via m3 m4 $ifp_x 18.7 [expr {$ifp_x + 1.6}] 20.3
  madder_iq::via m3 m4 $ifp_x 38.1 [expr {$ifp_x + 1.6}] 39.9
  madder_iq::via m3 m4 $ifn_x 6.0 [expr {$ifn_x + 1.6}] 7.4
  madder_iq::via m3 m4 $ifn_x 21.1 [expr {$ifn_x + 1.6}] 22.7
  madder_iq::via m3 m4 $ifn_x 61.1 [expr {$ifn_x + 1.6}] 62.9
  madder_iq::rect m3 [expr {$ifp_x - 0.1}] 38.0 $width 40.0
  madder_iq::rect m3 [expr {$ifn_x - 0.1}] 61.0 $width 63.0

  # vdd strap down the right side to the follower drains, the resistors and the top rail
  madder_iq::rect m1 62.5 15.1 66.5 220
  madder_iq::rect m2 62.5 15.1 66.5 220
  madder_iq::via m1 m3 63.0 15.2 66.0 17.8
  madder_iq::rect m2 [expr {$axis - 5.9}] 34.9 66.5 36.2

  # gate resistors, side by side in the same orientation, vdd end down
  set ry 35.4
  foreach {inst x} [list c_rgp [expr {$axis - 2.25}] c_rgn [expr {$axis + 1.75}]] {
    madder_iq::dev $inst rppd $x $ry w 0.5 l 77 bar 0 guard 0
    set at($inst) $x
  }

  # coupling caps: p column left of the axis, n column its mirror image
  set xp [expr {$axis - 30.2}]
  set xn [expr {$axis + 3.0}]
  foreach {inst x y} [list c_cap2 $xp 118.5 c_cap1 $xp 147.7 c_can2 $xn 118.5 c_can1 $xn 147.7] {
    madder_iq::dev $inst cap_cmim $x $y w 26 l 26
  }
  foreach x [list $xp $xn] {
    madder_iq::rect m5 $x 145.6 [expr {$x + 27.2}] 147.8
    madder_iq::rect m6 [expr {$x + 11.6}] 144.8 [expr {$x + 15.6}] 148.6
  }

  # outp and outn onto the bottom plates
  madder_iq::rect m3 0 120 2.5 122
  madder_iq::via m3 m5 1.2 120.1 2.4 121.9
  madder_iq::rect m5 1.1 120 [expr {$xp + 0.2}] 122
  madder_iq::rect m3 0 130 [expr {$axis + 2.3}] 132
  madder_iq::via m3 m5 [expr {$axis + 0.8}] 130.1 [expr {$axis + 2.2}] 131.9
  madder_iq::rect m5 [expr {$axis + 0.7}] 130 [expr {$xn + 0.2}] 132

  # gp and gn: top plate tab, topvia1 onto a metal5 island, down on metal3
  foreach {net sign gateline} {gp -1 26.0 gn 1 27.4} {
    set xi [expr {$axis + $sign * 5.3}]
    madder_iq::rect m6 [expr {$xi - 1.5}] 114.5 [expr {$xi + 1.5}] 119.6
    madder_iq::rect m5 [expr {$xi - 1.5}] 114.5 [expr {$xi + 1.5}] 117.5
    madder_iq::rect via5 [expr {$xi - 0.9}] 115.1 [expr {$xi + 0.9}] 116.9
    madder_iq::via m3 m5 [expr {$xi - 1.1}] 114.9 [expr {$xi + 1.1}] 117.1
    madder_iq::rect m3 [expr {$xi - 0.3}] [expr {$gateline - 0.4}] [expr {$xi + 0.3}] 115.0
    madder_iq::via m2 m3 [expr {$xi - 0.2}] [expr {$gateline - 0.3}] [expr {$xi + 0.2}] [expr {$gateline + 0.3}]
    set xr $at(c_r$net)
    madder_iq::via m2 m3 [expr {$xr + 0.1}] [expr {$ry + 77.52}] [expr {$xr + 0.4}] [expr {$ry + 77.82}]
    if {$sign < 0} {
      madder_iq::rect m3 [expr {$xi - 0.3}] [expr {$ry + 77.42}] [expr {$xr + 0.5}] [expr {$ry + 77.92}]
    } else {
      madder_iq::rect m3 $xr [expr {$ry + 77.42}] [expr {$xi + 0.3}] [expr {$ry + 77.92}]
    }
    set probe($net) [madder_iq::pin m3 [expr {$xi - 0.3}] 70 [expr {$xi + 0.3}] 72]
  }

  return [dict create width $width pins [dict create \
      ifp [madder_iq::pin m3 [expr {$width - 2}] 38 $width 40] \
      ifn [madder_iq::pin m3 [expr {$width - 2}] 61 $width 63] \
      gp $probe(gp) gn $probe(gn)]]
}

# one channel: pair and load (B), the buffer (C), the resistors over both
proc madder_iq::draw_channel {} {
  set height 220.0
  set B [madder_iq::draw_b 0 0]
  set xc [expr {[dict get $B width] + 12.0}]
  set C [madder_iq::draw_c $xc 0]
  set width [expr {$xc + [dict get $C width]}]
  madder_iq::at 0 0
  madder_iq::draw_band 0 0
  madder_iq::at 0 0

  # rails: vss with its tie, vdd at the top, vdd under the resistors
  madder_iq::rails $width $height
  madder_iq::rect m1 0 175 $width 180
  madder_iq::rect m2 0 175 $width 180
  madder_iq::via m1 m2 0.5 175.6 [expr {$width - 0.5}] 179.4

  # channel B-C
  madder_iq::rect m3 [dict get $B width] 120 $xc 122
  madder_iq::rect m3 [dict get $B width] 130 $xc 132

  set pins [dict merge [dict get $B pins] [dict get $C pins]]
  foreach net {outp outn} {
    dict set pins $net [madder_iq::pin m3 [dict get $B width] [expr {$net eq "outp" ? 120 : 130}] $xc [expr {$net eq "outp" ? 122 : 132}]]
  }
  return [dict create width $width height $height pins $pins]
}

# region A: input coupling, M1's row, the source switch and the bias leg
# The shared parts keep madder's coordinates, moved left by dx; Cc, Rset and the tails are new.
proc madder_iq::draw_a {x0 y0} {
  variable row_order
  set width 200.0
  set height 220.0
  set dx -17.72
  set left 17.72
  set right [expr {$left + $width}]
  madder_iq::at $x0 $y0
  madder_iq::rails $width $height
  madder_iq::at [expr {$x0 + $dx}] $y0

  set mos {topc 0 botc 1 viagate 0}
  set mosup {topc 1 botc 0 viagate 0}

  # vss trunk up the left side, to the row and bias ties
  madder_iq::rect m1 67.0 0 69.0 46.8
  madder_iq::rect m2 67.0 0 69.0 46.8
  madder_iq::via m1 m2 67.3 0.6 68.7 46.6

  # row: dummy, five M1 units, Mref, five M1 units, dummy (pitch 7.2)
  set row 31.5
  set pitch 0.68
  set span [expr {8 * $pitch}]
  set unitx {}
  for {set k 0} {$k < 11} {incr k} {
    lappend unitx [expr {79.0 + 7.2 * $k}]
  }
  set m 0
  foreach x $unitx k {0 1 2 3 4 5 6 7 8 9 10} {
    if {$k == 5} {
      # Mref gate-up, its gate and drain meeting above the row, as madder's
      madder_iq::dev a_mref sg13_lv_nmos $x [expr {$row + 0.19}] w 3.75 l 0.3 nf 8 {*}$mosup
      madder_iq::rect m1 [expr {$x + 0.3}] [expr {$row + 4.26}] [expr {$x + $span}] [expr {$row + 5.0}]
      madder_iq::rect m2 [expr {$x - 0.1}] [expr {$row - 3.0}] [expr {$x + $span + 0.4}] [expr {$row - 2.2}]
      madder_iq::via m2 m3 [expr {$x + 0.1}] [expr {$row - 2.9}] [expr {$x + $span + 0.2}] [expr {$row - 2.3}]
      madder_iq::via m1 m2 [expr {$x + 0.5}] [expr {$row + 4.55}] [expr {$x + $span - 0.24}] [expr {$row + 4.8}]
      set stub [expr {$row - 3.0}]
    } else {
      madder_iq::dev a_m1_[incr m] sg13_lv_nmos $x $row w 3.75 l 0.3 nf 8 {*}$mos
      set stub [expr {$row - 3.5}]
    }
    foreach j {0 2 4 6 8} {
      set sx [expr {$x + $pitch * $j}]
      madder_iq::rect m2 [expr {$sx - 0.1}] $stub [expr {$sx + 0.4}] [expr {$row + 0.2}]
      madder_iq::rect m2 [expr {$sx + 0.05}] [expr {$row + 0.1}] [expr {$sx + 0.25}] [expr {$row + 0.5}]
    }
    foreach j {1 3 5 7} {
      set ddx [expr {$x + $pitch * $j}]
      madder_iq::rect m2 [expr {$ddx + 0.05}] [expr {$row + 4.0}] [expr {$ddx + 0.25}] [expr {$row + 4.45}]
    }
    madder_iq::rect m2 [expr {$x - 0.1}] [expr {$row + 4.35}] [expr {$x + $span + 0.4}] [expr {$row + 6.0}]

    # drain pad to its tail: the lower band directly, the upper band by a metal2 riser
    if {$k == 5} continue
    set channel [lindex $row_order $k]
    if {($k < 5) == ($channel eq "I")} {
      madder_iq::via m2 m3 [expr {$x + 0.1}] [expr {$row + 4.65}] [expr {$x + $span + 0.2}] [expr {$row + 5.8}]
    } else {
      madder_iq::rect m2 [expr {$x + 1.9}] [expr {$row + 5.9}] [expr {$x + 3.5}] [expr {$row + 12.8}]
      madder_iq::via m2 m3 [expr {$x + 2.0}] [expr {$row + 9.1}] [expr {$x + 3.4}] [expr {$row + 12.6}]
    }
  }

  # tails: lower band I on the left and Q on the right, upper band the other way,
  # crossing over Mref (I on metal4), so that each tail has the same bands and risers
  set low1 [expr {$row + 4.3}]
  set low2 [expr {$row + 8.3}]
  set up1 [expr {$row + 8.9}]
  set up2 [expr {$row + 12.9}]
  madder_iq::rect m3 $left $low1 114.0 $low2
  madder_iq::rect m3 78.9 $up1 121.4 $up2
  madder_iq::rect m3 120.4 $low1 121.4 $up2
  madder_iq::rect m3 120.4 $low1 $right $low2
  madder_iq::rect m3 122.4 $up1 157.0 $up2
  madder_iq::via m3 m4 113.1 [expr {$low1 + 0.2}] 113.9 [expr {$low2 - 0.2}]
  madder_iq::rect m4 113.0 $low1 123.4 $low2
  madder_iq::rect m4 122.4 $low1 123.4 $up2
  madder_iq::via m3 m4 122.5 [expr {$up1 + 0.2}] 123.3 [expr {$up2 - 0.2}]

  # gate strap under the units, fed from the M4 bus in the gaps
  madder_iq::rect m1 78.4 [expr {$row - 0.9}] 157.34 [expr {$row + 0.23}]
  madder_iq::rect m4 78.4 [expr {$row - 1.4}] 157.4 [expr {$row + 0.4}]
  foreach x [lrange $unitx 0 end-1] k {0 1 2 3 4 5 6 7 8 9} {
    if {$k == 5} continue
    set gx [expr {$x + 6.47}]
    madder_iq::via m1 m4 [expr {$gx - 0.15}] [expr {$row - 0.8}] [expr {$gx + 0.15}] [expr {$row + 0.1}]
  }

  # dummies, every terminal at vss
  foreach {name x side} {a_dl 75.5 74.6 a_dr 158.6 160.66} {
    madder_iq::dev $name sg13_lv_nmos $x $row w 3.75 l 0.3 nf 2 {*}$mos
    madder_iq::rect m1 [expr {$x + 0.3}] [expr {$row - 1.9}] [expr {$x + 1.36}] [expr {$row + 0.23}]
    madder_iq::rect m1 [expr {min($x, $side)}] [expr {$row + 3.8}] [expr {max($x + 1.66, $side + 0.5)}] [expr {$row + 4.6}]
    madder_iq::rect m1 $side [expr {$row - 1.9}] [expr {$side + 0.5}] [expr {$row + 4.6}]
  }

  # substrate ties under the row
  madder_iq::rect ptap 69.6 [expr {$row - 1.9}] 161.1 [expr {$row - 1.3}]
  madder_iq::rect ptapc 69.7 [expr {$row - 1.8}] 161.0 [expr {$row - 1.4}]
  madder_iq::rect m1 67.0 [expr {$row - 1.9}] 161.16 [expr {$row - 1.3}]

  # s plate between the row and Msd
  madder_iq::rect m2 78.9 19.4 156.9 [expr {$row - 3.5}]

  # Rr across the bottom, sr at its left end
  set lrr 90.0
  madder_iq::turned a_rr rsil 70.0 6.0 w 2 l $lrr bar 0 guard 0
  madder_iq::rect m1 [expr {70.35 + $lrr}] 4.9 [expr {70.75 + $lrr}] 8.0

  # range switches: sources over Rr into the rail, drains up, gates joined at the top
  foreach {name x fingers} {a_msdr 72.5 6 a_msd 105.0 50} {
    madder_iq::dev $name sg13_lv_nmos $x 8.9 w 10 l 0.13 nf $fingers {*}$mosup
    set xr [expr {$x + 0.51 * $fingers + 0.3}]
    madder_iq::rect m1 $x 4.9 $xr 8.8
    madder_iq::rect m2 $x 4.9 $xr 8.8
    for {set j 0} {$j <= $fingers} {incr j} {
      set sx [expr {$x + 0.51 * $j}]
      if {$j % 2 == 0} {
        madder_iq::rect m1 $sx 8.7 [expr {$sx + 0.3}] 9.3
        madder_iq::rect m2 [expr {$sx + 0.05}] 8.7 [expr {$sx + 0.25}] 9.3
      } else {
        madder_iq::rect m2 [expr {$sx + 0.05}] 18.9 [expr {$sx + 0.25}] 19.6
      }
    }
    madder_iq::rect m1 [expr {$x + 0.2}] 19.22 [expr {$xr - 0.2}] 20.0
  }

  # rng: both gate straps, down to the metal4 track that runs to both channels
  madder_iq::rect m1 75.66 19.22 105.2 20.0
  madder_iq::rect m1 130.6 19.22 175.2 20.2
  madder_iq::via m1 m4 174.2 19.3 175.0 20.1
  madder_iq::rect m4 174.1 13.0 175.1 20.2
  madder_iq::rect m4 $left 13.0 $right 15.0

  # sr: Msdr drains, Rr, Mref sources and up to Mc
  madder_iq::rect m2 72.4 19.4 76.0 20.4
  madder_iq::rect m2 70.0 6.07 70.8 20.4
  madder_iq::rect m2 70.0 19.4 72.5 20.4
  madder_iq::rect m2 72.4 19.4 74.4 29.3
  madder_iq::via m2 m3 72.5 26.4 74.3 29.2
  madder_iq::rect m3 72.4 [expr {$row - 5.2}] 121.7 [expr {$row - 2.2}]
  madder_iq::via m2 m3 121.3 [expr {$row - 2.9}] 121.6 [expr {$row - 2.3}]
  madder_iq::rect m2 121.2 [expr {$row - 3.0}] 121.7 47.7

  # Rs beside Msd: s end into the plate, vss end down to the rail
  set lrs 42.4
  madder_iq::turned a_rs rsil 133.5 8.9 w 10 l $lrs bar 0 guard 0
  madder_iq::rect m2 131.8 8.97 134.3 19.6
  madder_iq::rect m1 [expr {133.6 + $lrs}] 5.0 [expr {135.0 + $lrs}] 18.83
  madder_iq::rect m2 [expr {133.6 + $lrs}] 5.0 [expr {135.0 + $lrs}] 18.83

  # bias ties and vss bus above the tails
  madder_iq::rect ptap 76.0 45.6 157.0 46.4
  madder_iq::rect ptapc 76.1 45.7 156.9 46.3
  madder_iq::rect m1 67.0 45.0 157.0 46.8

  # Cb on vbn
  madder_iq::dev a_cb cap_cmim 80.0 49.0 w 20 l 20
  madder_iq::rect m5 82.0 45.8 85.0 49.5
  madder_iq::via m1 m5 82.5 46.0 84.5 46.8
  madder_iq::rect m6 85.0 69.0 88.0 102.5
  madder_iq::rect m5 83.0 99.9 87.5 102.1
  madder_iq::rect via5 85.8 100.4 87.2 101.8
  madder_iq::via m3 m5 83.4 100.3 84.6 101.7

  # Mc: sr sources down, xc drain up, vbn gate
  madder_iq::dev a_mc sg13_lv_nmos 122.5 48.0 w 3 l 0.3 nf 2 {*}$mosup
  madder_iq::rect m1 122.5 47.1 122.8 48.4
  madder_iq::rect m1 123.86 47.1 124.16 48.4
  madder_iq::rect m1 122.5 47.1 124.16 47.7
  madder_iq::rect m2 121.2 47.1 123.1 47.7
  madder_iq::via m1 m2 122.6 47.2 123.0 47.6
  madder_iq::rect m1 122.8 51.32 125.3 52.0
  madder_iq::via m1 m3 124.6 51.4 125.1 51.9
  madder_iq::rect m3 124.5 51.3 125.2 102.0
  madder_iq::rect m2 123.23 51.0 123.44 56.5

  # Mrs: diode on vbs, source to the tie
  madder_iq::dev a_mrs sg13_lv_nmos 128.0 48.0 w 4 l 0.5 nf 1 {*}$mosup
  madder_iq::rect m1 128.88 46.5 129.18 48.4
  madder_iq::rect m1 128.0 52.32 129.18 53.0
  madder_iq::via m1 m2 128.05 52.55 128.25 52.85
  madder_iq::rect m2 128.05 52.0 128.44 67.0

  # Mp1, Mp2 in one well, fed from the vdd rail
  madder_iq::dev a_mp1 sg13_lv_pmos 122.0 56.0 w 4 l 0.5 nf 2 {*}$mos
  madder_iq::dev a_mp2 sg13_lv_pmos 127.0 56.0 w 4 l 0.5 nf 2 {*}$mos
  madder_iq::rect nwell 121.3 55.5 130.4 62.6
  madder_iq::rect ntap 121.8 61.1 129.9 62.1
  madder_iq::rect ntapc 121.9 61.2 129.8 62.0
  madder_iq::rect m1 122.6 55.3 129.1 56.23
  madder_iq::via m1 m2 123.24 55.5 123.44 55.9
  foreach x {122.31 124.07 127.31 129.07} {
    madder_iq::rect m1 $x 60.2 [expr {$x + 0.3}] 62.1
  }
  madder_iq::via m1 m2 125.6 61.3 126.4 62.0
  madder_iq::rect m2 125.5 61.2 126.5 $height

  # Cs on vbs; vbs along to the right side and down to the metal4 track
  madder_iq::dev a_cs cap_cmim 140.0 52.0 w 10 l 10
  madder_iq::rect m5 143.0 45.8 146.0 52.5
  madder_iq::via m1 m5 143.5 46.0 145.5 46.8
  madder_iq::rect m6 144.0 62.0 147.0 68.4
  madder_iq::rect m5 144.5 66.0 150.0 68.0
  madder_iq::rect via5 144.8 66.3 146.2 67.7
  madder_iq::via m2 m5 148.4 66.1 149.6 66.9
  madder_iq::rect m2 128.05 66.0 179.5 67.0
  madder_iq::rect m2 178.5 9.0 179.5 67.0
  madder_iq::via m2 m4 178.6 9.1 179.4 10.9
  madder_iq::rect m4 $left 8.0 $right 12.0

  # g: metal4 riser in the gap between the third and fourth units, up to Cc
  madder_iq::rect m4 106.7 [expr {$row - 1.4}] 107.4 104.0

  # Rb from g to vbn, beside the riser
  madder_iq::dev a_rb rppd 109.5 56.0 w 1 l 37 bar 0 guard 0
  madder_iq::rect m2 106.6 52.0 110.43 53.0
  madder_iq::rect m2 109.57 52.0 110.43 56.3
  madder_iq::via m2 m4 106.75 52.1 107.35 52.9
  madder_iq::rect m2 109.57 93.4 110.43 102.0
  madder_iq::via m2 m3 109.6 100.2 110.4 101.8

  # vbn trunk: Cb, Rb, Mref's riser, Mc and Rset
  madder_iq::rect m3 83.0 100.0 174.8 102.0
  set refx [lindex $unitx 5]
  madder_iq::rect m2 [expr {$refx + 2.4}] [expr {$row + 6.0}] [expr {$refx + 3.4}] 102.0
  madder_iq::via m2 m3 [expr {$refx + 2.5}] 100.2 [expr {$refx + 3.3}] 101.8

  # input coupling Cc, six units with one top plate, centred over the row
  set cx 70.92
  set cy 108.0
  set unit 0
  foreach j {0 1} {
    foreach i {0 1 2} {
      madder_iq::dev a_cc[incr unit] cap_cmim [expr {$cx + 31.2 * $i}] [expr {$cy + 31.2 * $j}] w 30 l 30
    }
  }
  madder_iq::rect m6 [expr {$cx + 0.8}] [expr {$cy + 0.8}] [expr {$cx + 92.8}] [expr {$cy + 61.6}]

  # g from the top plate down onto the riser
  madder_iq::rect m6 105.5 101.0 108.5 [expr {$cy + 1.5}]
  madder_iq::rect m5 105.6 101.2 108.4 104.0
  madder_iq::rect via5 106.0 101.6 108.0 103.6
  madder_iq::via m4 m5 106.8 101.7 107.3 103.5

  # rf from the top edge to the bottom plates
  madder_iq::rect m5 115.7 [expr {$cy + 61.0}] 119.7 212.0
  madder_iq::via m3 m5 116.0 209.2 119.4 211.7
  madder_iq::rect m3 115.7 209.0 119.7 $height

  # Rset: 11 straight segments in series as madder's, vbn end at the trunk, vdd end up
  madder_iq::at [expr {$x0 + $dx + 168.0}] $y0
  set length 74.74
  set top [expr {95.0 + $length + 0.7}]
  madder_iq::rect poly 2.0 95.0 4.0 $top
  madder_iq::rect poly 35.6 95.0 37.6 $top
  for {set k 1} {$k <= 11} {incr k} {
    set x [expr {2.0 + 2.8 * $k}]
    madder_iq::dev a_rset$k rsil $x 95.0 w 2 l $length bar 0 guard 0 vias 0
    if {$k < 11} {
      set xn [expr {$x + 2.8 + 1.98}]
      if {$k % 2} {
        madder_iq::rect m1 [expr {$x + 0.02}] [expr {$top - 0.255}] $xn [expr {$top + 0.4}]
      } else {
        madder_iq::rect m1 [expr {$x + 0.02}] 94.6 $xn 95.255
      }
    }
  }
  madder_iq::rect m1 4.82 93.4 6.78 95.255
  madder_iq::via m1 m3 5.0 93.6 6.6 94.4
  madder_iq::rect m3 4.8 93.5 6.8 102
  madder_iq::rect m1 32.82 [expr {$top - 0.255}] 34.78 $height
  madder_iq::at [expr {$x0 + $dx}] $y0

  set pins {}
  foreach {net layer x1 y1 x2 y2} [list \
      vdd m2 $left [expr {$height - 5}] $right $height \
      vss m2 $left 0 $right 5 \
      rf m3 115.7 209.0 119.7 $height \
      rng m4 $left 13.0 [expr {$left + 4}] 15.0 \
      vbs m4 $left 8.0 [expr {$left + 4}] 12.0 \
      g m4 78.4 [expr {$row - 1.4}] 157.4 [expr {$row + 0.4}] \
      taili m3 $left $low1 [expr {$left + 4}] $low2 \
      tailq m3 [expr {$right - 4}] $low1 $right $low2 \
      vbn m3 83.0 100.0 174.8 102.0] {
    dict set pins $net [madder_iq::pin $layer $x1 $y1 $x2 $y2]
  }
  madder_iq::at $x0 $y0
  return [dict create width $width height $height pins $pins]
}

# the channel cell, drawn once and placed twice: Q as drawn, I as its mirror image
load madder_iq_ch
set CH [madder_iq::draw_channel]
set wch [dict get $CH width]
save madder_iq_ch

cellname rename (UNNAMED) madder_iq
load madder_iq
set gap 12.0
set xa [expr {$wch + $gap}]
set A [madder_iq::draw_a $xa 0]
set xq [expr {$xa + [dict get $A width] + $gap}]
madder_iq::at 0 0

# place the channel cell with its lower-left at x; mirror flips it left to right
proc madder_iq::place {name x mirror} {
  box values 0 0 0 0
  getcell madder_iq_ch
  identify $name
  select cell $name
  if {$mirror} {
    sideways
  }
  lassign [box values] a b
  move [expr {$x - $a}]um [expr {-$b}]um
  select clear
}
madder_iq::place ch_i 0 1
madder_iq::place ch_q $xq 0

# a channel pin in the top cell's microns: the Q cell moved, the I cell mirrored
proc madder_iq::chpin {side net} {
  upvar #0 CH ch wch wch xq xq
  lassign [dict get $ch pins $net] layer x1 y1 x2 y2
  if {$side eq "i"} {
    return [list $layer [expr {$wch - $x2}] $y1 [expr {$wch - $x1}] $y2]
  }
  return [list $layer [expr {$xq + $x1}] $y1 [expr {$xq + $x2}] $y2]
}

# rails and tracks across the gaps
foreach {x1 x2} [list $wch $xa [expr {$xq - $gap}] $xq] {
  foreach layer {m1 m2} {
    madder_iq::rect $layer $x1 0 $x2 5
    madder_iq::rect $layer $x1 215 $x2 220
  }
  madder_iq::rect m4 $x1 8.0 $x2 12.0
  madder_iq::rect m4 $x1 13.0 $x2 15.0
  madder_iq::rect m3 $x1 35.8 $x2 39.8
}

# ports, in the subcircuit's order
set index 1
foreach {net pin} [list vdd [dict get $A pins vdd] vss [dict get $A pins vss] rf [dict get $A pins rf] \
    loip [madder_iq::chpin i lop] loin [madder_iq::chpin i lon] \
    loqp [madder_iq::chpin q lop] loqn [madder_iq::chpin q lon] rng [dict get $A pins rng] \
    ifip [madder_iq::chpin i ifp] ifin [madder_iq::chpin i ifn] \
    ifqp [madder_iq::chpin q ifp] ifqn [madder_iq::chpin q ifn]] {
  madder_iq::label $net {*}$pin $index
  incr index
}

# probed nets
foreach {net pin} [list g [dict get $A pins g] taili [dict get $A pins taili] tailq [dict get $A pins tailq] \
    vbn [dict get $A pins vbn] vbs [dict get $A pins vbs] \
    outip [madder_iq::chpin i outp] outin [madder_iq::chpin i outn] \
    outqp [madder_iq::chpin q outp] outqn [madder_iq::chpin q outn] \
    gip [madder_iq::chpin i gp] gin [madder_iq::chpin i gn] \
    gqp [madder_iq::chpin q gp] gqn [madder_iq::chpin q gn]] {
  madder_iq::label $net {*}$pin
}

# check and write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "madder_iq: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
drc check
drc catchup
set count [drc list count total]
foreach {why boxes} [drc listall why] {
  puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 5]"
}
puts "DRC count: $count"
save madder_iq
gds write [file normalize ../madder_iq.gds]
quit -noprompt
