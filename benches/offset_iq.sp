madder_iq offset bench: each channel's untrimmed differential IF DC offset, high range
* No RF: rf through 50 ohm to vss.  I LO as madder's, 0.15 V peak a side through 50 ohm a
* side, common mode 0.95 V; the Q LO the same a quarter period later, as a SIN delay, so
* that the operating point holds both pairs balanced.  rng through 1 kohm to vdd (high
* range); 1 pF on each IF output.  Once the LO runs, each pair's mismatch steps its
* outp - outn, and the step reaches the follower gates through the buffer's 2 MHz AC
* coupling (2 pF, 39 kohm), as madder's.  400 ns at 20 ps as madder's: over 20 mismatch
* samples at tt on the schematic the last two 10 ns windows differed by 0.014 mV at most,
* against the post's 0.05 mV.  The post takes the mean of ifp - ifn over
* the last 10 ns (18 LO periods) and checks the 10 ns before it.  Each channel's file goes
* to its own folder (i, q) under madder's name and vectors, for madder's post.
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
tran 20p 400n 0 20p
foreach ch i q
  let ifp = v(if{$ch}p)
  let ifn = v(if{$ch}n)
  write {$ch}/offset.raw ifp ifn
end
.endc
.end
