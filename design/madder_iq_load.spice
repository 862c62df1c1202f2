* madder_iq_load: one channel's load at 2.2 times madder's impedance
.subckt madder_iq_load vdd rng outp outn vss
* 554 ohm, 1.1 times two of madder's RL: the gain that the headroom at ss_cold needs,
* and no more, because the drains then limit the low range's P1dB at ff_hot
XRLp vdd outp vss rsil w=2e-6 l=158.4e-6
XRLn vdd outn vss rsil w=2e-6 l=158.4e-6
* 0.46 pF: madder's pole and LO ripple at 2.2 times the resistance
* bottom plates (MINUS) at vdd
XCfp outp vdd cap_cmim w=17.5e-6 l=17.5e-6
XCfn outn vdd cap_cmim w=17.5e-6 l=17.5e-6
* low range: 13.7 kohm a side, about 0.35 dB of the step, so that Rs can buy headroom
XR2p outp xp vss rsil w=0.5e-6 l=1000e-6
XR2n outn xn vss rsil w=0.5e-6 l=1000e-6
* half of madder's switch: Ron under 1% of R2 at ss_cold
XMsp xp rng vdd vdd sg13_lv_pmos w=32e-6 l=0.13e-6 ng=4
XMsn xn rng vdd vdd sg13_lv_pmos w=32e-6 l=0.13e-6 ng=4
.ends madder_iq_load
