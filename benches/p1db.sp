madder p1db bench: input 1 dB compression in both ranges
* A -30 dBm reference, then 1 dB steps from a first step up to the first one past the
* crossing: the low range from -15 dBm, the high range from -24 dBm, up to -6 dBm at
* most.  The high range's P1dB is lowest at ff, 1.08 V, 85 C, worst-case passives:
* -20.2 dBm on the schematic, -19.7 dBm extracted.  The stop reads the gain as the post
* does, so that the post finds the same crossing.  Available power of the 50 ohm source
* at 1.9 GHz (EMF amplitude sqrt(8 x 50 x P)); LO 1.8 GHz, 0.15 V peak a side through
* 50 ohm a side, common mode 0.95 V; 1 pF on each IF output.
* Low range (the specification's row) and high range (the headroom the low range buys).
* Each level is its own transient from its own operating point: 10 ns to settle and two
* 10 ns windows.  tmax 10 ps keeps the low range's P1dB within 0.01 dB of 5 ps at tt, where
* 20 ps moved it by 0.08 dB.  Gear with reltol 1e-4 keeps the steps past compression from
* stalling.
.include $ROOT/design/madder.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vrf rfs 0 sin(0 10m 1.9e9)
Rrf rfs rf 50
Vlop lops 0 sin(0.95 0.15 1.8e9)
Vlon lons 0 sin(0.95 -0.15 1.8e9)
Rlop lops lop 50
Rlon lons lon 50
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
.control
save ifp ifn xdut.g xdut.tail
foreach rv 1 0
  if $rv = 0
    alter vrng dc=0
    set range = lo
    set first = 15
  else
    set range = hi
    set first = 24
  end
  set p = 30
  set g0 = 0
  set more = 1
  while $more > 0
    let arf = sqrt(8*50*1e-3*10^(-$p/10))
    alter @vrf[sin] = [ 0 $&arf 1.9e9 ]
    tran 10p 30n 0 10p
    let vg = v(xdut.g)
    let tail = v(xdut.tail)
    write p1db_{$range}_m{$p}.raw ifp ifn vg tail

    * where to stop: the post's DFT (trapezoid over the last 10 ns on the simulator's
    * own points, the window's first point interpolated)
    let x = v(ifp) - v(ifn)
    let last = length(time) - 1
    let t0 = time[last] - 10n
    let ta = time[0,last - 1]
    let tb = time[1,last]
    let xa = x[0,last - 1]
    let ga = vg[0,last - 1]
    let cut = ta lt t0
    let tc = ta + (t0 - ta)*cut
    let xc = xa + (x[1,last] - xa)*(tc - ta)/(tb - ta)
    let gc = ga + (vg[1,last] - ga)*(tc - ta)/(tb - ta)
    let h = 0.5*(tb - tc)*(tb gt t0)
    let wi = 2*pi*100e6
    let wr = 2*pi*1.9e9
    let ifre = mean(h*(xc*cos(wi*tc) + x[1,last]*cos(wi*tb)))
    let ifim = mean(h*(xc*sin(wi*tc) + x[1,last]*sin(wi*tb)))
    let gre = mean(h*(gc*cos(wr*tc) + vg[1,last]*cos(wr*tb)))
    let gim = mean(h*(gc*sin(wr*tc) + vg[1,last]*sin(wr*tb)))
    let gdb = db(sqrt((ifre^2 + ifim^2)/(gre^2 + gim^2)))
    echo level -$p dBm, range $range: about $&gdb dB

    * stop past the crossing by 0.02 dB, so that the post sees it too
    if $p = 30
      set g0 = "$&gdb"
      set p = $first
    else
      if gdb < $g0 - 1.02
        set more = 0
      end
      let next = $p - 1
      set p = "$&next"
      if $p < 6
        set more = 0
      end
    end
  end
end
.endc
.end
