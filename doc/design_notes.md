# Design notes

## Design failures: cause and fix

Each entry is a failure seen in simulation while the first circuit was built, with
its cause and fix.  Runs are schematic, at the corner named, by `signoff sim
signoff/madder.toml BENCH --corner C` or by the same decks on a modified copy of
the blocks (the attempt's change named in the entry).

1. **Gain 4.1 dB at tt with 40 um switches** (mix, tt).  The 0.3 V peak
   differential LO did not steer a pair of 40 um / 0.13 um switches at 1.1 mA each
   (gm/I about 7 /V, strong inversion): conversion efficiency about 0.69.  Fix: 120 um
   a switch (two 60 um halves), near weak inversion: 6.2 dB at tt (swept 30, 40,
   60 and 80 um halves: 5.2, 5.8, 6.4, 6.7 dB).  The tail capacitance this adds is
   the cost; the tail stays at 0.39 V or more at tt.  The tail capacitance has
   not yet been measured against its 0.3 pF budget (madder-downmix: architecture
   and budgets, Blocks); that check stays open.
2. **Power 8.4 mW at tt** (mix, tt).  The sink leg copied 0.4 Iref into Mrs, and the
   sinks are twenty Mrs each: 2 mA a sink, not 1 mA.  Fix: Mc at a fifth of Mref
   (0.2 Iref): 6.2 mW.
3. **The low range bought no compression headroom** (p1db in both ranges, ss_cold).
   With the load switch alone the low range compressed first: P1dB -13.0 dBm low,
   -12.3 dBm high.  Cause: at -12 dBm in the high range M1's fundamental current
   compresses only 0.05 dB (its exponential region expands as much as the trough
   cuts off), while the pair's commutation takes 0.8 dB and the buffer 0.35 dB.
   Halving the load does not shrink the RF current the pair must steer.  Attempts,
   each a p1db run (p1db_gain_db = low less high):
   - attempt 1: rng also opens a switch across an 18 ohm source degeneration of
     M1 (3 dB of the step), with a scaled copy under Mref: +1.2 dB at ss_cold;
   - attempt 2: 30 ohm (4.5 dB of the step; the load switch's R2 retrimmed to
     1.33 kohm for the other 1.5 dB): +2.3 dB at ss_cold, +3.9 dB at tt, +2.9 dB
     at ss_hot, +4.6 dB at ff_cold (`signoff run`, 2026-12-24, before attempt 3).
     A stage-by-stage run at ss_cold, low range, -10 dBm (the p1db deck with M1's
     drain current, outp and outn saved too, each tone by a single-bin DFT over the
     last 20 ns against its -30 dBm value; a working copy, not kept here) put
     0.56 dB in M1, 0.34 dB in the pair and 0.17 dB in the buffer: with the
     degeneration M1 itself now compresses first, its RF current peak (about 2.4 mA)
     past its 1.85 mA bias, so the swing it takes before it cuts off, about
     1/(gm/I) + I1 Rs, sets the low range's P1dB.  Raising I1 by 1.3 in the low
     range (a second Rset switched in, the same stage-by-stage run) made it worse,
     1.0 dB in M1 at -10 dBm: the
     tail fell 30 mV and M1 left saturation at the crest.
   - attempt 3: Rs 40 ohm (5.4 dB of the step at ss_cold), R2 8.6 kohm for the last
     0.25 dB, and the reference's switched resistor Rr at 560 ohm instead of the
     333 ohm of an exact copy, so that the low range runs M1 at about 1.1 of its
     high-range current (1.08 at tt, 1.10 at ss_cold, mix bench): I1 Rs grows
     without the tail's loss that a 1.3 step cost.  p1db at ss_cold: +3.42 dB
     (-9.30 dBm low, -12.72 dBm high), step 7.10 dB at ff_cold (mix).  Rs 42 ohm
     gave +3.53 dB at ss_cold but a 7.23 dB step at ff_cold, 0.27 dB from its limit;
     40 ohm splits the margin between the two rows.  R2 at w 2 um (2.46 mm long)
     hung its plate capacitance on outp and outn and moved the high range's P1dB
     by 0.5 dB; at w 0.5 um it is 620 um long.
   The project's row p1db_headroom asks for 3 dB at every corner; the README's
   table gives the figures of the whole run.
4. **p1db not settled** (p1db, tt).  With 40 ns a step the settling window
   (0 to 20 ns) held the LO's start-up: 0.8 dB between the windows.  Fix: 60 ns a
   step, the settling window 20 to 40 ns: under 0.03 dB.
5. **The range loop in the p1db deck ran once** (p1db, tt).  `if $range eq lo` in
   ngspice's control language compares vectors, not words, and found no vector
   `lo`.  Fix: a numeric flag.

6. **Buffer sinks at 1.2 mA, not 1 mA** (mix, tt).  The sinks were drawn in 8
   fingers of 10 um while their diode Mrs is one finger of 4 um; at the same L
   the kit's current per um depends on the finger width, so the sinks were not
   twenty copies of Mrs.  Fix: 20 fingers of 4 um, Mrs's own finger: power
   6.24 mW before, 5.76 mW after (mix, tt), 0.2 mA less a sink; a sink now
   carries 1.046 mA (op of the mix deck, tt).  The followers went to
   60 / 0.5 um at the same time (W L 30 um2, lower gds, Vgs_sf 0.55 V at 1 mA).

## The gain chain, per corner (hand table)

Gconv = (2/pi) eta gm |RL || rds || 1/(jwC)| A_sf.  Iref, I1 and the gain are from
the mix bench of the whole `signoff run` that the README's table of results names;
gm/I, V_R, RL (= 2 V_R / I1), the frozen path gain H (outp over the gate at 100 MHz,
LO frozen at lop 1.1 V, lon 0.8 V), its pole fp and A_sf (ifp over outp at 100 MHz)
are from the op bench (`signoff sim signoff/madder.toml op --corner C`, 2026-12-24,
on the same circuit); eta = gain / ((2/pi) H A_sf).  All are schematic figures,
high range, simulated at every corner rather than estimated.

| corner | Iref (uA) | I1 (mA) | RL (ohm) | gm/I (/V) | V_R (V) | fp (MHz) | H | eta | A_sf | gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 244 | 2.37 | 254 | 9.7 | 0.302 | 502 | 4.84 | 0.81 | 0.795 | 5.96 |
| ss_cold | 203 | 1.85 | 229 | 12.1 | 0.215 | 500 | 4.63 | 0.84 | 0.801 | 5.92 |
| ss_hot | 154 | 1.51 | 341 | 10.0 | 0.258 | 345 | 4.14 | 0.87 | 0.776 | 5.01 |
| ff_cold | 407 | 3.91 | 174 | 9.3 | 0.342 | 796 | 5.26 | 0.74 | 0.811 | 6.02 |
| ff_hot | 296 | 3.01 | 259 | 7.8 | 0.388 | 662 | 3.60 | 0.99 | 0.783 | 5.00 |

eta near 1 at ff_hot says that the frozen state itself is not fully steered there
(H falls to 3.6), not that the pair switches ideally.  The binding corners for the
gain are ss_hot and ff_hot (5.0 dB against the 4 dB row), not ss_cold: at ss_cold
gm/I rises to 12 /V and makes up for the smaller V_R.

## The buffer and the offset budget

The buffer is AC-coupled: Cap and Can (2 pF) into the follower gates, held at
vdd through Rgp and Rgn (rppd, 39 kohm at tt), so no DC offset of the pair or
the loads reaches ifp - ifn; only the followers and the sinks do (design review
R4).  Operating point at tt (high range, LO at its common mode: an ngspice op of
a working copy of the mix deck with the device probes printed, 2026-12-24, not
kept): follower Vgs 0.549 V, gm/I 7.97 /V; sink current 1.046 mA, gm/I 8.96 /V.
The same run printed the junction areas that the kit's model computed, so they
are present: source area 3.98 um2 for a unit of M1, 12.9 um2 for a pair half,
14.4 um2 for a follower.

Hand estimate of the offset, sigma(Vt) = 3.9 mV / sqrt(W L) for lv NMOS (the
kit's figure), a pair of devices sqrt(2) times one:

| source | W L (um2) | sigma(dVt) (mV) | to the IF | sigma (mV) |
|---|---|---|---|---|
| followers Mfp, Mfn | 30 | 1.01 | 1:1 | 1.01 |
| sinks Mkp, Mkn | 40 | 0.87 | (gm/I)sink / (gm/I)follower = 1.12 | 0.98 |
| Rgp, Rgn | - | - | no DC current | 0 |
| pair, loads, M1 | - | - | blocked by Cap, Can | 0 |
| sum (root of squares) | | | | 1.41 |

The 20-seed run (the offset bench of the whole `signoff run` that the README's
table of results names, schematic) gave sigma 0.99 mV, samples from -1.76 to
+1.57 mV, mean -0.05 mV, and mean plus and minus three sigma from -3.01 to
+2.91 mV against the 20 mV limit.
The hand sum is about 40% above the run; the cause of the difference was not
looked into (a 20-seed sigma itself spreads about 16%), and the hand figure is
kept as the budget since it is the larger.
  The kit's 2 nm sigma(L) is 0.4% of
the followers' and sinks' 0.5 um and was not added by hand.

## Noise and linearity at tt

Figures from the whole `signoff run` that the README's table of results names.

- Noise: nf_ssb_db 9.71 dB (an estimate: the LO frozen at 16 phases, the output
  noise averaged and referred through the gain of a transient in the same deck,
  design review R7), the gain 5.96 dB, output noise 5.43 nV/sqrt(Hz) at 100 MHz.
  The source noise is taken as that of the 50 ohm source at M1's gate: the input
  is not matched (a high-impedance gate behind Cc), so this is a noise figure
  against a 50 ohm source driving an unmatched input.
- IIP3, low range: two tones of -25 dBm each, third-order products at -52.6 dBc,
  iip3_dbm +1.30 dBm (Pin + |IM3|/2).  -25 dBm lies 17 dB under the low range's
  P1dB at tt; the products' 3:1 slope was not swept, so the figure takes it as
  given.
