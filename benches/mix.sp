madder mix bench: conversion gain in both ranges, power and operating point
* -40 dBm at 1.9 GHz from 50 ohm (EMF amplitude sqrt(8 x 50 x P) = 6.32 mV),
* LO 1.8 GHz, 0.15 V peak a side through 50 ohm a side, common mode 0.95 V;
* rng through 1 kohm, high range (vdd) then low range (vss); 1 pF on each IF output.
* Each range is its own transient from its own operating point: 10 ns to settle, then
* the post's two 10 ns windows.  tmax 20 ps keeps both gains within 0.02 dB of 5 ps.
.include $ROOT/design/madder.spice
.param arf = {sqrt(8*50*1e-7)}
Vdd vdd 0 {vdd}
Vrf rfs 0 sin(0 {arf} 1.9e9)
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
* Currents come from labelled nets, never from device probes, which an
* extracted netlist renumbers.  Replicas of RL, R2 and Rset at this corner
* give the resistances: I1 from the loads' drops, Iref from Rset's.
Irl 0 nrl 100u
XRLrep nrl 0 0 rsil w=2e-6 l=72e-6
Ir2 0 nr2 100u
XR2rep nr2 0 0 rsil w=0.5e-6 l=275e-6
Iset 0 nset 100u
XRsetrep nset 0 0 rsil w=2e-6 l=81.4e-6 b=9
.control
save vdd ifp ifn xdut.g xdut.tail xdut.outp xdut.outn xdut.vbn i(vdd) nrl nr2 nset
tran 20p 30n 0 20p
let vg = v(xdut.g)
let tail = v(xdut.tail)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let idd = -i(vdd)
let i1 = (2*v(vdd) - outp - outn)/(v(nrl)/100u)
let iref = (v(vdd) - v(xdut.vbn))/(v(nset)/100u)
write mix_hi.raw vdd ifp ifn vg tail outp outn idd i1 iref
alter vrng dc=0
tran 20p 30n 0 20p
let vg = v(xdut.g)
let tail = v(xdut.tail)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let idd = -i(vdd)
* R2 is taken from vdd: the switch's drop, about 1% of R2's, is left out
let i1 = (2*v(vdd) - outp - outn)*(100u/v(nrl) + 100u/v(nr2))
let iref = (v(vdd) - v(xdut.vbn))/(v(nset)/100u)
write mix_lo.raw vdd ifp ifn vg tail outp outn idd i1 iref
.endc
.end
