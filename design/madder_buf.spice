* madder_buf: AC-coupled differential NMOS source-follower IF buffer
.subckt madder_buf vdd vss vbs outp outn gp gn ifp ifn
* 2 pF a side in two 26 x 26 um units; with Rg the AC corner is 2 MHz at tt
* bottom plates (MINUS) at outp/outn
XCap1 gp outp cap_cmim w=26e-6 l=26e-6
XCap2 gp outp cap_cmim w=26e-6 l=26e-6
XCan1 gn outn cap_cmim w=26e-6 l=26e-6
XCan2 gn outn cap_cmim w=26e-6 l=26e-6
* 39 kohm gates to vdd; no DC current, so no offset
XRgp vdd gp vss rppd w=0.5e-6 l=77e-6
XRgn vdd gn vss rppd w=0.5e-6 l=77e-6
* followers in halves for ABBA, 60 / 0.5 um a side: W L 30 um2, Vgs near 0.55 V
XMfpa vdd gp ifp vss sg13_lv_nmos w=30e-6 l=0.5e-6 ng=3
XMfpb vdd gp ifp vss sg13_lv_nmos w=30e-6 l=0.5e-6 ng=3
XMfna vdd gn ifn vss sg13_lv_nmos w=30e-6 l=0.5e-6 ng=3
XMfnb vdd gn ifn vss sg13_lv_nmos w=30e-6 l=0.5e-6 ng=3
* sinks in halves, 80 / 0.5 um a side in Mrs's 4 um fingers: twenty Mrs, about 1 mA
XMkpa ifp vbs vss vss sg13_lv_nmos w=40e-6 l=0.5e-6 ng=10
XMkpb ifp vbs vss vss sg13_lv_nmos w=40e-6 l=0.5e-6 ng=10
XMkna ifn vbs vss vss sg13_lv_nmos w=40e-6 l=0.5e-6 ng=10
XMknb ifn vbs vss vss sg13_lv_nmos w=40e-6 l=0.5e-6 ng=10
.ends madder_buf
