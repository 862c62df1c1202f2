* madder_iq_gm: madder's transconductor with M1's ten units split between two tails
.subckt madder_iq_gm rf vbn rng g taili tailq vss
* input coupling as madder: 8.1 pF, ten times M1's gate at 1.9 GHz
XCc1 g rf cap_cmim w=30e-6 l=30e-6
XCc2 g rf cap_cmim w=30e-6 l=30e-6
XCc3 g rf cap_cmim w=30e-6 l=30e-6
XCc4 g rf cap_cmim w=30e-6 l=30e-6
XCc5 g rf cap_cmim w=30e-6 l=30e-6
XCc6 g rf cap_cmim w=30e-6 l=30e-6
* gate bias, 10 kohm
XRb vbn g vss rppd w=1e-6 l=37e-6
* five units of Mref into each tail: one gate, one source, so I and Q share I1 and gm
XM1i taili g s vss sg13_lv_nmos w=30e-6 l=0.3e-6 ng=8 m=5
XM1q tailq g s vss sg13_lv_nmos w=30e-6 l=0.3e-6 ng=8 m=5
* low-range degeneration, 29.4 ohm: 5% over madder's buys headroom at ss_cold, R2 gives back the step
XRs s vss vss rsil w=10e-6 l=42.4e-6
* shorts Rs in the high range, about 1 ohm as madder's
XMsd s rng vss vss sg13_lv_nmos w=500e-6 l=0.13e-6 ng=50
.ends madder_iq_gm
