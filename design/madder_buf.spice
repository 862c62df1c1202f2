* madder_buf: differential NMOS source-follower IF buffer, AC-coupled (design review R3).
.subckt madder_buf vdd vss vbs outp outn ifp ifn
* Cap, Can: 2 pF (36.5 x 36.5 um cap_cmim) into the follower gates; with Rg 40 kohm the
* AC corner is 2 MHz.  Bottom plate (MINUS) at outp/outn, the low-impedance side.
XCap gp outp cap_cmim w=36.5e-6 l=36.5e-6
XCan gn outn cap_cmim w=36.5e-6 l=36.5e-6
XCapp outp vss cparasitic c=40f
XCanp outn vss cparasitic c=40f
* Rgp, Rgn: rppd 40 kohm (w 0.5 um, l 77 um), gates to vdd: the followers sit at
* vdd - Vgs_sf at every corner, free of the mixer's output common mode.
XRgp vdd gp vss rppd w=0.5e-6 l=77e-6
XRgn vdd gn vss rppd w=0.5e-6 l=77e-6
* Mfp, Mfn: followers, 40 / 0.25 um (W L 10 um2: sigma(Vt) about 1.2 mV), 1 mA each.
XMfp vdd gp ifp vss sg13_lv_nmos w=40e-6 l=0.25e-6 ng=4
XMfn vdd gn ifn vss sg13_lv_nmos w=40e-6 l=0.25e-6 ng=4
* Mkp, Mkn: sinks at vbs, 80 / 0.5 um (W L 40 um2), 20 copies of Mrs (4 / 0.5 um).
XMkp ifp vbs vss vss sg13_lv_nmos w=80e-6 l=0.5e-6 ng=8
XMkn ifn vbs vss vss sg13_lv_nmos w=80e-6 l=0.5e-6 ng=8
* estimated wire loads until the block is drawn
XCw1 gp vss cparasitic c=10f
XCw2 gn vss cparasitic c=10f
XCw3 ifp vss cparasitic c=20f
XCw4 ifn vss cparasitic c=20f
.ends madder_buf
