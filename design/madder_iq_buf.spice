* madder_iq_buf: one channel's AC-coupled source-follower IF buffer at 0.7 mA a side
.subckt madder_iq_buf vdd vss vbs outp outn gp gn ifp ifn
* 1 pF a side, one 26 x 26 um unit; with Rg the AC corner is 2.8 MHz at tt
* bottom plates (MINUS) at outp/outn
XCap gp outp cap_cmim w=26e-6 l=26e-6
XCan gn outn cap_cmim w=26e-6 l=26e-6
* 56 kohm gates to vdd; no DC current, so no offset
XRgp vdd gp vss rppd w=0.5e-6 l=110e-6
XRgn vdd gn vss rppd w=0.5e-6 l=110e-6
* followers in halves for ABBA, 40 / 0.5 um a side: madder's density at 0.7 mA
XMfpa vdd gp ifp vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=2
XMfpb vdd gp ifp vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=2
XMfna vdd gn ifn vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=2
XMfnb vdd gn ifn vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=2
* sinks in halves of seven and six Mrs fingers, 52 / 0.5 um a side: about 0.68 mA, which
* leaves room for the LO current into 1 pF and holds the power near 7.2 mW at tt
XMkpa ifp vbs vss vss sg13_lv_nmos w=28e-6 l=0.5e-6 ng=7
XMkpb ifp vbs vss vss sg13_lv_nmos w=24e-6 l=0.5e-6 ng=6
XMkna ifn vbs vss vss sg13_lv_nmos w=28e-6 l=0.5e-6 ng=7
XMknb ifn vbs vss vss sg13_lv_nmos w=24e-6 l=0.5e-6 ng=6

* wire loads until drawn, from madder's extraction: gp 30 fF
XCw1 gp vss cparasitic c=25f
XCw2 gn vss cparasitic c=25f
XCw3 ifp vss cparasitic c=20f
XCw4 ifn vss cparasitic c=20f
.ends madder_iq_buf
