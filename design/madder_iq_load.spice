* madder_iq_load: one channel's load at twice madder's impedance
.subckt madder_iq_load vdd rng outp outn vss
* 504 ohm, two of madder's RL: I1/4 a side gives madder's V_R
XRLp vdd outp vss rsil w=2e-6 l=144e-6
XRLn vdd outn vss rsil w=2e-6 l=144e-6
* 0.5 pF: madder's pole and LO ripple at twice the resistance
* bottom plates (MINUS) at vdd
XCfp outp vdd cap_cmim w=18.4e-6 l=18.4e-6
XCfn outn vdd cap_cmim w=18.4e-6 l=18.4e-6
* low range: 7.5 kohm a side, madder's R2 ratio
XR2p outp xp vss rsil w=0.5e-6 l=550e-6
XR2n outn xn vss rsil w=0.5e-6 l=550e-6
* half of madder's switch at half the current: the same Ron share of R2
XMsp xp rng vdd vdd sg13_lv_pmos w=32e-6 l=0.13e-6 ng=4
XMsn xn rng vdd vdd sg13_lv_pmos w=32e-6 l=0.13e-6 ng=4

* wire loads until drawn, from madder's extraction: outp 83 fF
XCw1 outp vss cparasitic c=60f
XCw2 outn vss cparasitic c=60f
XCw3 xp vss cparasitic c=10f
XCw4 xn vss cparasitic c=10f
.ends madder_iq_load
