* madder_bias: resistor-set reference for the transconductor and the buffer sinks.
* Iref = (vdd - Vgs_ref)/Rset; Rset is rsil like the loads, so the load's DC drop
* V_R = I1 RL/2 = 5 (RL/Rset)(vdd - Vgs_ref) carries neither the resistor corner
* nor its temperature coefficient (design review R5).
* vbn: gate bias of M1 (through Rb in madder_gm); vbs: gate bias of the buffer sinks.
.subckt madder_bias vdd vss rng vbn vbs
* Rset: 10 segments of the load's unit width (w 2 um), about 2.8 kohm at tt:
* Iref 0.24 mA at tt, 0.20 mA at ss_cold, 0.15 to 0.41 mA over the corners (mix bench).
XRset vdd vbn vss rsil w=2e-6 l=81.4e-6 b=9
* Mref: one unit of M1 (w 15 um, l 0.3 um), same L so DIBL tracks (R2).
XMref vbn vbn sr vss sg13_lv_nmos w=15e-6 l=0.3e-6 ng=4
* Rr, Msdr: the reference's share of the range switch, under Mref.  An exact copy of
* M1's switched degeneration (madder_gm Rs, Msd), scaled by the current through sr
* (Iref + Ic = 1.2 Iref against I1 = 10 Iref), would be Rs / 0.12 = 333 ohm; Rr is 560 ohm
* (rsil w 2 um, l 160 um).  In the low range its larger drop lowers Iref and lifts vbn,
* so M1 runs at about 1.1 of its high-range current (1.08 at tt, 1.10 at ss_cold): a
* larger I1 Rs, the swing M1 takes before it cuts off, which is what compresses first
* in the low range (design notes, design failure 3).  The sink leg follows Iref, so
* the buffer runs at less current in the low range, where its IF swing is 6 dB
* smaller.  Msdr = 0.12 Msd = 60 um shorts Rr in the high range.
XRr sr vss vss rsil w=2e-6 l=160e-6
XMsdr sr rng vss vss sg13_lv_nmos w=60e-6 l=0.13e-6 ng=6
* Cb: decouples vbn (M1's noise copy and LO kick-back), 20 x 20 um = 0.6 pF;
* bottom plate (MINUS) at vss, so its plate parasitic is shorted.
XCb vbn vss cap_cmim w=20e-6 l=20e-6
* Sink leg: Mc (a fifth of Mref) copies 0.2 Iref into the PMOS diode Mp1; Mp2 returns it to the
* diode Mrs (0.5 um, the sinks' L, at a twentieth of their width: 1 mA a sink),
* whose gate is vbs (R3).  vbs is then a copy of the
* rsil-set Iref, not of a second resistor corner.
XMc  xc vbn sr vss sg13_lv_nmos w=3e-6 l=0.3e-6 ng=1
XMp1 xc xc vdd vdd sg13_lv_pmos w=8e-6 l=0.5e-6 ng=2
XMp2 vbs xc vdd vdd sg13_lv_pmos w=8e-6 l=0.5e-6 ng=2
XMrs vbs vbs vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=1
XCs vbs vss cap_cmim w=10e-6 l=10e-6
* estimated wire loads until the block is drawn
XCw1 vbn vss cparasitic c=15f
XCw2 vbs vss cparasitic c=15f
XCw3 xc vss cparasitic c=5f
XCw4 sr vss cparasitic c=5f
.ends madder_bias
