* madder_bias: resistor-set reference for the transconductor and the buffer sinks
.subckt madder_bias vdd vss rng vbn vbs
* rsil like the loads, so V_R = 5 (RL/Rset)(vdd - Vgs) loses the resistor corner
XRset vdd vbn vss rsil w=2e-6 l=81.4e-6 b=9
* one unit of M1
XMref vbn vbn sr vss sg13_lv_nmos w=30e-6 l=0.3e-6 ng=8
* The reference's share of the range switch.  An exact copy of Rs scaled to the
* 1.2 Iref through sr would be 233 ohm; 315 ohm keeps I1 near its high-range value
* in the low range.  More I1 there (350 ohm, 1.1 I1) cost the low range 0.6 dB of
* P1dB at ff_hot; less (280 ohm) cost 0.1 dB of headroom at ss_cold.
XRr sr vss vss rsil w=2e-6 l=90e-6
XMsdr sr rng vss vss sg13_lv_nmos w=60e-6 l=0.13e-6 ng=6
XCb vbn vss cap_cmim w=20e-6 l=20e-6
* sink leg: 0.2 Iref mirrored twice into Mrs, a twentieth of a sink
XMc  xc vbn sr vss sg13_lv_nmos w=6e-6 l=0.3e-6 ng=2
XMp1 xc xc vdd vdd sg13_lv_pmos w=8e-6 l=0.5e-6 ng=2
XMp2 vbs xc vdd vdd sg13_lv_pmos w=8e-6 l=0.5e-6 ng=2
XMrs vbs vbs vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=1
XCs vbs vss cap_cmim w=10e-6 l=10e-6
.ends madder_bias
