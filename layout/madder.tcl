# madder: the whole mixer, drawn with the kit's Magic generators and wired by hand

namespace eval madder [list source [file join [file dirname [info script]] draw.tcl]]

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

# region A: input coupling, M1 and Mref, the source switch, the bias leg
proc madder::draw_a {x0 y0} {
  set width 178.0
  set height 180.0
  madder::at $x0 $y0

  set mos {topc 0 botc 1 viagate 0}
  set mosup {topc 1 botc 0 viagate 0}

  # rails and the substrate row under vss
  foreach {bottom top} {0 5 175 180} {
    madder::rect m1 0 $bottom $width $top
    madder::rect m2 0 $bottom $width $top
    madder::via m1 m2 0.5 [expr {$bottom + 0.6}] [expr {$width - 0.5}] [expr {$top - 0.6}]
  }
  madder::rect ptap 0.3 0.5 [expr {$width - 0.3}] 4.5
  madder::rect ptapc 0.4 0.6 [expr {$width - 0.4}] 4.4

  # vss trunk up the left side, to the row and bias ties
  madder::rect m1 67.0 0 69.0 46.8
  madder::rect m2 67.0 0 69.0 46.8
  madder::via m1 m2 67.3 0.6 68.7 46.6

  # input coupling Cc, six units with one top plate
  set unit 0
  foreach j {0 1 2} {
    foreach i {0 1} {
      madder::dev a_cc[incr unit] cap_cmim [expr {4.0 + 31.2 * $i}] [expr {14.0 + 31.2 * $j}] w 30 l 30
    }
  }
  madder::rect m6 4.8 14.8 65.6 106.8

  # rf from the left edge to the bottom plates
  madder::rect m3 0 60.0 3.8 64.0
  madder::via m3 m5 1.5 60.6 3.3 63.4
  madder::rect m5 1.4 60.5 4.6 63.5

  # g from the top plate down to the gate bus
  madder::rect m6 65.0 29.5 73.0 32.5
  madder::rect m5 68.3 30.0 72.6 32.0
  madder::rect via5 70.2 30.2 72.4 31.8
  madder::via m4 m5 68.6 30.3 69.8 31.7

  # row: dummy, five M1 units, Mref, five M1 units, dummy (pitch 7.2)
  # Mref at M1's L, so the 10:1 copy holds
  set lref 0.3
  set row 31.5
  set unitx {}
  for {set k 0} {$k < 11} {incr k} {
    lappend unitx [expr {79.0 + 7.2 * $k}]
  }
  set m 0
  foreach x $unitx k {0 1 2 3 4 5 6 7 8 9 10} {
    set l [expr {$k == 5 ? $lref : 0.3}]
    set pitch [expr {$l + 0.38}]
    set span [expr {8 * $pitch}]
    if {$k == 5} {
      # Mref is drawn gate-up so that its gate and drain meet above the row;
      # raised 0.19 um so its active lines up with the units
      madder::dev a_mref sg13_lv_nmos $x [expr {$row + 0.19}] w 3.75 l $l nf 8 {*}$mosup
      madder::rect m1 [expr {$x + 0.3}] [expr {$row + 4.26}] [expr {$x + $span}] [expr {$row + 5.0}]
      madder::rect m2 [expr {$x - 0.1}] [expr {$row - 3.0}] [expr {$x + $span + 0.4}] [expr {$row - 2.2}]
      madder::via m2 m3 [expr {$x + 0.1}] [expr {$row - 2.9}] [expr {$x + $span + 0.2}] [expr {$row - 2.3}]
      madder::via m1 m2 [expr {$x + 0.5}] [expr {$row + 4.55}] [expr {$x + $span - 0.24}] [expr {$row + 4.8}]
      set stub [expr {$row - 3.0}]
    } else {
      madder::dev a_m1_[incr m] sg13_lv_nmos $x $row w 3.75 l $l nf 8 {*}$mos
      madder::via m2 m4 [expr {$x + 0.1}] [expr {$row + 4.65}] [expr {$x + $span + 0.2}] [expr {$row + 5.8}]
      set stub [expr {$row - 3.5}]
    }
    # sources down to s (or sr under Mref), drains up to the pad
    foreach j {0 2 4 6 8} {
      set sx [expr {$x + $pitch * $j}]
      madder::rect m2 [expr {$sx - 0.1}] $stub [expr {$sx + 0.4}] [expr {$row + 0.2}]
      madder::rect m2 [expr {$sx + 0.05}] [expr {$row + 0.1}] [expr {$sx + 0.25}] [expr {$row + 0.5}]
    }
    foreach j {1 3 5 7} {
      set dx [expr {$x + $pitch * $j}]
      madder::rect m2 [expr {$dx + 0.05}] [expr {$row + 4.0}] [expr {$dx + 0.25}] [expr {$row + 4.45}]
    }
    madder::rect m2 [expr {$x - 0.1}] [expr {$row + 4.35}] [expr {$x + $span + 0.4}] [expr {$row + 6.0}]
  }

  # gate strap under the units, fed from the M4 bus in the gaps
  madder::rect m1 78.4 [expr {$row - 0.9}] 157.34 [expr {$row + 0.23}]
  madder::rect m4 68.4 [expr {$row - 1.4}] 157.4 [expr {$row + 0.4}]
  foreach x [lrange $unitx 0 end-1] k {0 1 2 3 4 5 6 7 8 9} {
    if {$k == 5} continue
    set gx [expr {$x + 6.47}]
    madder::via m1 m4 [expr {$gx - 0.15}] [expr {$row - 0.8}] [expr {$gx + 0.15}] [expr {$row + 0.1}]
  }

  # dummies, every terminal at vss
  foreach {name x side} {a_dl 75.5 74.6 a_dr 158.6 160.66} {
    madder::dev $name sg13_lv_nmos $x $row w 3.75 l 0.3 nf 2 {*}$mos
    madder::rect m1 [expr {$x + 0.3}] [expr {$row - 1.9}] [expr {$x + 1.36}] [expr {$row + 0.23}]
    madder::rect m1 [expr {min($x, $side)}] [expr {$row + 3.8}] [expr {max($x + 1.66, $side + 0.5)}] [expr {$row + 4.6}]
    madder::rect m1 $side [expr {$row - 1.9}] [expr {$side + 0.5}] [expr {$row + 4.6}]
  }

  # substrate ties under the row
  madder::rect ptap 69.6 [expr {$row - 1.9}] 161.1 [expr {$row - 1.3}]
  madder::rect ptapc 69.7 [expr {$row - 1.8}] 161.0 [expr {$row - 1.4}]
  madder::rect m1 67.0 [expr {$row - 1.9}] 161.16 [expr {$row - 1.3}]

  # s plate between the row and Msd
  madder::rect m2 78.9 19.4 156.9 [expr {$row - 3.5}]

  # tail band over the drains, out to the right edge
  madder::rect m3 78.9 [expr {$row + 4.3}] 166.0 [expr {$row + 12.0}]
  madder::rect m4 78.9 [expr {$row + 4.3}] 166.0 [expr {$row + 12.0}]
  madder::rect m3 159.0 [expr {$row + 4.3}] 166.0 86.0
  madder::rect m4 159.0 [expr {$row + 4.3}] 166.0 86.0
  madder::rect m3 159.0 80.0 $width 84.0

  # Rr across the bottom, sr at its left end
  set lrr 90.0
  madder::turned a_rr rsil 70.0 6.0 w 2 l $lrr bar 0 guard 0
  madder::rect m1 [expr {70.35 + $lrr}] 4.9 [expr {70.75 + $lrr}] 8.0

  # range switches: sources over Rr into the rail, drains up, gates joined at the top
  foreach {name x fingers} {a_msdr 72.5 6 a_msd 105.0 50} {
    madder::dev $name sg13_lv_nmos $x 8.9 w 10 l 0.13 nf $fingers {*}$mosup
    set right [expr {$x + 0.51 * $fingers + 0.3}]
    madder::rect m1 $x 4.9 $right 8.8
    madder::rect m2 $x 4.9 $right 8.8
    for {set j 0} {$j <= $fingers} {incr j} {
      set sx [expr {$x + 0.51 * $j}]
      if {$j % 2 == 0} {
        madder::rect m1 $sx 8.7 [expr {$sx + 0.3}] 9.3
        madder::rect m2 [expr {$sx + 0.05}] 8.7 [expr {$sx + 0.25}] 9.3
      } else {
        madder::rect m2 [expr {$sx + 0.05}] 18.9 [expr {$sx + 0.25}] 19.6
      }
    }
    madder::rect m1 [expr {$x + 0.2}] 19.22 [expr {$right - 0.2}] 20.0
  }

  # rng from both gate straps to the right edge
  madder::rect m1 75.66 19.22 105.2 20.0
  madder::rect m1 130.6 19.22 175.2 20.2
  madder::via m1 m3 174.2 20.1 175.0 21.9
  madder::rect m3 174.1 20.0 $width 22.0

  # sr: Msdr drains, Rr, Mref sources and up to Mc
  madder::rect m2 72.4 19.4 76.0 20.4
  madder::rect m2 70.0 6.07 70.8 20.4
  madder::rect m2 70.0 19.4 72.5 20.4
  madder::rect m2 72.4 19.4 74.4 29.3
  madder::via m2 m3 72.5 26.4 74.3 29.2
  madder::rect m3 72.4 [expr {$row - 5.2}] 121.7 [expr {$row - 2.2}]
  madder::via m2 m3 121.3 [expr {$row - 2.9}] 121.6 [expr {$row - 2.3}]
  madder::rect m2 121.2 [expr {$row - 3.0}] 121.7 47.7

  # Rs beside Msd: s end into the plate, vss end down to the rail with Rr's
  set lrs 40.4
  madder::turned a_rs rsil 133.5 8.9 w 10 l $lrs bar 0 guard 0
  madder::rect m2 131.8 8.97 134.3 19.6
  madder::rect m1 [expr {133.6 + $lrs}] 5.0 [expr {135.0 + $lrs}] 18.83
  madder::rect m2 [expr {133.6 + $lrs}] 5.0 [expr {135.0 + $lrs}] 18.83

  # Rb from g (top plate) to vbn
  # the tab stays clear of the gaps between MIM units (MIM.e)
  madder::dev a_rb rppd 72.0 52.0 w 1 l 37 bar 0 guard 0
  madder::rect m6 65.0 47.0 74.3 50.0
  madder::rect m5 69.5 47.4 73.7 49.6
  madder::rect via5 69.9 47.8 71.3 49.2
  madder::via m2 m5 72.2 48.0 73.2 49.0
  madder::rect m2 72.1 47.9 73.0 52.3
  madder::rect m2 72.07 89.4 72.93 102.0
  madder::via m2 m3 72.1 100.2 72.9 101.8

  # vbn trunk to the right edge, fed by Mref's riser
  madder::rect m3 72.0 100.0 $width 102.0
  set refx [lindex $unitx 5]
  madder::rect m2 [expr {$refx + 2.4}] [expr {$row + 6.0}] [expr {$refx + 3.4}] 102.0
  madder::via m2 m3 [expr {$refx + 2.5}] 100.2 [expr {$refx + 3.3}] 101.8

  # bias ties and vss bus above the tail band
  madder::rect ptap 76.0 45.6 157.0 46.4
  madder::rect ptapc 76.1 45.7 156.9 46.3
  madder::rect m1 67.0 45.0 157.0 46.8

  # Cb on vbn
  madder::dev a_cb cap_cmim 80.0 49.0 w 20 l 20
  madder::rect m5 82.0 45.8 85.0 49.5
  madder::via m1 m5 82.5 46.0 84.5 46.8
  madder::rect m6 85.0 69.0 88.0 102.5
  madder::rect m5 83.0 99.9 87.5 102.1
  madder::rect via5 85.8 100.4 87.2 101.8
  madder::via m3 m5 83.4 100.3 84.6 101.7

  # Mc: sr sources down, xc drain up, vbn gate
  madder::dev a_mc sg13_lv_nmos 122.5 48.0 w 3 l 0.3 nf 2 {*}$mosup
  madder::rect m1 122.5 47.1 122.8 48.4
  madder::rect m1 123.86 47.1 124.16 48.4
  madder::rect m1 122.5 47.1 124.16 47.7
  madder::rect m2 121.2 47.1 123.1 47.7
  madder::via m1 m2 122.6 47.2 123.0 47.6
  madder::rect m1 122.8 51.32 125.3 52.0
  madder::via m1 m3 124.6 51.4 125.1 51.9
  madder::rect m3 124.5 51.3 125.2 102.0
  madder::rect m2 123.23 51.0 123.44 56.5

  # Mrs: diode on vbs, source to the tie
  madder::dev a_mrs sg13_lv_nmos 128.0 48.0 w 4 l 0.5 nf 1 {*}$mosup
  madder::rect m1 128.88 46.5 129.18 48.4
  madder::rect m1 128.0 52.32 129.18 53.0
  madder::via m1 m2 128.05 52.55 128.25 52.85
  madder::rect m2 128.05 52.0 128.44 67.0

  # Mp1, Mp2 in one well, fed from the vdd rail
  madder::dev a_mp1 sg13_lv_pmos 122.0 56.0 w 4 l 0.5 nf 2 {*}$mos
  madder::dev a_mp2 sg13_lv_pmos 127.0 56.0 w 4 l 0.5 nf 2 {*}$mos
  madder::rect nwell 121.3 55.5 130.4 62.6
  madder::rect ntap 121.8 61.1 129.9 62.1
  madder::rect ntapc 121.9 61.2 129.8 62.0
  madder::rect m1 122.6 55.3 129.1 56.23
  madder::via m1 m2 123.24 55.5 123.44 55.9
  foreach x {122.31 124.07 127.31 129.07} {
    madder::rect m1 $x 60.2 [expr {$x + 0.3}] 62.1
  }
  madder::via m1 m2 125.6 61.3 126.4 62.0
  madder::rect m2 125.5 61.2 126.5 175.0

  # Cs on vbs, and vbs along to the right side and down to its pin
  madder::dev a_cs cap_cmim 140.0 52.0 w 10 l 10
  madder::rect m5 143.0 45.8 146.0 52.5
  madder::via m1 m5 143.5 46.0 145.5 46.8
  madder::rect m6 144.0 62.0 147.0 68.4
  madder::rect m5 144.5 66.0 150.0 68.0
  madder::rect via5 144.8 66.3 146.2 67.7
  madder::via m2 m5 148.4 66.1 149.6 66.9
  madder::rect m2 128.05 66.0 177.0 67.0
  madder::rect m2 176.0 9.0 177.0 67.0
  madder::via m2 m3 176.1 9.1 176.9 10.9
  madder::rect m3 171.5 9.0 $width 11.0

  set pins {}
  foreach {net layer x1 y1 x2 y2} [list \
      vdd m2 0 175.0 $width 180.0 \
      vss m2 0 0 $width 5.0 \
      rf m3 0 60.0 3.8 64.0 \
      rng m3 174.1 20.0 $width 22.0 \
      g m4 68.4 [expr {$row - 1.4}] 157.4 [expr {$row + 0.4}] \
      tail m3 159.0 80.0 $width 84.0 \
      vbn m3 72.0 100.0 $width 102.0 \
      vbs m3 171.5 9.0 $width 11.0] {
    dict set pins $net [madder::pin $layer $x1 $y1 $x2 $y2]
  }
  return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] pins $pins]
}

# region B: switching pair, loads, range switch and Rset

proc madder::draw_b {x0 y0} {
  madder::at $x0 $y0
  set width 92.0

  # rails
  madder::rect m1 0 0 $width 5
  madder::rect m2 0 0 $width 5
  madder::rect via1 0.5 0.5 [expr {$width - 0.5}] 4.5
  madder::rect ptap 0.5 1 [expr {$width - 0.5}] 4
  madder::rect ptapc 0.7 1.2 [expr {$width - 0.7}] 3.8
  madder::rect m1 0 175 $width 180
  madder::rect m2 0 175 $width 180
  madder::rect via1 0.5 175.5 [expr {$width - 0.5}] 179.5

  # switching pair, ABBA with a dummy at each end
  set yd 79.4
  set pair {b_dpl 23.22 b_swpa 25.54 b_swna 36.02 b_swnb 46.50 b_swpb 56.98 b_dpr 67.46}
  foreach {inst x} $pair {
    if {[string match b_dp* $inst]} {
      madder::dev $inst sg13_lv_nmos $x $yd w 5 l 0.13 nf 2 topc 0 viasrc 0 viadrn 0 viagate 0
      # gates, sources and drains all to vss
      madder::rect m1 [expr {$x + 0.02}] 75.5 [expr {$x + 1.3}] [expr {$yd + 0.6}]
    } else {
      # Gates are contacted at the bottom only and the drains leave on
      # metal1 over the top, so no metal2 runs beside the drains: Magic puts
      # about 0.15 fF/um on each such pair, all of it on the tail.
      madder::dev $inst sg13_lv_nmos $x $yd w 5 l 0.13 nf 18 topc 0 viasrc 0 viadrn 0 viagate 0
      for {set k 0} {$k <= 18} {incr k} {
        set xs [expr {$x + 0.05 + 0.51 * $k}]
        if {$k % 2 == 0} {
          madder::rect via1 $xs 80.1 [expr {$xs + 0.2}] 83.9
          madder::rect via2 $xs 80.1 [expr {$xs + 0.2}] 83.9
          madder::rect m2 $xs 80.0 [expr {$xs + 0.2}] 84.0
        } else {
          madder::rect m1 [expr {$xs - 0.03}] [expr {$yd + 5.2}] [expr {$xs + 0.23}] 86.4
        }
      }
    }
  }

  # gate bars: lon joins the inner halves directly
  madder::rect m1 25.815 77.9 34.745 [expr {$yd + 0.23}]
  madder::rect m1 36.295 77.9 55.705 [expr {$yd + 0.23}]
  madder::rect m1 57.255 77.9 66.185 [expr {$yd + 0.23}]

  # lop and lon from the bottom edge, mirror images about the centre
  madder::rect m3 34 0 38 78.9
  madder::rect m3 54 0 58 78.9
  madder::via m3 m4 34.2 78.1 37.8 78.7
  madder::rect m4 27.4 77.9 64.6 78.9
  madder::via m1 m4 27.5 78.1 30.5 78.7
  madder::via m1 m4 61.5 78.1 64.5 78.7
  madder::via m1 m3 54.2 78.1 55.5 78.7

  # substrate ties below the pair
  madder::rect ptap 23.2 75 68.8 76
  madder::rect ptapc 23.4 75.2 68.6 75.8
  madder::rect m1 23.2 75 68.8 76
  madder::rect m2 45 3 47 76
  madder::via m1 m2 45.2 75.2 46.8 75.8

  # tail, straight in from the left edge
  madder::rect m3 0 80 66.5 84

  # drain collectors: outn across the inner halves, outp up to its bus
  madder::rect m1 26.07 85.0 34.49 86.4
  madder::rect m1 36.55 85.0 55.45 86.4
  madder::rect m1 57.51 85.0 65.93 86.4
  madder::rect m1 29 86 32 90.5
  madder::rect m1 60 86 63 90.5
  madder::via m1 m3 29.2 88.7 31.8 90.3
  madder::via m1 m3 60.2 88.7 62.8 90.3
  madder::rect m3 16.5 88.5 70 90.5

  # outn bus on metal4, over to Cfn and up to its pin
  madder::via m1 m4 48.2 85.2 50.2 86.2
  madder::rect m4 48.1 85.0 75 86.4
  madder::rect m4 66.2 85.0 67.7 132
  madder::via m3 m4 66.4 130.2 67.5 131.8
  madder::rect m3 66.2 130 $width 132

  # outp up to its pin
  madder::rect m3 68.5 88.5 70 122
  madder::rect m3 68.5 120 $width 122

  # filter caps, top plates on TopMetal1
  madder::dev b_cfp cap_cmim 4.0 44.0 w 26 l 26
  madder::dev b_cfn cap_cmim 60.8 44.0 w 26 l 26
  madder::rect m6 17 70 22 91
  madder::via m3 m5 17.6 88.9 21.4 90.1
  madder::rect via5 17.6 88.9 21.4 90.1
  madder::rect m6 70 70 75 88
  madder::via m4 m5 70.6 85.1 74.4 86.3
  madder::rect via5 70.6 85.1 74.4 86.3

  # bottom plates to vdd
  madder::rect m5 5 70 9 179.5
  madder::via m2 m5 5.2 175.5 8.8 179.5
  madder::rect m5 83 70 87 179.5
  madder::via m2 m5 83.2 175.5 86.8 179.5

  # Rset: 11 straight segments in series, poly dummies at both ends. Magic
  # cannot extract the generator's snake, so the segments are cut short by
  # their heads' resistance to give the b=9 value.
  set length 74.74
  set top [expr {95.0 + $length + 0.7}]
  madder::rect poly 2.0 95.0 4.0 $top
  madder::rect poly 35.6 95.0 37.6 $top
  for {set k 1} {$k <= 11} {incr k} {
    set x [expr {2.0 + 2.8 * $k}]
    madder::dev b_rset$k rsil $x 95.0 w 2 l $length bar 0 guard 0 vias 0
    if {$k < 11} {
      set xn [expr {$x + 2.8 + 1.98}]
      if {$k % 2} {
        madder::rect m1 [expr {$x + 0.02}] [expr {$top - 0.255}] $xn [expr {$top + 0.4}]
      } else {
        madder::rect m1 [expr {$x + 0.02}] 94.6 $xn 95.255
      }
    }
  }
  madder::rect m1 4.82 93.4 6.78 95.255
  madder::via m1 m3 5.0 93.6 6.6 94.4
  madder::rect m3 4.8 93.5 6.8 102
  madder::rect m3 0 100 6.8 102
  madder::rect m1 32.82 [expr {$top - 0.255}] 34.78 175

  # RL: each side is two 1 um bars in parallel, ABBA with poly dummies. Two
  # halves in series would add two contact heads (+1.8%), and the length is
  # 0.5% long to make up for the narrow bars' width offset.
  set length 72.36
  set top [expr {92.0 + $length + 0.7}]
  madder::rect poly 39.0 92.0 40.0 $top
  madder::rect poly 48.0 92.0 49.0 $top
  foreach {inst k} {b_rlpa 1 b_rlna 2 b_rlnb 3 b_rlpb 4} {
    set x [expr {39.0 + 1.8 * $k}]
    madder::dev $inst rsil $x 92.0 w 1 l $length bar 0 guard 0 vias 0
    if {$k == 1 || $k == 4} {
      madder::rect m1 [expr {$x + 0.02}] 88.5 [expr {$x + 0.98}] 92.255
      madder::via m1 m3 [expr {$x + 0.08}] 88.8 [expr {$x + 0.92}] 90.2
    } else {
      madder::rect m1 [expr {$x + 0.02}] 86.0 [expr {$x + 0.98}] 92.255
    }
  }
  madder::rect m1 40.8 [expr {$top - 0.3}] 47.2 [expr {$top + 0.7}]
  madder::rect m2 40.8 [expr {$top - 0.3}] 47.2 175
  madder::rect via1 41.0 [expr {$top - 0.1}] 47.0 [expr {$top + 0.5}]

  # R2: four segments a side as ABBA ABBA (p n n p p n n p). The total is
  # 0.7% short, which splits the six extra heads' error between length and
  # value.
  set length 68.25
  set top [expr {92.0 + $length + 0.7}]
  madder::rect poly 51.0 92.0 51.5 $top
  madder::rect poly 62.7 92.0 63.2 $top
  set order {p n n p p n n p}
  for {set j 1} {$j <= 8} {incr j} {
    set x [expr {51.0 + 1.3 * $j}]
    set side [lindex $order [expr {$j - 1}]]
    madder::dev b_r2${side}$j rsil $x 92.0 w 0.5 l $length bar 0 guard 0 vias 0
    madder::rect m1 [expr {$x + 0.02}] [expr {$top - 0.3}] [expr {$x + 0.48}] [expr {$top + 0.95}]
    madder::rect m1 [expr {$x + 0.02}] 91.0 [expr {$x + 0.48}] 92.255
    set column($j) $x
  }

  # top: p links on metal2 over the n links on metal1
  foreach {a b} {1 4 5 8} {
    foreach j [list $a $b] {
      set x $column($j)
      madder::rect via1 [expr {$x + 0.15}] [expr {$top + 0.5}] [expr {$x + 0.35}] [expr {$top + 0.7}]
    }
    madder::rect m2 [expr {$column($a) + 0.05}] [expr {$top + 0.4}] [expr {$column($b) + 0.45}] [expr {$top + 0.79}]
  }
  foreach {a b} {2 3 6 7} {
    madder::rect m1 [expr {$column($a) + 0.02}] [expr {$top + 0.45}] [expr {$column($b) + 0.48}] [expr {$top + 0.95}]
  }

  # bottom: p link 4-5 on metal1, n link 3-6 on metal2 over it
  madder::rect m1 [expr {$column(4) + 0.02}] 91.0 [expr {$column(5) + 0.48}] 91.5
  foreach j {3 6} {
    set x $column($j)
    madder::rect via1 [expr {$x + 0.15}] 91.3 [expr {$x + 0.35}] 91.5
  }
  madder::rect m2 [expr {$column(3) + 0.05}] 91.2 [expr {$column(6) + 0.45}] 91.59

  # ends: xp (1), outn (2), xn (7), outp (8)
  madder::rect m1 49.6 91.0 [expr {$column(1) + 0.48}] 91.5
  madder::via m1 m2 49.8 91.1 50.2 91.4
  madder::rect m2 49.6 91.0 50.4 171.5
  madder::rect m1 [expr {$column(2) + 0.02}] 86.0 [expr {$column(2) + 0.48}] 91.0
  set x $column(7)
  madder::rect via1 [expr {$x + 0.15}] 91.3 [expr {$x + 0.35}] 91.5
  madder::rect m2 [expr {$x + 0.05}] 91.2 65.6 91.59
  madder::rect m2 64.8 91.2 65.6 171.5
  set x $column(8)
  madder::rect m1 [expr {$x - 0.2}] 88.5 [expr {$x + 0.7}] 91.0
  madder::via m1 m3 $x 88.8 [expr {$x + 0.5}] 90.2

  # range switch: Msp and Msn in one NWell, the tie between them
  set yp 164.5
  madder::rect nwell 50.7 164.4 64.3 173.5
  madder::rect ntap 57.0 165.3 58.0 172.5
  madder::rect ntapc 57.1 165.5 57.9 172.3
  madder::rect m1 57.0 165.3 58.0 175
  madder::rect m1 51.5 163.5 63.5 [expr {$yp + 0.23}]
  foreach {inst x} {b_msp 51.0 b_msn 59.0} {
    madder::dev $inst sg13_lv_pmos $x $yp w 8 l 0.13 nf 8 topc 0 viagate 0
    for {set k 0} {$k <= 8} {incr k} {
      set xs [expr {$x + 0.36 + 0.51 * $k}]
      if {$k % 2 == 0} {
        madder::rect m2 $xs [expr {$yp + 8.2}] [expr {$xs + 0.2}] 175
      } else {
        madder::rect via2 $xs 165.6 [expr {$xs + 0.2}] 171.4
      }
    }
  }
  madder::rect m3 49.6 165.5 55.8 171.5
  madder::rect via2 49.8 165.7 50.2 171.3
  madder::rect m3 59.2 165.5 65.6 171.5
  madder::rect via2 65.0 165.7 65.4 171.3

  # rng from the left edge on metal4
  madder::rect m3 0 20 2.5 22
  madder::via m3 m4 0.6 20.2 1.9 21.8
  madder::rect m4 0.5 20.1 2.0 163.0
  madder::rect m4 0.5 162.0 58.0 163.0
  madder::rect m4 57.0 162.0 58.0 164.5
  madder::via m1 m4 57.1 163.6 57.9 164.4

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
    dict set pins $net [madder::pin $layer $x1 $y1 $x2 $y2]
  }
  set bbox [list $x0 $y0 [expr {round(($x0 + $width) * 1000) / 1000.0}] [expr {$y0 + 180}]]
  return [dict create bbox $bbox pins $pins]
}

# region C: the IF buffer

namespace eval madder::c {}

# substrate tie: ptap with its contact row under metal1
proc madder::c::tap {x1 y1 x2 y2} {
  madder::rect ptap $x1 $y1 $x2 $y2
  madder::rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
  madder::rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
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
  madder::via m2 m3 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
}

proc madder::draw_c {x0 y0} {
  madder::at $x0 $y0

  # floorplan: mirror axis of caps, resistors and both rows
  set width 67.0
  set axis 33.7
  set mos {l 0.5 conn_gates 1 viagate 0 botc 0}

  # rails, with the substrate tie row under vss
  foreach {y1 y2} {0 5 175 180} {
    madder::rect m1 0 $y1 $width $y2
    madder::rect m2 0 $y1 $width $y2
  }
  madder::via m1 m2 0.5 2.9 [expr {$width - 0.5}] 4.6
  madder::via m1 m2 0.5 175.4 [expr {$width - 0.5}] 179.6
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
    madder::dev $inst sg13_lv_nmos $x $ky w 4 nf $nf {*}$mos
    set at($inst) $x
  }

  # sink sources straight down into the vss rail
  foreach inst {c_kpa c_kna c_knb c_kpb} {
    set i 0
    foreach xc [madder::c::stripes $at($inst) 10] {
      if {$i % 2} {
        madder::rect m1 [expr {$xc - 0.15}] 4.9 [expr {$xc + 0.15}] 5.8
      }
      incr i
    }
  }

  # sink dummies: every stripe and the gate on vss, and up to the tie row
  foreach inst {c_kd1 c_kd2} {
    foreach xc [madder::c::stripes $at($inst) 2] {
      madder::rect m1 [expr {$xc - 0.15}] 4.9 [expr {$xc + 0.15}] 5.8
    }
    madder::rect m1 $at($inst) 9.5 [expr {$at($inst) + 2.06}] 12.1
  }

  # sink drains: ifn track low, ifp track high
  set ifn_k {5.9 7.5}
  set ifp_k {8.0 9.5}
  foreach track [list $ifn_k $ifp_k] {
    madder::rect m3 [expr {$at(c_kpa) - 0.1}] [lindex $track 0] [expr {$at(c_kpb) + 9.2}] [lindex $track 1]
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
  madder::rect m1 [expr {$at(c_kpa) + 0.15}] 9.82 [expr {$at(c_kpb) + 8.95}] 10.9
  madder::via m1 m2 [expr {$at(c_kpa) + 0.15}] 10.1 [expr {$at(c_kpa) + 1.15}] 10.8
  madder::rect m2 1.5 10.0 [expr {$at(c_kpa) + 1.25}] 11.0
  madder::via m2 m3 1.6 9.2 2.8 10.8
  madder::rect m3 0 9 3.0 11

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
    madder::dev $inst sg13_lv_nmos $x $fy w 10 nf $nf {*}$mos
    set at($inst) $x
  }

  # follower dummies on vss through the tie row
  foreach inst {c_fd1 c_fd2} {
    foreach xc [madder::c::stripes $at($inst) 1] {
      madder::rect m1 [expr {$xc - 0.15}] 13.4 [expr {$xc + 0.15}] 14.85
    }
    madder::rect m1 $at($inst) 24.5 [expr {$at($inst) + 1.18}] 25.1
  }

  # follower tracks: vdd on the drains, ifp and ifn on the sources
  # vdd is 3 um for both sides' 2 mA, ifp and ifn 1.8 um for 1 mA each
  set vdd_f {15.0 18.0}
  set ifp_f {18.6 20.4}
  set ifn_f {21.0 22.8}
  set left [expr {$at(c_fpa) - 0.1}]
  madder::rect m3 $left [lindex $vdd_f 0] 66.1 [lindex $vdd_f 1]
  madder::rect m3 $left [lindex $ifp_f 0] [expr {$axis + 12.9}] [lindex $ifp_f 1]
  madder::rect m3 $left [lindex $ifn_f 0] [expr {$axis + 16.4}] [lindex $ifn_f 1]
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
    madder::rect m1 [expr {$xc - 0.3}] 24.82 [expr {$xc + 0.3}] $top
    madder::via m1 m2 [expr {$xc - 0.2}] [expr {$top - 0.8}] [expr {$xc + 0.2}] [expr {$top - 0.2}]
  }
  madder::rect m2 [expr {$axis - 6.31}] 25.6 [expr {$axis + 6.31}] 26.4
  madder::rect m2 [expr {$axis - 6.31}] 27.0 [expr {$axis + 6.31}] 27.8

  # ifp and ifn up from both rows on metal4, out to the right edge on metal3
  set ifp_x [expr {$axis + 11.2}]
  set ifn_x [expr {$axis + 14.7}]
  madder::rect m4 [expr {$ifp_x - 0.1}] 8.0 [expr {$ifp_x + 1.7}] 40.0
  madder::rect m4 [expr {$ifn_x - 0.1}] 6.0 [expr {$ifn_x + 1.7}] 63.0
  madder::via m3 m4 $ifp_x 8.1 [expr {$ifp_x + 1.6}] 9.4
  madder::via m3 m4 $ifp_x 18.7 [expr {$ifp_x + 1.6}] 20.3
  madder::via m3 m4 $ifp_x 38.1 [expr {$ifp_x + 1.6}] 39.9
  madder::via m3 m4 $ifn_x 6.0 [expr {$ifn_x + 1.6}] 7.4
  madder::via m3 m4 $ifn_x 21.1 [expr {$ifn_x + 1.6}] 22.7
  madder::via m3 m4 $ifn_x 61.1 [expr {$ifn_x + 1.6}] 62.9
  madder::rect m3 [expr {$ifp_x - 0.1}] 38.0 $width 40.0
  madder::rect m3 [expr {$ifn_x - 0.1}] 61.0 $width 63.0

  # vdd strap down the right side to the follower drains and the resistors
  # 4 um of metal1 and metal2 keep the drop under 5 mV at 2 mA
  madder::rect m1 62.5 15.1 66.5 175
  madder::rect m2 62.5 15.1 66.5 175
  madder::via m1 m3 63.0 15.2 66.0 17.8
  madder::rect m2 [expr {$axis - 5.9}] 34.9 66.5 36.2

  # gate resistors, side by side in the same orientation, vdd end down
  set ry 35.4
  foreach {inst x} [list c_rgp [expr {$axis - 2.25}] c_rgn [expr {$axis + 1.75}]] {
    madder::dev $inst rppd $x $ry w 0.5 l 77 bar 0 guard 0
    set at($inst) $x
  }

  # coupling caps: p column left of the axis, n column its mirror image
  set xp [expr {$axis - 30.2}]
  set xn [expr {$axis + 3.0}]
  foreach {inst x y} [list c_cap2 $xp 118.5 c_cap1 $xp 147.7 c_can2 $xn 118.5 c_can1 $xn 147.7] {
    madder::dev $inst cap_cmim $x $y w 26 l 26
  }
  foreach x [list $xp $xn] {
    # bottom plates joined on metal5, top plates on topmetal1
    madder::rect m5 $x 145.6 [expr {$x + 27.2}] 147.8
    madder::rect m6 [expr {$x + 11.6}] 144.8 [expr {$x + 15.6}] 148.6
  }

  # outp and outn onto the bottom plates
  madder::rect m3 0 120 2.5 122
  madder::via m3 m5 1.2 120.1 2.4 121.9
  madder::rect m5 1.1 120 [expr {$xp + 0.2}] 122
  madder::rect m3 0 130 [expr {$axis + 2.3}] 132
  madder::via m3 m5 [expr {$axis + 0.8}] 130.1 [expr {$axis + 2.2}] 131.9
  madder::rect m5 [expr {$axis + 0.7}] 130 [expr {$xn + 0.2}] 132

  # gp and gn: top plate tab, topvia1 onto a metal5 island, down on metal3
  # The island sits 1 um below the bottom plate, clear of it on metal5.
  foreach {net sign gateline} {gp -1 26.0 gn 1 27.4} {
    set xi [expr {$axis + $sign * 5.3}]
    madder::rect m6 [expr {$xi - 1.5}] 114.5 [expr {$xi + 1.5}] 119.6
    madder::rect m5 [expr {$xi - 1.5}] 114.5 [expr {$xi + 1.5}] 117.5
    madder::rect via5 [expr {$xi - 0.9}] 115.1 [expr {$xi + 0.9}] 116.9
    madder::via m3 m5 [expr {$xi - 1.1}] 114.9 [expr {$xi + 1.1}] 117.1
    madder::rect m3 [expr {$xi - 0.3}] [expr {$gateline - 0.4}] [expr {$xi + 0.3}] 115.0
    madder::via m2 m3 [expr {$xi - 0.2}] [expr {$gateline - 0.3}] [expr {$xi + 0.2}] [expr {$gateline + 0.3}]
    set xr $at(c_r$net)
    madder::via m2 m3 [expr {$xr + 0.1}] [expr {$ry + 77.52}] [expr {$xr + 0.4}] [expr {$ry + 77.82}]
    if {$sign < 0} {
      madder::rect m3 [expr {$xi - 0.3}] [expr {$ry + 77.42}] [expr {$xr + 0.5}] [expr {$ry + 77.92}]
    } else {
      madder::rect m3 $xr [expr {$ry + 77.42}] [expr {$xi + 0.3}] [expr {$ry + 77.92}]
    }
    set probe($net) [madder::pin m3 [expr {$xi - 0.3}] 70 [expr {$xi + 0.3}] 72]
  }

  return [dict create \
    bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + 180}]] \
    pins [dict create \
      vdd [madder::pin m2 0 175 $width 180] \
      vss [madder::pin m2 0 0 $width 5] \
      vbs [madder::pin m3 0 9 3.0 11] \
      outp [madder::pin m3 0 120 2.5 122] \
      outn [madder::pin m3 0 130 2.5 132] \
      gp $probe(gp) \
      gn $probe(gn) \
      ifp [madder::pin m3 [expr {$width - 2}] 38 $width 40] \
      ifn [madder::pin m3 [expr {$width - 2}] 61 $width 63]]]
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
madder::at 0 0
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
