* madder_buf: differential NMOS source-follower IF buffer, AC-coupled (design review R3).
* Each follower's gate is held at vdd through Rg, so its output sits at vdd - Vgs_sf at
* every corner, free of the mixer's output common mode; only the followers and the sinks
* reach the IF's DC (design review R4).  Sizes were checked with the mix bench at the five
* corners and with the offset bench (design notes, the buffer).
.subckt madder_buf vdd vss vbs outp outn ifp ifn
* Cap, Can: 2 pF (36.5 x 36.5 um cap_cmim) into the follower gates: with Rg 39 kohm the
* AC corner 1 / (2 pi Rg C) is 2.0 MHz at tt, inside the 1 to 5 MHz budget, and 2 pF
* against an estimated 85 fF at the gate loses 0.36 dB.  Bottom plate (MINUS) at outp/outn, the
* low-impedance side.
XCap gp outp cap_cmim w=36.5e-6 l=36.5e-6
XCan gn outn cap_cmim w=36.5e-6 l=36.5e-6
* bottom-plate parasitic, an estimate until the block is drawn: 1330 um2 of plate plus edges
XCapp outp vss cparasitic c=15f
XCanp outn vss cparasitic c=15f
* Rgp, Rgn: rppd 39 kohm at tt (w 0.5 um, l 77 um), gates to vdd; no DC current, so their
* mismatch adds no offset.  At 100 MHz the 2 pF shunts their noise to outp/outn.
XRgp vdd gp vss rppd w=0.5e-6 l=77e-6
XRgn vdd gn vss rppd w=0.5e-6 l=77e-6
* Mfp, Mfn: followers, 60 / 0.5 um in 6 fingers of 10 um (W L 30 um2: sigma(Vt) 0.7 mV,
* and the kit's 2 nm sigma(L) is 0.4% of L).  L 0.5 um keeps gds low; W/L 120 keeps
* Vgs_sf near 0.55 V at 1 mA, so ifp_cm is 0.52 V or more at every corner.
XMfp vdd gp ifp vss sg13_lv_nmos w=60e-6 l=0.5e-6 ng=6
XMfn vdd gn ifn vss sg13_lv_nmos w=60e-6 l=0.5e-6 ng=6
* Mkp, Mkn: sinks at vbs, 80 / 0.5 um in 20 fingers of 4 um, twenty copies of the bias
* leg's diode Mrs (4 / 0.5 um, one finger): the same finger width, so 20 Mrs currents,
* about 1 mA at tt (in 10 um fingers the sinks carried about a fifth more: design
* notes, design failure 6).
* W L 40 um2; Vdsat about 0.2 V against Vds of 0.5 V or more.
XMkp ifp vbs vss vss sg13_lv_nmos w=80e-6 l=0.5e-6 ng=20
XMkn ifn vbs vss vss sg13_lv_nmos w=80e-6 l=0.5e-6 ng=20
* estimated wire loads until the block is drawn
XCw1 gp vss cparasitic c=10f
XCw2 gn vss cparasitic c=10f
XCw3 ifp vss cparasitic c=20f
XCw4 ifn vss cparasitic c=20f
.ends madder_buf
