madder noise bench: noise figure referred to M1's gate, high range (an estimate)
* ngspice has no periodic noise analysis.  The LO is frozen at 16 phases of one period,
* lop = 0.95 + 0.15 sin(2 pi k/16) and lon = 0.95 - 0.15 sin(2 pi k/16), k = 0 to 15, as DC
* values through the same 50 ohm a side (both steered states and the crossings), and .noise
* gives the output noise density of v(ifp, ifn) at 100 MHz with the RF source as input.  The
* post averages the 16 output noise powers and refers them to the input through the
* conversion gain of a transient run in this deck, as the mix bench's high range (-40 dBm
* at 1.9 GHz, 30 ns, tmax 20 ps).  The kit's rsil and rppd are noisy in .noise: alone at
* 27 C, the load's rsil (w 2 um, l 72 um) gave 2.05 nV/sqrt(Hz), 4kTR of 254 ohm, and the
* buffer's rppd (w 0.5 um, l 77 um) 25.4 nV/sqrt(Hz), 4kTR of 39 kohm.
.include $ROOT/design/madder.spice
.param arf = {sqrt(8*50*1e-7)}
Vdd vdd 0 {vdd}
Vrf rfs 0 dc 0 ac 1 sin(0 {arf} 1.9e9)
Rrf rfs rf 50
Vlop lops 0 dc 0.95 sin(0.95 0.15 1.8e9)
Vlon lons 0 dc 0.95 sin(0.95 -0.15 1.8e9)
Rlop lops lop 50
Rlon lons lon 50
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
.control
* the noise runs come first: a save list would leave .noise with no vectors
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vlo = 0.15*sin(2*pi*$k/16)
  let vp = 0.95 + vlo
  let vn = 0.95 - vlo
  alter vlop dc = $&vp
  alter vlon dc = $&vn
  noise v(ifp,ifn) vrf lin 1 100e6 100e6
  write noise_{$k}.raw onoise_spectrum
end
alter vlop dc = 0.95
alter vlon dc = 0.95
save ifp ifn xdut.g
tran 20p 30n 0 20p
let vg = v(xdut.g)
write noise_gain.raw ifp ifn vg
.endc
.end
