madder iip3 bench: two-tone third-order input intercept, low range
* Two RF tones, 1.900 and 1.905 GHz, each at an available power pin from the one 50 ohm
* source (EMF amplitude sqrt(8 x 50 x P) each, the two in series); the post takes pin as
* its argument (signoff/madder.toml) and the two must agree.  LO 1.8 GHz, 0.15 V peak a
* side through 50 ohm a side, common mode 0.95 V; rng through 1 kohm to vss (low range);
* 1 pF on each IF output.  IF tones at 100 and 105 MHz, third-order products at 95 and
* 110 MHz, all whole over 200 ns: the post measures the last 200 ns and checks the
* fundamental over the 200 ns before it; 450 ns leaves 50 ns of start-up.  The products
* sit 50 dB under the tones, near the default reltol's error, so reltol is 1e-4: then
* 20 ps and 5 ps agree within 0.001 dB (tt and ss_cold, extracted).
.include $ROOT/design/madder.spice
.options reltol=1e-4
.param pin = -25
.param arf = {sqrt(8*50*1e-3*pow(10, pin/10))}
Vdd vdd 0 {vdd}
Vrf1 rf1 0 sin(0 {arf} 1.900e9)
Vrf2 rfs rf1 sin(0 {arf} 1.905e9)
Rrf rfs rf 50
Vlop lops 0 sin(0.95 0.15 1.8e9)
Vlon lons 0 sin(0.95 -0.15 1.8e9)
Rlop lops lop 50
Rlon lons lon 50
Vrng rngs 0 0
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
.control
save ifp ifn xdut.g
tran 20p 450n 0 20p
let vg = v(xdut.g)
write iip3.raw ifp ifn vg
.endc
.end
