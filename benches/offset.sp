madder offset bench: untrimmed differential IF DC offset, high range
* No RF: rf through 50 ohm to vss.  LO 1.8 GHz, 0.15 V peak a side through 50 ohm a side,
* common mode 0.95 V; rng through 1 kohm to vdd (high range); 1 pF on each IF output.
* The operating point holds the LO at its common mode, where the switching pair's mismatch
* splits the current differently from its average once the LO runs; that step at outp-outn
* reaches the follower gates through the 2 MHz AC coupling and decays with about 80 ns.
* With 400 ns the last two 20 ns windows differed by 0.016 mV at most over the 20 mismatch
* samples at tt (the offset runs of CI's `signoff run`, read again from their raw files).
* tmax 20 ps keeps about 28 points in each LO period: the residual at 400 ns is set by the
* start-up kick, not by the step (sample 1 at tt on the extraction: -1.276 mV at 10 ps,
* -1.222 mV at 20 ps and 25 ps, still drifting with tau about 95 ns).  The post takes the mean of ifp - ifn
* over the last 10 ns (18 LO periods) and checks the 10 ns before it.
.include $ROOT/design/madder.spice
Vdd vdd 0 {vdd}
Rrf rf 0 50
Vlop lops 0 sin(0.95 0.15 1.8e9)
Vlon lons 0 sin(0.95 -0.15 1.8e9)
Rlop lops lop 50
Rlon lons lon 50
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Cifp ifp 0 1p
Cifn ifn 0 1p
Xdut vdd 0 rf lop lon rng ifp ifn madder
.control
save ifp ifn
tran 20p 400n 0 20p
write offset.raw ifp ifn
.endc
.end
