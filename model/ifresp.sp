madder model sweep: conversion gain against IF frequency
* frf (Hz) = 1.8 GHz + the IF, at -40 dBm from 50 ohm; tstop and the read window come
* from the sweep.  LO and loads as in the mix bench; high range, then low range.  The same
* deck runs the model (model/sweep.tcl) and the transistors (model/bench.tcl ifresp).
Vdd vdd 0 {vdd}
Vrf rfs 0 sin(0 {sqrt(8*50*1e-7)} {frf})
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
save xdut.g ifp ifn
foreach rv 1 0
  if $rv = 0
    alter vrng dc = 0
    set range = lo
  else
    set range = hi
  end
  tran 20p $&tstop 0 20p
  let vg = v(xdut.g)
  write ifresp_{$range}.raw vg ifp ifn
end
.endc
.end
