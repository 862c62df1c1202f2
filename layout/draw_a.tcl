# Region A of the mixer: input coupling, M1 with its reference, source switch and bias leg.
proc madder::draw_a {x0 y0} {
  set width 178.0
  set height 180.0

  # all coordinates below are relative to the region's lower-left corner
  set rect {{layer x1 y1 x2 y2} {
    upvar 1 x0 x0 y0 y0
    madder::rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
  }}
  set via {{from to x1 y1 x2 y2} {
    upvar 1 x0 x0 y0 y0
    madder::via $from $to [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
  }}
  set dev {{inst device x y args} {
    upvar 1 x0 x0 y0 y0
    madder::dev $inst $device [expr {$x0 + $x}] [expr {$y0 + $y}] {*}$args
  }}
  # a device turned by 90 degrees, its bbox lower-left at x y
  set turned {{inst device x y args} {
    upvar 1 x0 x0 y0 y0
    madder::dev $inst $device $x0 $y0 {*}$args
    select cell $inst
    rotate 90
    lassign [box values] a b
    move [expr {$x0 + $x - $a}]um [expr {$y0 + $y - $b}]um
    select clear
  }}

  set mos {topc 0 botc 1 viagate 0}
  set mosup {topc 1 botc 0 viagate 0}

  # rails and the substrate row under vss
  foreach {bottom top} {0 5 175 180} {
    apply $rect m1 0 $bottom $width $top
    apply $rect m2 0 $bottom $width $top
    apply $via m1 m2 0.5 [expr {$bottom + 0.6}] [expr {$width - 0.5}] [expr {$top - 0.6}]
  }
  apply $rect ptap 0.3 0.5 [expr {$width - 0.3}] 4.5
  apply $rect ptapc 0.4 0.6 [expr {$width - 0.4}] 4.4

  # vss trunk up the left side, to the row and bias ties
  apply $rect m1 67.0 0 69.0 46.8
  apply $rect m2 67.0 0 69.0 46.8
  apply $via m1 m2 67.3 0.6 68.7 46.6

  # input coupling Cc, six units with one top plate
  set unit 0
  foreach j {0 1 2} {
    foreach i {0 1} {
      apply $dev a_cc[incr unit] cap_cmim [expr {4.0 + 31.2 * $i}] [expr {14.0 + 31.2 * $j}] w 30 l 30
    }
  }
  apply $rect m6 4.8 14.8 65.6 106.8

  # rf from the left edge to the bottom plates
  apply $rect m3 0 60.0 3.8 64.0
  apply $via m3 m5 1.5 60.6 3.3 63.4
  apply $rect m5 1.4 60.5 4.6 63.5

  # g from the top plate down to the gate bus
  apply $rect m6 65.0 29.5 73.0 32.5
  apply $rect m5 68.3 30.0 72.6 32.0
  apply $rect via5 70.2 30.2 72.4 31.8
  apply $via m4 m5 68.6 30.3 69.8 31.7

  # row: dummy, five M1 units, Mref, five M1 units, dummy (pitch 7.2)
  set row 31.5
  set unitx {}
  for {set k 0} {$k < 11} {incr k} {
    lappend unitx [expr {79.0 + 7.2 * $k}]
  }
  set m 0
  foreach x $unitx k {0 1 2 3 4 5 6 7 8 9 10} {
    if {$k == 5} {
      # Mref is drawn gate-up so that its gate and drain meet above the row;
      # raised 0.19 um so its active lines up with the units
      apply $dev a_mref sg13_lv_nmos $x [expr {$row + 0.19}] w 3.75 l 0.3 nf 8 {*}$mosup
      apply $rect m1 [expr {$x + 0.3}] [expr {$row + 4.26}] [expr {$x + 5.44}] [expr {$row + 5.0}]
      apply $rect m2 [expr {$x - 0.1}] [expr {$row - 3.0}] [expr {$x + 5.84}] [expr {$row - 2.2}]
      apply $via m2 m3 [expr {$x + 0.1}] [expr {$row - 2.9}] [expr {$x + 5.64}] [expr {$row - 2.3}]
      apply $via m1 m2 [expr {$x + 0.5}] [expr {$row + 4.55}] [expr {$x + 5.2}] [expr {$row + 4.8}]
      set stub [expr {$row - 3.0}]
    } else {
      apply $dev a_m1_[incr m] sg13_lv_nmos $x $row w 3.75 l 0.3 nf 8 {*}$mos
      apply $via m2 m4 [expr {$x + 0.1}] [expr {$row + 4.65}] [expr {$x + 5.64}] [expr {$row + 5.8}]
      set stub [expr {$row - 3.5}]
    }
    # sources down to s (or sr under Mref), drains up to the pad
    foreach j {0 2 4 6 8} {
      set sx [expr {$x + 0.68 * $j}]
      apply $rect m2 [expr {$sx - 0.1}] $stub [expr {$sx + 0.4}] [expr {$row + 0.2}]
      apply $rect m2 [expr {$sx + 0.05}] [expr {$row + 0.1}] [expr {$sx + 0.25}] [expr {$row + 0.5}]
    }
    foreach j {1 3 5 7} {
      set dx [expr {$x + 0.68 * $j}]
      apply $rect m2 [expr {$dx + 0.05}] [expr {$row + 4.0}] [expr {$dx + 0.25}] [expr {$row + 4.45}]
    }
    apply $rect m2 [expr {$x - 0.1}] [expr {$row + 4.35}] [expr {$x + 5.84}] [expr {$row + 6.0}]
  }

  # gate strap under the units, fed from the M4 bus in the gaps
  apply $rect m1 78.4 [expr {$row - 0.9}] 157.34 [expr {$row + 0.23}]
  apply $rect m4 68.4 [expr {$row - 1.4}] 157.4 [expr {$row + 0.4}]
  foreach x [lrange $unitx 0 end-1] k {0 1 2 3 4 5 6 7 8 9} {
    if {$k == 5} continue
    set gx [expr {$x + 6.47}]
    apply $via m1 m4 [expr {$gx - 0.15}] [expr {$row - 0.8}] [expr {$gx + 0.15}] [expr {$row + 0.1}]
  }

  # dummies, every terminal at vss
  foreach {name x side} {a_dl 75.5 74.6 a_dr 158.6 160.66} {
    apply $dev $name sg13_lv_nmos $x $row w 3.75 l 0.3 nf 2 {*}$mos
    apply $rect m1 [expr {$x + 0.3}] [expr {$row - 1.9}] [expr {$x + 1.36}] [expr {$row + 0.23}]
    apply $rect m1 [expr {min($x, $side)}] [expr {$row + 3.8}] [expr {max($x + 1.66, $side + 0.5)}] [expr {$row + 4.6}]
    apply $rect m1 $side [expr {$row - 1.9}] [expr {$side + 0.5}] [expr {$row + 4.6}]
  }

  # substrate ties under the row
  apply $rect ptap 69.6 [expr {$row - 1.9}] 161.1 [expr {$row - 1.3}]
  apply $rect ptapc 69.7 [expr {$row - 1.8}] 161.0 [expr {$row - 1.4}]
  apply $rect m1 67.0 [expr {$row - 1.9}] 161.16 [expr {$row - 1.3}]

  # s plate between the row and Msd
  apply $rect m2 78.9 19.4 156.9 [expr {$row - 3.5}]

  # tail band over the drains, out to the right edge
  apply $rect m3 78.9 [expr {$row + 4.3}] 166.0 [expr {$row + 12.0}]
  apply $rect m4 78.9 [expr {$row + 4.3}] 166.0 [expr {$row + 12.0}]
  apply $rect m3 159.0 [expr {$row + 4.3}] 166.0 86.0
  apply $rect m4 159.0 [expr {$row + 4.3}] 166.0 86.0
  apply $rect m3 159.0 80.0 $width 84.0

  # Rr across the bottom, sr at its left end
  apply $turned a_rr rsil 70.0 6.0 w 2 l 100 bar 0 guard 0

  # range switches: sources over Rr into the rail, drains up, gates joined at the top
  foreach {name x fingers} {a_msdr 72.5 6 a_msd 105.0 50} {
    apply $dev $name sg13_lv_nmos $x 8.9 w 10 l 0.13 nf $fingers {*}$mosup
    set right [expr {$x + 0.51 * $fingers + 0.3}]
    apply $rect m1 $x 4.9 $right 8.8
    apply $rect m2 $x 4.9 $right 8.8
    for {set j 0} {$j <= $fingers} {incr j} {
      set sx [expr {$x + 0.51 * $j}]
      if {$j % 2 == 0} {
        apply $rect m1 $sx 8.7 [expr {$sx + 0.3}] 9.3
        apply $rect m2 [expr {$sx + 0.05}] 8.7 [expr {$sx + 0.25}] 9.3
      } else {
        apply $rect m2 [expr {$sx + 0.05}] 18.9 [expr {$sx + 0.25}] 19.6
      }
    }
    apply $rect m1 [expr {$x + 0.2}] 19.22 [expr {$right - 0.2}] 20.0
  }

  # rng from both gate straps to the right edge
  apply $rect m1 75.66 19.22 105.2 20.0
  apply $rect m1 130.6 19.22 175.2 20.2
  apply $via m1 m3 174.2 20.1 175.0 21.9
  apply $rect m3 174.1 20.0 $width 22.0

  # sr: Msdr drains, Rr, Mref sources and up to Mc
  apply $rect m2 72.4 19.4 76.0 20.4
  apply $rect m2 70.0 6.07 70.8 20.4
  apply $rect m2 70.0 19.4 72.5 20.4
  apply $rect m2 72.4 19.4 74.4 29.3
  apply $via m2 m3 72.5 26.4 74.3 29.2
  apply $rect m3 72.4 [expr {$row - 5.2}] 121.7 [expr {$row - 2.2}]
  apply $via m2 m3 121.3 [expr {$row - 2.9}] 121.6 [expr {$row - 2.3}]
  apply $rect m2 121.2 [expr {$row - 3.0}] 121.7 47.7

  # Rs beside Msd: s end into the plate, vss end down to the rail with Rr's
  apply $turned a_rs rsil 133.5 8.9 w 10 l 36 bar 0 guard 0
  apply $rect m2 131.8 8.97 134.3 19.6
  apply $rect m1 169.6 5.0 171.0 18.83
  apply $rect m2 169.6 5.0 171.0 18.83

  # Rb from g (top plate) to vbn
  # the tab stays clear of the gaps between MIM units (MIM.e)
  apply $dev a_rb rppd 72.0 52.0 w 1 l 37 bar 0 guard 0
  apply $rect m6 65.0 47.0 74.3 50.0
  apply $rect m5 69.5 47.4 73.7 49.6
  apply $rect via5 69.9 47.8 71.3 49.2
  apply $via m2 m5 72.2 48.0 73.2 49.0
  apply $rect m2 72.1 47.9 73.0 52.3
  apply $rect m2 72.07 89.4 72.93 102.0
  apply $via m2 m3 72.1 100.2 72.9 101.8

  # vbn trunk to the right edge, fed by Mref's riser
  apply $rect m3 72.0 100.0 $width 102.0
  set refx [lindex $unitx 5]
  apply $rect m2 [expr {$refx + 2.4}] [expr {$row + 6.0}] [expr {$refx + 3.4}] 102.0
  apply $via m2 m3 [expr {$refx + 2.5}] 100.2 [expr {$refx + 3.3}] 101.8

  # bias ties and vss bus above the tail band
  apply $rect ptap 76.0 45.6 157.0 46.4
  apply $rect ptapc 76.1 45.7 156.9 46.3
  apply $rect m1 67.0 45.0 157.0 46.8

  # Cb on vbn
  apply $dev a_cb cap_cmim 80.0 49.0 w 20 l 20
  apply $rect m5 82.0 45.8 85.0 49.5
  apply $via m1 m5 82.5 46.0 84.5 46.8
  apply $rect m6 85.0 69.0 88.0 102.5
  apply $rect m5 83.0 99.9 87.5 102.1
  apply $rect via5 85.8 100.4 87.2 101.8
  apply $via m3 m5 83.4 100.3 84.6 101.7

  # Mc: sr sources down, xc drain up, vbn gate
  apply $dev a_mc sg13_lv_nmos 122.5 48.0 w 3 l 0.3 nf 2 {*}$mosup
  apply $rect m1 122.5 47.1 122.8 48.4
  apply $rect m1 123.86 47.1 124.16 48.4
  apply $rect m1 122.5 47.1 124.16 47.7
  apply $rect m2 121.2 47.1 123.1 47.7
  apply $via m1 m2 122.6 47.2 123.0 47.6
  apply $rect m1 122.8 51.32 125.3 52.0
  apply $via m1 m3 124.6 51.4 125.1 51.9
  apply $rect m3 124.5 51.3 125.2 102.0
  apply $rect m2 123.23 51.0 123.44 56.5

  # Mrs: diode on vbs, source to the tie
  apply $dev a_mrs sg13_lv_nmos 128.0 48.0 w 4 l 0.5 nf 1 {*}$mosup
  apply $rect m1 128.88 46.5 129.18 48.4
  apply $rect m1 128.0 52.32 129.18 53.0
  apply $via m1 m2 128.05 52.55 128.25 52.85
  apply $rect m2 128.05 52.0 128.44 67.0

  # Mp1, Mp2 in one well, fed from the vdd rail
  apply $dev a_mp1 sg13_lv_pmos 122.0 56.0 w 4 l 0.5 nf 2 {*}$mos
  apply $dev a_mp2 sg13_lv_pmos 127.0 56.0 w 4 l 0.5 nf 2 {*}$mos
  apply $rect nwell 121.3 55.5 130.4 62.6
  apply $rect ntap 121.8 61.1 129.9 62.1
  apply $rect ntapc 121.9 61.2 129.8 62.0
  apply $rect m1 122.6 55.3 129.1 56.23
  apply $via m1 m2 123.24 55.5 123.44 55.9
  foreach x {122.31 124.07 127.31 129.07} {
    apply $rect m1 $x 60.2 [expr {$x + 0.3}] 62.1
  }
  apply $via m1 m2 125.6 61.3 126.4 62.0
  apply $rect m2 125.5 61.2 126.5 175.0

  # Cs on vbs, and vbs along to the right side and down to its pin
  apply $dev a_cs cap_cmim 140.0 52.0 w 10 l 10
  apply $rect m5 143.0 45.8 146.0 52.5
  apply $via m1 m5 143.5 46.0 145.5 46.8
  apply $rect m6 144.0 62.0 147.0 68.4
  apply $rect m5 144.5 66.0 150.0 68.0
  apply $rect via5 144.8 66.3 146.2 67.7
  apply $via m2 m5 148.4 66.1 149.6 66.9
  apply $rect m2 128.05 66.0 172.5 67.0
  apply $rect m2 171.5 9.0 172.5 67.0
  apply $via m2 m3 171.6 9.1 172.4 10.9
  apply $rect m3 171.5 9.0 $width 11.0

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
    dict set pins $net [list $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
  }
  return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] pins $pins]
}
