* madder_bias: resistor-set reference for the transconductor and the buffer sinks.
* Iref = (vdd - Vgs_ref)/Rset; Rset is rsil like the loads, so the load's DC drop
* V_R = I1 RL/2 = 5 (RL/Rset)(vdd - Vgs_ref) carries neither the resistor corner
* nor its temperature coefficient (design review R5).
* vbn: gate bias of M1 (through Rb in madder_gm); vbs: gate bias of the buffer sinks.
.subckt madder_bias vdd vss rng vbn vbs
* Rset: 10 segments of the load's unit width (w 2 um), about 2.8 kohm at tt:
* Iref about 0.25 mA at tt, 0.15 mA at ss_cold.
XRset vdd vbn vss rsil w=2e-6 l=81.4e-6 b=9
* Mref: one unit of M1 (w 15 um, l 0.3 um), same L so DIBL tracks (R2).
XMref vbn vbn sr vss sg13_lv_nmos w=15e-6 l=0.3e-6 ng=4
* Rr, Msdr: the reference's copy of M1's switched degeneration (madder_gm Rs, Msd),
* scaled by the current through sr (Iref + Ic = 1.2 Iref against I1 = 10 Iref):
* Rr = Rs / 0.12 = 250 ohm (rsil w 2 um, l 71 um), Msdr = 0.12 Msd = 60 um.
XRr sr vss vss rsil w=2e-6 l=71e-6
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
