* madder: two-range single-balanced active downconversion mixer
.subckt madder vdd vss rf lop lon rng ifp ifn
Xbias vdd vss rng vbn vbs madder_bias
Xgm   rf vbn rng g tail vss madder_gm
Xpair lop lon tail outp outn vss madder_pair
Xload vdd rng outp outn vss madder_load
Xbuf  vdd vss vbs outp outn gp gn ifp ifn madder_buf
.ends madder
