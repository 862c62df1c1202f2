madder_iq noise bench: each channel's noise figure referred to M1's gate, high range (an estimate)
* As madder's noise bench: ngspice has no periodic noise analysis, so the LO is frozen at
* 16 phases of one period as DC values through the same 50 ohm a side, the I LO at
* 0.95 +- 0.15 sin(2 pi k/16) and the Q LO a quarter period later at
* 0.95 +- 0.15 sin(2 pi k/16 - pi/2), k = 0 to 15.  At each phase .noise gives the output
* noise density of v(ifip, ifin) and of v(ifqp, ifqn) at 100 MHz with the RF source as
* input.  One transient as madder's (-40 dBm at 1.9 GHz, 30 ns, tmax 20 ps) gives both
* channels' conversion gain; the Q LO runs there as in the iq bench, a SIN delay.  Each
* channel's files go to its own folder (i, q) under madder's names and vectors, for
* madder's post.
.include $ROOT/design/madder_iq.spice
.param arf = {sqrt(8*50*1e-7)}
Vdd vdd 0 {vdd}
Vrf rfs 0 dc 0 ac 1 sin(0 {arf} 1.9e9)
Rrf rfs rf 50
Vloip loips 0 dc 0.95 sin(0.95 0.15 1.8e9)
Vloin loins 0 dc 0.95 sin(0.95 -0.15 1.8e9)
Vloqp loqps 0 dc 0.95 sin(0.95 0.15 1.8e9 138.889p)
Vloqn loqns 0 dc 0.95 sin(0.95 -0.15 1.8e9 138.889p)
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

* the noise runs come first: a save list would leave .noise with no vectors
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vi = 0.15*sin(2*pi*$k/16)
  let vq = 0.15*sin(2*pi*$k/16 - pi/2)
  let vip = 0.95 + vi
  let vin = 0.95 - vi
  let vqp = 0.95 + vq
  let vqn = 0.95 - vq
  alter vloip dc = $&vip
  alter vloin dc = $&vin
  alter vloqp dc = $&vqp
  alter vloqn dc = $&vqn
  foreach ch i q
    noise v(if{$ch}p,if{$ch}n) vrf lin 1 100e6 100e6
    write {$ch}/noise_{$k}.raw onoise_spectrum
  end
end

* conversion gain
alter vloip dc = 0.95
alter vloin dc = 0.95
alter vloqp dc = 0.95
alter vloqn dc = 0.95
save ifip ifin ifqp ifqn xdut.g
tran 20p 30n 0 20p
let vg = v(xdut.g)
foreach ch i q
  let ifp = v(if{$ch}p)
  let ifn = v(if{$ch}n)
  write {$ch}/noise_gain.raw ifp ifn vg
end
.endc
.end
