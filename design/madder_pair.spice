* madder_pair: NMOS switching pair, commutating M1's current between outp and outn.
* Each switch is drawn as two separate halves (a, b) for the common centroid (ABBA).
.subckt madder_pair lop lon tail outp outn vss
* 60 um / 0.13 um a half, 120 um a switch (W L 15.6 um2, at least 5 um2 for matching):
* near weak inversion at I1/2, so the 0.3 V peak differential LO steers most of I1
* (at 40 um a switch the gain was 2.4 dB lower at tt).  The tail capacitance this
* costs has not been checked against its 0.3 pF budget yet (design notes, design
* failure 1).
XMswpa outp lop tail vss sg13_lv_nmos w=60e-6 l=0.13e-6 ng=12
XMswpb outp lop tail vss sg13_lv_nmos w=60e-6 l=0.13e-6 ng=12
XMswna outn lon tail vss sg13_lv_nmos w=60e-6 l=0.13e-6 ng=12
XMswnb outn lon tail vss sg13_lv_nmos w=60e-6 l=0.13e-6 ng=12
* estimated wire loads until the block is drawn
XCw1 tail vss cparasitic c=20f
XCw2 lop vss cparasitic c=10f
XCw3 lon vss cparasitic c=10f
.ends madder_pair
