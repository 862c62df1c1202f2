madder model bench: conversion with the LO running, the mix bench's tones
* prf_hi and prf_lo (W, available from 50 ohm) come from the bench; LO 1.8 GHz, 0.15 V
* peak a side through 50 ohm, common mode 0.95 V; rng through 1 kohm, high range then
* low range; 1 pF on each IF output.  The same deck runs the transistors and the model.
.csparam arf_lo = {sqrt(8*50*prf_lo)}
Vdd vdd 0 {vdd}
Vrf rfs 0 sin(0 {sqrt(8*50*prf_hi)} 1.9e9)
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
save xdut.g xdut.outp xdut.outn ifp ifn
foreach rv 1 0
  if $rv = 0
    alter vrng dc = 0
    alter @vrf[sin] = [ 0 $&arf_lo 1.9e9 ]
    set range = lo
  else
    set range = hi
  end
  tran 20p 30n 0 20p
  let vg = v(xdut.g)
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  write conv_{$range}.raw vg ifp ifn outp outn
end
.endc
.end
