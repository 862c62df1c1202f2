madder_iq iq bench: each channel's gain in both ranges, the image, power, operating point and LO interface
* -40 dBm from 50 ohm (EMF amplitude sqrt(8 x 50 x P) = 6.32 mV), the wanted at 1.9 GHz and
* then the image at 1.7 GHz, high range (rng at vdd) then low range (vss), each of the four
* its own transient from its own operating point: 10 ns to settle, then the post's two
* 10 ns windows (19 wanted, 17 image and 18 LO periods).  I LO as madder's, 0.15 V peak
* a side through 50 ohm a side, common mode 0.95 V; Q LO the same a quarter period later.
* The Q LO is written as a 138.889 ps delay, not as SIN's phase of -90 degrees: with the
* phase, the operating point holds the Q pair fully steered, and the step that follows
* takes the buffer's AC coupling tens of ns to forget.  After the delay the two forms are
* the same wave.  rng through 1 kohm; 1 pF on each IF output.
* Two more transients, high range at the wanted, for the LO interface: the Q LO 5% larger
* (0.1575 V peak a side), then the Q LO at its own amplitude with its common mode at 0.97 V.
.include $ROOT/design/madder_iq.spice
Vdd vdd 0 {vdd}
Vrf rfs 0 sin(0 6.32456m 1.9e9)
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
Xdut vdd 0 rf loip loin loqp loqn rng ifip ifin ifqp ifqn madder_iq

* IF loads through 0 V sources, which give each load's current
Vmip ifip cip 0
Vmin ifin cin 0
Vmqp ifqp cqp 0
Vmqn ifqn cqn 0
Cip cip 0 1p
Cin cin 0 1p
Cqp cqp 0 1p
Cqn cqn 0 1p

* A follower carries its sink's current and its load's.  A replica of a sink with its
* drain held at that output by a VCVS gives the sink's current without a device probe.
* The replicas must follow madder_iq_buf's sinks (52 / 0.5 um a side), and the resistor
* replicas below its RL and R2: a resized block needs them resized here too.
Erip drip 0 ifip 0 1
Erin drin 0 ifin 0 1
Erqp drqp 0 ifqp 0 1
Erqn drqn 0 ifqn 0 1
XMkrip drip xdut.vbs 0 0 sg13_lv_nmos w=52e-6 l=0.5e-6 ng=13
XMkrin drin xdut.vbs 0 0 sg13_lv_nmos w=52e-6 l=0.5e-6 ng=13
XMkrqp drqp xdut.vbs 0 0 sg13_lv_nmos w=52e-6 l=0.5e-6 ng=13
XMkrqn drqn xdut.vbs 0 0 sg13_lv_nmos w=52e-6 l=0.5e-6 ng=13

* Replicas of RL, R2 and Rset at this corner give the resistances: I1 from the loads'
* drops, Iref from Rset's.
Irl 0 nrl 100u
XRLrep nrl 0 0 rsil w=2e-6 l=158.4e-6
Ir2 0 nr2 100u
XR2rep nr2 0 0 rsil w=0.5e-6 l=1000e-6
Iset 0 nset 100u
XRsetrep nset 0 0 rsil w=2e-6 l=81.4e-6 b=9

.control
let arf = sqrt(8*50*1e-7)
let vrng_hi = @vdd[dc]
save vdd ifip ifin ifqp ifqn xdut.g xdut.taili xdut.tailq xdut.outip xdut.outin xdut.outqp xdut.outqn
+ xdut.vbn i(vdd) i(vmip) i(vmin) i(vmqp) i(vmqn) i(erip) i(erin) i(erqp) i(erqn) nrl nr2 nset
foreach rv 1 0
  if $rv = 0
    alter vrng dc=0
    set range = lo
  else
    set range = hi
  end
  foreach tv 1 0
    if $tv = 1
      alter @vrf[sin] = [ 0 $&arf 1.9e9 ]
      set tone = w
    else
      alter @vrf[sin] = [ 0 $&arf 1.7e9 ]
      set tone = m
    end
    tran 20p 30n 0 20p
    let vg = v(xdut.g)
    let taili = v(xdut.taili)
    let tailq = v(xdut.tailq)
    let outip = v(xdut.outip)
    let outin = v(xdut.outin)
    let outqp = v(xdut.outqp)
    let outqn = v(xdut.outqn)
    let idd = -i(vdd)
    let rl = v(nrl)/100u
    let r2 = v(nr2)/100u
    * in the low range R2 joins RL from vdd; the switch's drop, about 1% of R2's, is left out
    if $rv = 0
      let gl = 1/rl + 1/r2
    else
      let gl = 1/rl
    end
    let i1i = (2*v(vdd) - outip - outin)*gl
    let i1q = (2*v(vdd) - outqp - outqn)*gl
    let iref = (v(vdd) - v(xdut.vbn))/(v(nset)/100u)
    let fip = i(vmip) - i(erip)
    let fin = i(vmin) - i(erin)
    let fqp = i(vmqp) - i(erqp)
    let fqn = i(vmqn) - i(erqn)
    write iq_{$range}_{$tone}.raw vdd ifip ifin ifqp ifqn vg taili tailq outip outin outqp outqn idd i1i i1q iref fip fin fqp fqn
  end
end

* LO interface
alter vrng dc = $&vrng_hi
alter @vrf[sin] = [ 0 $&arf 1.9e9 ]
foreach qv 1 0
  if $qv = 1
    alter @vloqp[sin] = [ 0.95 0.1575 1.8e9 138.889p ]
    alter @vloqn[sin] = [ 0.95 -0.1575 1.8e9 138.889p ]
    set run = qamp
  else
    alter @vloqp[sin] = [ 0.97 0.15 1.8e9 138.889p ]
    alter @vloqn[sin] = [ 0.97 -0.15 1.8e9 138.889p ]
    set run = qcm
  end
  tran 20p 30n 0 20p
  let vg = v(xdut.g)
  write iq_hi_w_{$run}.raw ifip ifin ifqp ifqn vg
end
.endc
.end
