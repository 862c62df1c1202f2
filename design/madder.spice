* madder: two-range single-balanced active downconversion mixer (top level).
* 1.9 GHz rf, 1.8 GHz LO at lop/lon (common mode 0.95 V), 100 MHz IF at ifp/ifn.
* rng at vdd: high range; rng at vss: low range.
.subckt madder vdd vss rf lop lon rng ifp ifn
Xbias vdd vss rng vbn vbs madder_bias
Xgm   rf vbn rng tail vss madder_gm
Xpair lop lon tail outp outn vss madder_pair
Xload vdd rng outp outn vss madder_load
Xbuf  vdd vss vbs outp outn ifp ifn madder_buf
.ends madder
