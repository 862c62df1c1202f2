* madder_iq_pair: one channel's switching pair, madder's at half width
.subckt madder_iq_pair lop lon tail outp outn vss
* 45 um halves at I1/4: madder's current density, so the same steering
XMswpa outp lop tail vss sg13_lv_nmos w=45e-6 l=0.13e-6 ng=9
XMswpb outp lop tail vss sg13_lv_nmos w=45e-6 l=0.13e-6 ng=9
XMswna outn lon tail vss sg13_lv_nmos w=45e-6 l=0.13e-6 ng=9
XMswnb outn lon tail vss sg13_lv_nmos w=45e-6 l=0.13e-6 ng=9
.ends madder_iq_pair
