* madder_load: rsil loads, IF filter capacitors and the range switch
.subckt madder_load vdd rng outp outn vss
* 252 ohm, the same width as Rset
XRLp vdd outp vss rsil w=2e-6 l=72e-6
XRLn vdd outn vss rsil w=2e-6 l=72e-6
* 1.0 pF: IF pole near 500 MHz at tt, LO ripple at the drains about 0.1 V
* bottom plates (MINUS) at vdd
XCfp outp vdd cap_cmim w=26e-6 l=26e-6
XCfn outn vdd cap_cmim w=26e-6 l=26e-6
* low range: 3.7 kohm a side, about 0.6 dB of the step
XR2p outp xp vss rsil w=0.5e-6 l=275e-6
XR2n outn xn vss rsil w=0.5e-6 l=275e-6
* one switch a side at the supply end; Ron about 25 ohm at ss_cold
XMsp xp rng vdd vdd sg13_lv_pmos w=64e-6 l=0.13e-6 ng=8
XMsn xn rng vdd vdd sg13_lv_pmos w=64e-6 l=0.13e-6 ng=8
.ends madder_load
