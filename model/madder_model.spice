* madder: the behavioural model in place of the transistors
* g is the model's gate voltage (tg V(rf)), for the benches that read V(g); outp and
* outn are its drains
.subckt madder vdd vss rf lop lon rng ifp ifn
N1 vdd vss rf lop lon rng ifp ifn outp outn madder_va
Eg g vss rf vss {tg}
.ends madder
