madder_iq offset bench: each channel's untrimmed differential IF DC offset, high range
* No RF: rf through 50 ohm to vss.  I LO as madder's, 0.15 V peak a side through 50 ohm a
* side, common mode 0.95 V; the Q LO the same a quarter period later, as a SIN delay, so
* that the operating point holds both pairs balanced.  rng through 1 kohm to vdd (high
* range); 1 pF on each IF output.  Once the LO runs, each pair's mismatch steps its
* outp - outn, and the step reaches the follower gates through the buffer's 2 MHz AC
* coupling (2 pF, 39 kohm), as madder's, where it decays with about 84 ns.  We stop at
* 200 ns and the post (extrapolate) takes the settled value of that decay from the means of
* ifp - ifn over 80 to 120, 120 to 160 and 160 to 200 ns (72 LO periods each).  A step too
* small to resolve gets the two-window check on the last 10 ns instead.  From 80 ns on the
* decay is one exponential, 0.62 a window on every seed with a large step.  Over 20
* mismatch samples at tt on the schematic (with its estimated wire loads) the 200 ns figures
* were within 0.014 mV of a 1 us run's, seed by seed, the worst being a small step with a
* faster part of the other sign.
* The 400 ns run with the two-window check alone was up to 0.11 mV off, because 10 ns
* windows hardly see a decay of 84 ns.  The step is 40 ps: over the 20 samples at tt on the
* extraction every seed's figure was within 0.005 mV of the same seed at 20 ps, with half
* the steps.  Each channel's file goes to its own folder (i, q) under madder's name and
* vectors, for madder's post.
.include $ROOT/design/madder_iq.spice
Vdd vdd 0 {vdd}
Rrf rf 0 50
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
save ifip ifin ifqp ifqn
tran 40p 200n 0 40p
foreach ch i q
  let ifp = v(if{$ch}p)
  let ifn = v(if{$ch}n)
  write {$ch}/offset.raw ifp ifn
end
.endc
.end
