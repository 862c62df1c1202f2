madder op bench: the gain chain's hand-table figures from labelled nets
* High range.  With the LO balanced (lop = lon = 0.95 V) each side carries I1/2
* and its low-frequency gain from g is gm RL/2, so gm/I is twice that gain over
* the loads' total drop I1 RL, and RL cancels.  Then the LO is frozen at its
* crest (lop 1.1 V, lon 0.8 V) for the steered path's gain, pole and the
* buffer's gain.  RL comes from a replica at this corner.
.include $ROOT/design/madder.spice
Vdd vdd 0 {vdd}
Vrf rfs 0 0 ac 1
Rrf rfs rf 50
Vlop lops 0 0.95
Vlon lons 0 0.95
Rlop lops lop 50
Rlon lons lon 50
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
Irl 0 nrl 100u
XRLrep nrl 0 0 rsil w=2e-6 l=72e-6
.control
* balanced LO
op
let drop = 2*v(vdd) - v(xdut.outp) - v(xdut.outn)
let v_r = drop/2
let rl_ohm = v(nrl)/100u
let i1_ma = 1e3*drop/rl_ohm
print v_r rl_ohm i1_ma
ac lin 1 5e6 5e6
let hcm = abs(v(xdut.outp)/v(xdut.g))
let gm_over_i = 2*hcm/op1.drop
print gm_over_i

* LO frozen at its crest
alter vlop dc=1.1
alter vlon dc=0.8
op
ac lin 801 5e6 4.005e9
let hout = abs(v(xdut.outp)/v(xdut.g))
let asfv = abs(v(ifp)/v(xdut.outp))
meas ac h100 find hout at=1e8
meas ac h0 find hout at=5e6
meas ac a_sf find asfv at=1e8
let h3 = h0/sqrt(2)
meas ac fpole when hout=h3
let h_frozen = h100
let fp_mhz = fpole/1e6
print h_frozen a_sf fp_mhz
.endc
.end
