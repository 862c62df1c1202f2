* madder_gm: common-source RF transconductor M1, a 10:1 copy of Mref
.subckt madder_gm rf vbn rng g tail vss
* input coupling, six 30 x 30 um units, 8.1 pF: ten times M1's 0.8 pF at 1.9 GHz
* bottom plates (MINUS) at rf, the 50 ohm side
XCc1 g rf cap_cmim w=30e-6 l=30e-6
XCc2 g rf cap_cmim w=30e-6 l=30e-6
XCc3 g rf cap_cmim w=30e-6 l=30e-6
XCc4 g rf cap_cmim w=30e-6 l=30e-6
XCc5 g rf cap_cmim w=30e-6 l=30e-6
XCc6 g rf cap_cmim w=30e-6 l=30e-6
* gate bias, 10 kohm: no load on g at 1.9 GHz
XRb vbn g vss rppd w=1e-6 l=37e-6
* ten units of Mref, L 0.3 um as Mref so DIBL keeps 10:1
XM1 tail g s vss sg13_lv_nmos w=30e-6 l=0.3e-6 ng=8 m=10
* low-range degeneration, 28 ohm: the headroom row at ss_cold against the step at ff_cold
XRs s vss vss rsil w=10e-6 l=40.4e-6
* shorts Rs in the high range, about 1 ohm
XMsd s rng vss vss sg13_lv_nmos w=500e-6 l=0.13e-6 ng=50
.ends madder_gm
