madder_iq p1db bench: input 1 dB compression of each channel in both ranges
* madder's plan: a -30 dBm reference, then 1 dB steps from -15 dBm (low range) or -24 dBm
* (high range), each level its own 30 ns transient at 10 ps (10 ns to settle, two 10 ns
* windows).  One transient gives both channels, so the steps go on until both are past
* their crossing, or up to -6 dBm.  The channel that crosses first gets deeper steps,
* which its post reads but does not judge.  The high range's lowest P1dB on the schematic
* over the 24 crossings is -20.4 dBm at ff, 1.08 V, 85 C, wcs, 3.6 dB above its first step.
* Available power of the 50 ohm source at 1.9 GHz (EMF amplitude sqrt(8 x 50 x P)).  I LO
* as madder's, 0.15 V peak a side through 50 ohm a side, common mode 0.95 V.  The Q LO is
* the same a quarter period later, as a SIN delay, so that the operating point holds the Q
* pair balanced as it does the I pair.  rng through 1 kohm; 1 pF on each IF output.  Each
* channel's files go to its own folder (i, q) under madder's names and vectors, for
* madder's post.
.include $ROOT/design/madder_iq.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vrf rfs 0 sin(0 10m 1.9e9)
Rrf rfs rf 50
Vloip loips 0 sin(0.95 0.15 1.8e9)
Vloin loins 0 sin(0.95 -0.15 1.8e9)
Vloqp loqps 0 sin(0.95 0.15 1.8e9 138.889p)
Vloqn loqns 0 sin(0.95 -0.15 1.8e9 138.889p)
Rloip loips loip 50
Rloin loins loin 50
Rloqp loqps loqp 50
Rloqn loqns loqn 50
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cip ifip 0 1p
Cin ifin 0 1p
Cqp ifqp 0 1p
Cqn ifqn 0 1p
Xdut vdd 0 rf loip loin loqp loqn rng ifip ifin ifqp ifqn madder_iq
.control
shell mkdir -p i q
save ifip ifin ifqp ifqn xdut.g xdut.taili xdut.tailq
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
  set past_i = 0
  set past_q = 0
  set more = 1
  while $more > 0
    let arf = sqrt(8*50*1e-3*10^(-$p/10))
    alter @vrf[sin] = [ 0 $&arf 1.9e9 ]
    tran 10p 30n 0 10p
    let vg = v(xdut.g)

    * where to stop: the post's DFT (trapezoid over the last 10 ns on the simulator's
    * own points, the window's first point interpolated), the gate's tone once
    let last = length(time) - 1
    let t0 = time[last] - 10n
    let ta = time[0,last - 1]
    let tb = time[1,last]
    let cut = ta lt t0
    let tc = ta + (t0 - ta)*cut
    let h = 0.5*(tb - tc)*(tb gt t0)
    let ga = vg[0,last - 1]
    let gc = ga + (vg[1,last] - ga)*(tc - ta)/(tb - ta)
    let wi = 2*pi*100e6
    let wr = 2*pi*1.9e9
    let gre = mean(h*(gc*cos(wr*tc) + vg[1,last]*cos(wr*tb)))
    let gim = mean(h*(gc*sin(wr*tc) + vg[1,last]*sin(wr*tb)))

    foreach ch i q
      let ifp = v(if{$ch}p)
      let ifn = v(if{$ch}n)
      let tail = v(xdut.tail{$ch})
      write {$ch}/p1db_{$range}_m{$p}.raw ifp ifn vg tail

      let x = ifp - ifn
      let xa = x[0,last - 1]
      let xc = xa + (x[1,last] - xa)*(tc - ta)/(tb - ta)
      let ifre = mean(h*(xc*cos(wi*tc) + x[1,last]*cos(wi*tb)))
      let ifim = mean(h*(xc*sin(wi*tc) + x[1,last]*sin(wi*tb)))
      let gdb_{$ch} = db(sqrt((ifre^2 + ifim^2)/(gre^2 + gim^2)))
    end
    echo level -$p dBm, range $range: about $&gdb_i dB on I, $&gdb_q dB on Q

    * stop once both channels are past the crossing by 0.02 dB, so that the post sees it too
    if $p = 30
      set g0_i = "$&gdb_i"
      set g0_q = "$&gdb_q"
      set p = $first
    else
      if gdb_i < $g0_i - 1.02
        set past_i = 1
      end
      if gdb_q < $g0_q - 1.02
        set past_q = 1
      end
      if $past_i + $past_q > 1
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
