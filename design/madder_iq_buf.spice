* madder_iq_buf: one channel's AC-coupled source-follower IF buffer, 0.74 mA a side
.subckt madder_iq_buf vdd vss vbs outp outn gp gn ifp ifn
* 2 pF a side in two 26 x 26 um units as madder: one unit lost 0.26 dB to the follower's gate
* bottom plates (MINUS) at outp/outn
XCap1 gp outp cap_cmim w=26e-6 l=26e-6
XCap2 gp outp cap_cmim w=26e-6 l=26e-6
XCan1 gn outn cap_cmim w=26e-6 l=26e-6
XCan2 gn outn cap_cmim w=26e-6 l=26e-6
* 39 kohm gates to vdd, AC corner 2 MHz at tt; no DC current, so no offset
XRgp vdd gp vss rppd w=0.5e-6 l=77e-6
XRgn vdd gn vss rppd w=0.5e-6 l=77e-6
* followers in halves for ABBA, 40 / 0.5 um a side: near madder's current density
XMfpa vdd gp ifp vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=2
XMfpb vdd gp ifp vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=2
XMfna vdd gn ifn vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=2
XMfnb vdd gn ifn vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=2
* sinks in halves of seven and six Mrs fingers, 52 / 0.5 um a side: 0.74 mA at tt, which
* leaves room for the LO current into 1 pF and holds the power near 7.2 mW
XMkpa ifp vbs vss vss sg13_lv_nmos w=28e-6 l=0.5e-6 ng=7
XMkpb ifp vbs vss vss sg13_lv_nmos w=24e-6 l=0.5e-6 ng=6
XMkna ifn vbs vss vss sg13_lv_nmos w=28e-6 l=0.5e-6 ng=7
XMknb ifn vbs vss vss sg13_lv_nmos w=24e-6 l=0.5e-6 ng=6
.ends madder_iq_buf
