# madder region B: switching pair, loads, range switch and Rset

namespace eval madder {
  variable b_origin {0 0}
}

# rectangle, via and device relative to the region's origin
proc madder::b_rect {layer x1 y1 x2 y2} {
  variable b_origin
  lassign $b_origin x0 y0
  rect $layer [format %.3f [expr {$x0 + $x1}]] [format %.3f [expr {$y0 + $y1}]] \
    [format %.3f [expr {$x0 + $x2}]] [format %.3f [expr {$y0 + $y2}]]
}

proc madder::b_via {from to x1 y1 x2 y2} {
  variable b_origin
  lassign $b_origin x0 y0
  via $from $to [format %.3f [expr {$x0 + $x1}]] [format %.3f [expr {$y0 + $y1}]] \
    [format %.3f [expr {$x0 + $x2}]] [format %.3f [expr {$y0 + $y2}]]
}

proc madder::b_dev {inst device x y args} {
  variable b_origin
  lassign $b_origin x0 y0
  dev $inst $device [format %.3f [expr {$x0 + $x}]] [format %.3f [expr {$y0 + $y}]] {*}$args
}

proc madder::draw_b {x0 y0} {
  variable b_origin
  set b_origin [list $x0 $y0]
  set width 92.0

  # rails
  b_rect m1 0 0 $width 5
  b_rect m2 0 0 $width 5
  b_rect via1 0.5 0.5 [expr {$width - 0.5}] 4.5
  b_rect ptap 0.5 1 [expr {$width - 0.5}] 4
  b_rect ptapc 0.7 1.2 [expr {$width - 0.7}] 3.8
  b_rect m1 0 175 $width 180
  b_rect m2 0 175 $width 180
  b_rect via1 0.5 175.5 [expr {$width - 0.5}] 179.5

  # switching pair, ABBA with a dummy at each end
  set yd 79.4
  set pair {b_dpl 23.22 b_swpa 25.54 b_swna 36.02 b_swnb 46.50 b_swpb 56.98 b_dpr 67.46}
  foreach {inst x} $pair {
    if {[string match b_dp* $inst]} {
      b_dev $inst sg13_lv_nmos $x $yd w 5 l 0.13 nf 2 topc 0 viasrc 0 viadrn 0 viagate 0
      # gates, sources and drains all to vss
      b_rect m1 [expr {$x + 0.02}] 75.5 [expr {$x + 1.3}] [expr {$yd + 0.6}]
    } else {
      # Gates are contacted at the bottom only and the drains leave on
      # metal1 over the top, so no metal2 runs beside the drains: Magic puts
      # about 0.15 fF/um on each such pair, all of it on the tail.
      b_dev $inst sg13_lv_nmos $x $yd w 5 l 0.13 nf 18 topc 0 viasrc 0 viadrn 0 viagate 0
      for {set k 0} {$k <= 18} {incr k} {
        set xs [expr {$x + 0.05 + 0.51 * $k}]
        if {$k % 2 == 0} {
          b_rect via1 $xs 80.1 [expr {$xs + 0.2}] 83.9
          b_rect via2 $xs 80.1 [expr {$xs + 0.2}] 83.9
          b_rect m2 $xs 80.0 [expr {$xs + 0.2}] 84.0
        } else {
          b_rect m1 [expr {$xs - 0.03}] [expr {$yd + 5.2}] [expr {$xs + 0.23}] 86.4
        }
      }
    }
  }

  # gate bars: lon joins the inner halves directly
  b_rect m1 25.815 77.9 34.745 [expr {$yd + 0.23}]
  b_rect m1 36.295 77.9 55.705 [expr {$yd + 0.23}]
  b_rect m1 57.255 77.9 66.185 [expr {$yd + 0.23}]

  # lop and lon from the bottom edge, mirror images about the centre
  b_rect m3 34 0 38 78.9
  b_rect m3 54 0 58 78.9
  b_via m3 m4 34.2 78.1 37.8 78.7
  b_rect m4 27.4 77.9 64.6 78.9
  b_via m1 m4 27.5 78.1 30.5 78.7
  b_via m1 m4 61.5 78.1 64.5 78.7
  b_via m1 m3 54.2 78.1 55.5 78.7

  # substrate ties below the pair
  b_rect ptap 23.2 75 68.8 76
  b_rect ptapc 23.4 75.2 68.6 75.8
  b_rect m1 23.2 75 68.8 76
  b_rect m2 45 3 47 76
  b_via m1 m2 45.2 75.2 46.8 75.8

  # tail, straight in from the left edge
  b_rect m3 0 80 66.5 84

  # drain collectors: outn across the inner halves, outp up to its bus
  b_rect m1 26.07 85.0 34.49 86.4
  b_rect m1 36.55 85.0 55.45 86.4
  b_rect m1 57.51 85.0 65.93 86.4
  b_rect m1 29 86 32 90.5
  b_rect m1 60 86 63 90.5
  b_via m1 m3 29.2 88.7 31.8 90.3
  b_via m1 m3 60.2 88.7 62.8 90.3
  b_rect m3 16.5 88.5 70 90.5

  # outn bus on metal4, over to Cfn and up to its pin
  b_via m1 m4 48.2 85.2 50.2 86.2
  b_rect m4 48.1 85.0 75 86.4
  b_rect m4 66.2 85.0 67.7 132
  b_via m3 m4 66.4 130.2 67.5 131.8
  b_rect m3 66.2 130 $width 132

  # outp up to its pin
  b_rect m3 68.5 88.5 70 122
  b_rect m3 68.5 120 $width 122

  # filter caps, top plates on TopMetal1
  b_dev b_cfp cap_cmim 4.0 44.0 w 26 l 26
  b_dev b_cfn cap_cmim 60.8 44.0 w 26 l 26
  b_rect m6 17 70 22 91
  b_via m3 m5 17.6 88.9 21.4 90.1
  b_rect via5 17.6 88.9 21.4 90.1
  b_rect m6 70 70 75 88
  b_via m4 m5 70.6 85.1 74.4 86.3
  b_rect via5 70.6 85.1 74.4 86.3

  # bottom plates to vdd
  b_rect m5 5 70 9 179.5
  b_via m2 m5 5.2 175.5 8.8 179.5
  b_rect m5 83 70 87 179.5
  b_via m2 m5 83.2 175.5 86.8 179.5

  # Rset: 11 straight segments in series, poly dummies at both ends. Magic
  # cannot extract the generator's snake, so the segments are cut short by
  # their heads' resistance to give the b=9 value.
  set length 74.74
  set top [expr {95.0 + $length + 0.7}]
  b_rect poly 2.0 95.0 4.0 $top
  b_rect poly 35.6 95.0 37.6 $top
  for {set k 1} {$k <= 11} {incr k} {
    set x [expr {2.0 + 2.8 * $k}]
    b_dev b_rset$k rsil $x 95.0 w 2 l $length bar 0 guard 0 vias 0
    if {$k < 11} {
      set xn [expr {$x + 2.8 + 1.98}]
      if {$k % 2} {
        b_rect m1 [expr {$x + 0.02}] [expr {$top - 0.255}] $xn [expr {$top + 0.4}]
      } else {
        b_rect m1 [expr {$x + 0.02}] 94.6 $xn 95.255
      }
    }
  }
  b_rect m1 4.82 93.4 6.78 95.255
  b_via m1 m3 5.0 93.6 6.6 94.4
  b_rect m3 4.8 93.5 6.8 102
  b_rect m3 0 100 6.8 102
  b_rect m1 32.82 [expr {$top - 0.255}] 34.78 175

  # RL: each side is two 1 um bars in parallel, ABBA with poly dummies. Two
  # halves in series would add two contact heads (+1.8%), and the length is
  # 0.5% long to make up for the narrow bars' width offset.
  set length 72.36
  set top [expr {92.0 + $length + 0.7}]
  b_rect poly 39.0 92.0 40.0 $top
  b_rect poly 48.0 92.0 49.0 $top
  foreach {inst k} {b_rlpa 1 b_rlna 2 b_rlnb 3 b_rlpb 4} {
    set x [expr {39.0 + 1.8 * $k}]
    b_dev $inst rsil $x 92.0 w 1 l $length bar 0 guard 0 vias 0
    if {$k == 1 || $k == 4} {
      b_rect m1 [expr {$x + 0.02}] 88.5 [expr {$x + 0.98}] 92.255
      b_via m1 m3 [expr {$x + 0.08}] 88.8 [expr {$x + 0.92}] 90.2
    } else {
      b_rect m1 [expr {$x + 0.02}] 86.0 [expr {$x + 0.98}] 92.255
    }
  }
  b_rect m1 40.8 [expr {$top - 0.3}] 47.2 [expr {$top + 0.7}]
  b_rect m2 40.8 [expr {$top - 0.3}] 47.2 175
  b_rect via1 41.0 [expr {$top - 0.1}] 47.0 [expr {$top + 0.5}]

  # R2: four segments a side as ABBA ABBA (p n n p p n n p). The total is
  # 0.7% short, which splits the six extra heads' error between length and
  # value.
  set length 68.25
  set top [expr {92.0 + $length + 0.7}]
  b_rect poly 51.0 92.0 51.5 $top
  b_rect poly 62.7 92.0 63.2 $top
  set order {p n n p p n n p}
  for {set j 1} {$j <= 8} {incr j} {
    set x [expr {51.0 + 1.3 * $j}]
    set side [lindex $order [expr {$j - 1}]]
    b_dev b_r2${side}$j rsil $x 92.0 w 0.5 l $length bar 0 guard 0 vias 0
    b_rect m1 [expr {$x + 0.02}] [expr {$top - 0.3}] [expr {$x + 0.48}] [expr {$top + 0.95}]
    b_rect m1 [expr {$x + 0.02}] 91.0 [expr {$x + 0.48}] 92.255
    set column($j) $x
  }

  # top: p links on metal2 over the n links on metal1
  foreach {a b} {1 4 5 8} {
    foreach j [list $a $b] {
      set x $column($j)
      b_rect via1 [expr {$x + 0.15}] [expr {$top + 0.5}] [expr {$x + 0.35}] [expr {$top + 0.7}]
    }
    b_rect m2 [expr {$column($a) + 0.05}] [expr {$top + 0.4}] [expr {$column($b) + 0.45}] [expr {$top + 0.79}]
  }
  foreach {a b} {2 3 6 7} {
    b_rect m1 [expr {$column($a) + 0.02}] [expr {$top + 0.45}] [expr {$column($b) + 0.48}] [expr {$top + 0.95}]
  }

  # bottom: p link 4-5 on metal1, n link 3-6 on metal2 over it
  b_rect m1 [expr {$column(4) + 0.02}] 91.0 [expr {$column(5) + 0.48}] 91.5
  foreach j {3 6} {
    set x $column($j)
    b_rect via1 [expr {$x + 0.15}] 91.3 [expr {$x + 0.35}] 91.5
  }
  b_rect m2 [expr {$column(3) + 0.05}] 91.2 [expr {$column(6) + 0.45}] 91.59

  # ends: xp (1), outn (2), xn (7), outp (8)
  b_rect m1 49.6 91.0 [expr {$column(1) + 0.48}] 91.5
  b_via m1 m2 49.8 91.1 50.2 91.4
  b_rect m2 49.6 91.0 50.4 171.5
  b_rect m1 [expr {$column(2) + 0.02}] 86.0 [expr {$column(2) + 0.48}] 91.0
  set x $column(7)
  b_rect via1 [expr {$x + 0.15}] 91.3 [expr {$x + 0.35}] 91.5
  b_rect m2 [expr {$x + 0.05}] 91.2 65.6 91.59
  b_rect m2 64.8 91.2 65.6 171.5
  set x $column(8)
  b_rect m1 [expr {$x - 0.2}] 88.5 [expr {$x + 0.7}] 91.0
  b_via m1 m3 $x 88.8 [expr {$x + 0.5}] 90.2

  # range switch: Msp and Msn in one NWell, the tie between them
  set yp 164.5
  b_rect nwell 50.7 164.4 64.3 173.5
  b_rect ntap 57.0 165.3 58.0 172.5
  b_rect ntapc 57.1 165.5 57.9 172.3
  b_rect m1 57.0 165.3 58.0 175
  b_rect m1 51.5 163.5 63.5 [expr {$yp + 0.23}]
  foreach {inst x} {b_msp 51.0 b_msn 59.0} {
    b_dev $inst sg13_lv_pmos $x $yp w 8 l 0.13 nf 8 topc 0 viagate 0
    for {set k 0} {$k <= 8} {incr k} {
      set xs [expr {$x + 0.36 + 0.51 * $k}]
      if {$k % 2 == 0} {
        b_rect m2 $xs [expr {$yp + 8.2}] [expr {$xs + 0.2}] 175
      } else {
        b_rect via2 $xs 165.6 [expr {$xs + 0.2}] 171.4
      }
    }
  }
  b_rect m3 49.6 165.5 55.8 171.5
  b_rect via2 49.8 165.7 50.2 171.3
  b_rect m3 59.2 165.5 65.6 171.5
  b_rect via2 65.0 165.7 65.4 171.3

  # rng from the left edge on metal4
  b_rect m3 0 20 2.5 22
  b_via m3 m4 0.6 20.2 1.9 21.8
  b_rect m4 0.5 20.1 2.0 163.0
  b_rect m4 0.5 162.0 58.0 163.0
  b_rect m4 57.0 162.0 58.0 164.5
  b_via m1 m4 57.1 163.6 57.9 164.4

  set pins {}
  foreach {net layer x1 y1 x2 y2} [list \
      vdd m2 0 175 $width 180 \
      vss m2 0 0 $width 5 \
      lop m3 34 0 38 5 \
      lon m3 54 0 58 5 \
      rng m3 0 20 2.5 22 \
      tail m3 0 80 5 84 \
      vbn m3 0 100 4.8 102 \
      outp m3 [expr {$width - 4}] 120 $width 122 \
      outn m3 [expr {$width - 4}] 130 $width 132] {
    set box {}
    foreach value [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]] {
      lappend box [expr {round($value * 1000) / 1000.0}]
    }
    dict set pins $net [list $layer {*}$box]
  }
  set bbox [list $x0 $y0 [expr {round(($x0 + $width) * 1000) / 1000.0}] [expr {$y0 + 180}]]
  return [dict create bbox $bbox pins $pins]
}
