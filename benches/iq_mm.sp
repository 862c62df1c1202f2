madder_iq mismatch bench: gain and phase of Q against I, high range, and the IRR
* The iq bench's high range alone, for the mismatch samples: the same sources, LOs and
* loads, the wanted at 1.9 GHz and then the image at 1.7 GHz, each its own 30 ns transient
* at 20 ps from its own operating point, written under the iq bench's file names for
* post_iq's mismatch mode.  No replicas, since no operating-point figure is read here.
* Without them the transient takes slightly different steps: over 20 seeds at tt on the
* schematic, the gain and phase errors moved by at most 0.0002 dB and 0.001 degrees.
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
Cip ifip 0 1p
Cin ifin 0 1p
Cqp ifqp 0 1p
Cqn ifqn 0 1p

.control
let arf = sqrt(8*50*1e-7)
save ifip ifin ifqp ifqn xdut.g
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
  write iq_hi_{$tone}.raw ifip ifin ifqp ifqn vg
end
.endc
.end
