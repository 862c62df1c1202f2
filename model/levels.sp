madder model bench: RF level steps with the LO held balanced, for the cubic term
* 1.9 GHz from 50 ohm at -40, -20, -16, -12, -8 and -4 dBm, 10 ns a level; each level is read
* over its last 10 RF periods.  LO at 0.95 V on both sides through 50 ohm.
.param p1 = 1e-7 p2 = 1e-5 p3 = 2.512e-5 p4 = 6.310e-5 p5 = 1.585e-4 p6 = 3.981e-4
Vdd vdd 0 {vdd}
Vamp amp 0 pwl(0 {sqrt(400*p1)} 10n {sqrt(400*p1)} 10.05n {sqrt(400*p2)} 20n {sqrt(400*p2)}
+ 20.05n {sqrt(400*p3)} 30n {sqrt(400*p3)} 30.05n {sqrt(400*p4)} 40n {sqrt(400*p4)}
+ 40.05n {sqrt(400*p5)} 50n {sqrt(400*p5)} 50.05n {sqrt(400*p6)} 60n {sqrt(400*p6)})
Brf rfs 0 v = v(amp) * sin(2 * pi * 1.9e9 * time)
Rrf rfs rf 50
Vlop lop 0 0.95
Vlon lon 0 0.95
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
.control
save xdut.g xdut.outp xdut.outn
foreach rv 1 0
  if $rv = 0
    alter vrng dc = 0
    set range = lo
  else
    set range = hi
  end
  tran 20p 60n 0 20p
  let vg = v(xdut.g)
  let outs = v(xdut.outp) + v(xdut.outn)
  write levels_{$range}.raw vg outs
end
.endc
.end
