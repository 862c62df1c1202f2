* madder_pair: NMOS switching pair, each switch in two halves for ABBA
.subckt madder_pair lop lon tail outp outn vss
* 90 um halves: near weak inversion at I1/2, so 0.3 V of LO steers most of I1
XMswpa outp lop tail vss sg13_lv_nmos w=90e-6 l=0.13e-6 ng=18
XMswpb outp lop tail vss sg13_lv_nmos w=90e-6 l=0.13e-6 ng=18
XMswna outn lon tail vss sg13_lv_nmos w=90e-6 l=0.13e-6 ng=18
XMswnb outn lon tail vss sg13_lv_nmos w=90e-6 l=0.13e-6 ng=18
.ends madder_pair
