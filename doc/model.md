# The behavioural model

model/madder.va is a Verilog-A model of the mixer for OpenVAF, with the ports
of the subcircuit madder (vdd vss rf lop lon rng ifp ifn) and the two drains
(outp outn) as ports of their own, so that a bench can probe them.  It holds
no events, so it runs in any transient, AC or DC analysis.  `make model`
compiles it to build/model/madder.osdi.  model/madder_model.spice wraps it as a
subcircuit madder, so a bench written for the transistors runs it unchanged.
The wrapper adds the node g, which carries the model's gate voltage so that the
benches' gain (IF over V(g)) reads the same on both, and names the drains outp
and outn as the extraction's labels do.  The parameters come from a model card:
the model bench writes one at every corner, and model/madder_tt.spice is the
card fitted to the extracted mixer at tt (`make card`, generated, not edited).

## Equations

| stage | equation | parameters |
|---|---|---|
| input | I(rf) = gin V(rf) + cin dV(rf)/dt, v_g = tg V(rf) | gin, cin, tg |
| M1 | i_t = I1 + i_rf, i_rf = gm v_g - g3 v_g^3 | gm, g3, I1 per range |
| lag | i_c + tx di_c/dt = i_rf, the converted part of i_rf | tx per range |
| pair | i_p - i_n = (kl I1 + k i_c) tanh(V(lop, lon) / VL), i_p + i_n = i_t | VL (the mean of the two ranges' fits), kl and k per range |
| triode | I(outp, outn) = gtr d V(outp, outn), d = wtr [s(V(lop, outp)) + s(V(lon, outn))], s(v) = ln(1 + exp((v - vtr) / wtr)) | gtr, vtr, wtr per range |
| loads | each drain: R (range) to a level that puts it vdr below vdd with I1/2 in it, in parallel with C to vdd | R and vdr per range, C |
| buffer | V(ifp, ifn) = A_b (V(outp, outn) - its low-pass at fhp) + Vos, through one pole at 1/(2 pi tb), about vcm | A_b, fhp, tb, vcm, Vos |
| supply | I(vdd) = Idd per range (I1 through the loads, the rest direct) | Idd per range |

The range follows rng through a tanh of 20 mV width about vdd/2: rng at vdd is
the high range.  R is the whole resistance at a drain, RL in parallel with the
pair's output resistance (and with R2 in the low range).  The pair's rds runs
to the tail, not to vdd, so R ends at a level below vdd and vdr sets the
drains' DC at rest as the transistors have it.

The triode term is where the mixer compresses (design failure 17 in the
design notes).  A switch whose gate rises more than vtr above its drain is in
triode: its tail follows the drain down, and the swing leaks through the tail
to the other drain.  d is how far the tails have followed (the integral of a
logistic slope), so the coupling grows steeply as the drains' troughs reach
the edge.  At rest the LO ripple alone brings the troughs near it, so the
coupling also takes a little of the small-signal gain, and k is fitted last
with it in.

kl and k carry what the static tanh leaves out.  The running LO switches faster
than the DC steering curve: the transistors' LO ripple at the drains is about
1.27 times the model's with kl = 1 (tt, 98 mV a side).  k scales the converted
RF current: the tail's capacitance at 1.9 GHz and the LO's finite slope take
some of it, and the lag tx makes that loss grow with the RF frequency, so the
gain falls towards 400 MHz IF (RF 2.2 GHz) as the transistors' does.  With the
lag in, k comes out above 1 in the high range (1.117 at tt): the lag takes more
than the whole loss at 1.9 GHz, and k gives back the difference.

## How the bench fits it

The model bench (model/bench.tcl, the command bench `model` of
signoff/madder.toml) simulates the extracted mixer at each corner through its
ports and its labelled nets g, tail, outp, outn, ifp and ifn, since the
extraction is one flat subcircuit (design review R17).

| run (deck) | what is held or driven | parameters |
|---|---|---|
| DC sweep of the LO (model/dcac.sp) | LO at 0.95 V plus and minus vlo/2, -0.6 to 0.6 V | VL: least squares of tanh(vlo / VL) to (outn - outp), scaled to its ends |
| operating point (dcac.sp) | LO balanced; rsil replicas of RL and R2 | I1 from the loads' drops, vdr, Idd, vcm, Vos |
| AC current into the drains (dcac.sp) | +1 A into outp, -1 A into outn, LO balanced | R and C: least squares of G + jwC over 20 MHz to 1 GHz; A_b at 100 MHz and fhp from ifp - ifn over outp - outn; A_b below the pole and tb from 1 / abs(A_b)^2 linear in f^2 over 100 MHz to 1 GHz |
| AC from rf (dcac.sp) | LO balanced, each drain carries I1/2 | gm = abs(outp + outn) / abs(g) / abs(Z) at 100 MHz; tg, gin and cin at 1.9 GHz |
| DC sweep of a drain (dcac.sp) | LO at its crest on the p side (1.10 V and 0.80 V); a DC current into outp walks it from about 1.27 V down to 0.13 V | vtr: the LO crest less the drain voltage at which the tail follows the drain by half (slope 0.5); wtr from where it follows by a quarter, (V_quarter - V_half) / ln 3 |
| RF level steps (model/levels.sp) | LO balanced; -40, -20, -16, -12, -8 and -4 dBm | g3 from the fall of outp + outn at 1.9 GHz against the gate's amplitude, levels past 30% compression left out |
| conversion (model/conv.sp) | LO running, -30 dBm | kl: the transistors' LO ripple at the drains (outp - outn at 1.8 GHz) over the model's with kl = 1; k per range: the transistors' gain over the model's, refined last with everything else in |
| conversion (model/ifresp.sp) | LO running, -40 dBm, 400 MHz IF (RF 2.2 GHz) | tx: the model's fall in gain from the 100 MHz IF to 400 MHz matched to the transistors' (0.01 dB) |
| conversion (conv.sp) | LO running, -19 dBm high range, -12 dBm low range | gtr: the model's compression from -30 dBm matched to the transistors' (0.005 dB), k matched at -30 dBm for each trial |
| conversion (conv.sp) | LO running, -40 dBm (the mix bench's tones), and -21 dBm high range, -14 dBm low range | the compared gains, model and transistors |

The fits run in that order: kl and a first k, then tx (with gtr = 0), then
gtr, then k.  The lag must come before gtr because it sets how much of the RF
current the drains carry converted, and so where their troughs reach the edge.

The LO is held balanced for gm and the load, not steered to one side.  A
statically steered LO puts all of I1 in one load, which drops that drain by
about 0.35 V more than in operation, so the conducting switch enters triode
(design failure 15 in the design notes).  The triode edge is taken in just that
state, but with the drain walked by a current of its own, so that the slope of
the tail against the drain is read at every drain voltage.

A failed run, an unreadable output, a tanh fit whose VL sits on its bracket or
leaves an rms residual above 0.05, a load fit with a negative G or C, a buffer
with no pole below 100 GHz, a drain sweep whose tail never follows by half,
a cubic fit with fewer than two usable levels, a k that does not converge in
12 steps, and a coupling or lag with no root below 10 A/V^2 or 1 ns all end the
bench with an error and no figure.  The compression rises with gtr to a peak
and falls beyond it, where the coupling at rest swamps the signal's, so the
search for gtr grows its bracket by 1.5 a step and takes the first root.  A
range whose levels show no compression beyond the reading's noise (about 0.2%)
gets g3 = 0; the bench prints the raw slope as alpha_hi_v2 and alpha_lo_v2.
tests/fit.test checks each fit against a known answer.

## Agreement with the transistors

The model bench ran at every corner in the CI run (`.ci/run` on a clean clone
at commit 205671e, 2026-12-25); the tables are generated by model/table.tcl from
its logs.  The bench took about 2 minutes a corner.

The model's high-range gain at -40 dBm is within 0.05 dB of the transistors' at
every corner (the row model_gain, 0.5 dB), and the low range within 0.11 dB.
At the strong levels, -21 dBm in the high range and -14 dBm in the low range,
each below the weakest corner's P1dB in its range (ff_hot: -19.1 and
-12.4 dBm), the model is within 0.08 dB (the row model_strong, 0.5 dB); the
worst is ff_hot, where both levels are already 0.6 dB into compression.  These
levels are not the fitted ones (-19 and -12 dBm), so they test the shape of the
triode term.  The fitted IF pole is 538 MHz (ss_cold) to 672 MHz (ff_hot)
against the row model_if_pole's 300 MHz.  The planted fault cf_62_for_26 moves
it to 125 MHz (ss_cold) to 165 MHz (ff_hot) in the same CI run, caught at
every corner.

The fall from 100 to 400 MHz IF is fitted before the triode coupling, which
then loads the drains a little at rest and flattens it again: the model's fall
ends within 0.04 dB of the transistors' at four corners, but 0.57 dB short in
the high range and 0.25 dB in the low range at ff_hot, where the drains rest
nearest the edge.

**Agreement**

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model gain, high range (dB) | 8.64 | 8.59 | 6.12 | 10.89 | 6.01 |
| transistor gain, high range (dB) | 8.65 | 8.60 | 6.16 | 10.87 | 5.98 |
| model less transistors, high range (dB) | -0.010 | -0.007 | -0.043 | +0.014 | +0.031 |
| model gain, low range (dB) | 2.28 | 2.72 | 0.89 | 3.55 | 0.56 |
| transistor gain, low range (dB) | 2.32 | 2.82 | 0.90 | 3.55 | 0.60 |
| model less transistors, low range (dB) | -0.044 | -0.103 | -0.018 | +0.001 | -0.034 |
| model gain, high range, -21 dBm (dB) | 8.49 | 8.44 | 6.02 | 10.68 | 5.26 |
| transistor gain, high range, -21 dBm (dB) | 8.48 | 8.42 | 6.02 | 10.67 | 5.32 |
| model less transistors, high range, -21 dBm (dB) | +0.010 | +0.017 | +0.002 | +0.013 | -0.062 |
| model gain, low range, -14 dBm (dB) | 2.04 | 2.37 | 0.57 | 3.29 | -0.13 |
| transistor gain, low range, -14 dBm (dB) | 2.03 | 2.36 | 0.57 | 3.29 | -0.06 |
| model less transistors, low range, -14 dBm (dB) | +0.009 | +0.012 | +0.003 | +0.000 | -0.075 |
| transistors' fall from 100 to 400 MHz IF, high range (dB) | 2.42 | 2.59 | 2.64 | 2.17 | 2.08 |
| model less transistors, that fall, high range (dB) | -0.029 | -0.037 | -0.029 | -0.029 | -0.566 |
| transistors' fall from 100 to 400 MHz IF, low range (dB) | 2.08 | 2.24 | 2.34 | 1.82 | 1.89 |
| model less transistors, that fall, low range (dB) | -0.025 | -0.012 | -0.032 | -0.016 | -0.249 |

**Fitted parameters**

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gm, high range (mS) | 38.6 | 33.7 | 28.6 | 51.9 | 38.0 |
| gm, low range (mS) | 19.4 | 18.6 | 16.2 | 23.6 | 19.4 |
| g3, high range (A/V^3) | 0.0672 | 0.0452 | 0.0367 | 0.1248 | 0.0987 |
| g3, low range (A/V^3) | 0.0471 | 0.0619 | 0.0397 | 0.0571 | 0.0376 |
| transistors' compression, high range, -19 dBm (dB) | 0.266 | 0.267 | 0.227 | 0.319 | 1.021 |
| transistors' compression, low range, -12 dBm (dB) | 0.489 | 0.749 | 0.558 | 0.434 | 1.099 |
| triode coupling gtr, high range (A/V^2) | 0.1013 | 0.9001 | 0.0870 | 0.1277 | 0.0810 |
| triode coupling gtr, low range (A/V^2) | 0.1177 | 1.1213 | 0.1061 | 0.1119 | 0.0450 |
| triode edge vtr, high range (V) | 0.604 | 0.660 | 0.613 | 0.599 | 0.529 |
| triode edge vtr, low range (V) | 0.602 | 0.660 | 0.611 | 0.598 | 0.524 |
| edge width wtr, high range (mV) | 64.3 | 52.1 | 63.7 | 64.8 | 72.0 |
| edge width wtr, low range (mV) | 64.1 | 52.5 | 63.6 | 65.0 | 70.9 |
| drains' drop at rest, high range (V) | 0.326 | 0.224 | 0.267 | 0.381 | 0.338 |
| drains' drop at rest, low range (V) | 0.307 | 0.218 | 0.248 | 0.364 | 0.304 |
| VL, high range (mV) | 178 | 152 | 175 | 176 | 242 |
| VL, low range (mV) | 172 | 141 | 169 | 171 | 215 |
| transistors' LO ripple a side, high range (mV) | 98 | 75 | 85 | 118 | 101 |
| kl, high range | 1.267 | 1.274 | 1.267 | 1.272 | 1.374 |
| kl, low range | 1.245 | 1.238 | 1.252 | 1.244 | 1.373 |
| tx, high range (ps) | 59.1 | 47.9 | 57.5 | 51.2 | 48.1 |
| tx, low range (ps) | 38.5 | 36.5 | 33.4 | 31.2 | 33.8 |
| k, high range | 1.117 | 1.110 | 1.111 | 1.076 | 1.425 |
| k, low range | 0.996 | 1.025 | 0.981 | 0.960 | 1.116 |
| k before the lag and the triode coupling, high range | 0.894 | 0.950 | 0.888 | 0.904 | 0.827 |
| k before the lag and the triode coupling, low range | 0.890 | 0.926 | 0.888 | 0.893 | 0.890 |
| R, high range (ohm) | 185 | 187 | 192 | 171 | 170 |
| R, low range (ohm) | 179 | 178 | 185 | 165 | 168 |
| C (pF) | 1.485 | 1.585 | 1.381 | 1.604 | 1.394 |
| IF pole, high range (MHz) | 580 | 538 | 602 | 579 | 672 |
| A_b at 100 MHz | 0.807 | 0.813 | 0.788 | 0.823 | 0.789 |
| A_b below its pole | 0.809 | 0.816 | 0.793 | 0.824 | 0.793 |
| buffer's pole (MHz) | 1219 | 1147 | 870 | 1767 | 1047 |
| AC coupling corner (MHz) | 1.88 | 1.58 | 2.27 | 1.58 | 2.27 |
| I1, high range (mA) | 2.57 | 1.96 | 2.07 | 3.32 | 2.61 |
| I1, low range (mA) | 2.58 | 2.03 | 2.05 | 3.39 | 2.51 |
| supply current, high range (mA) | 5.23 | 3.81 | 4.01 | 7.09 | 5.18 |
| supply current, low range (mA) | 4.90 | 3.64 | 3.75 | 6.67 | 4.76 |
| gate over rf at 1.9 GHz | 0.904 | 0.912 | 0.900 | 0.905 | 0.896 |
| input capacitance at rf (fF) | 834 | 842 | 783 | 899 | 814 |
| IF common mode (V) | 0.641 | 0.518 | 0.529 | 0.754 | 0.580 |
| IF offset, no mismatch (mV) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

At ss_cold the switches' edge sits farthest from the drains (vtr 0.66 V), so
the coupling needs about nine times the strength of the other corners to give
the same compression.

## Long sweeps

`make sweeps` runs model/sweep.tcl on model/madder_tt.spice (the typical
corner) and writes build/model/pin.csv, im3.csv and ifresp.csv.  The figures
below come from `make sweeps` on the card of `make card`, both at commit
708d515.  The transistor figures they are held against name their own run.

**Gain against input power** (-40 to 0 dBm in 1 dB steps, both ranges, the mix
bench's tones).  The model's small-signal gains are 8.64 dB (high range) and
2.28 dB (low range), and its 1 dB compression points are -14.52 dBm and
-9.13 dBm.  The p1db bench on the extraction gave -14.49 dBm and -9.24 dBm at
tt (the CI run), so the model is within 0.03 dB and 0.11 dB.  The
datasheet's plot of gain against input power shows the model's sweep and the
p1db bench's steps on the extraction at tt (the CI run).  At -14 dBm, near the high range's P1dB, the model's
gain is 1.14 dB below its -40 dBm value and the transistors' 1.16 dB below
their -30 dBm value.

**Two tones** (1.900 and 1.905 GHz at equal power, low range, -40 to -10 dBm
in 2 dB steps, the iip3 bench's deck on the model).  Over -30 to -14 dBm the
fundamental rises 0.945 dB and the third-order products 3.10 dB for each dB of
input.  Below -32 dBm the products fall under the simulator's floor and the
slope flattens, so those levels are left out of the fit.  The model's IIP3 is
0.64 dBm at -26 dBm and 0.58 dBm at -24 dBm, so about 0.6 dBm at the
transistors' -25 dBm, against their 0.01 dBm there (the CI run), and it
falls to -0.43 dBm at -14 dBm as the triode coupling sets in.  The
transistors' single level stands within 0.3 dB: the iip3 deck on the
extraction at tt gave -0.28 dBm at -30 dBm and -0.11 dBm at -20 dBm (a scratch
configuration that included signoff/madder.toml, `signoff sim` at commit
e49d0e1, the design unchanged since).

**IF response** (1 to 1000 MHz at -40 dBm, the RF at 1.8 GHz plus the IF,
both ranges).  The high range peaks at 8.88 dB near 25 MHz, is 8.66 dB at
100 MHz and falls 3 dB below its peak at about 1.9 MHz (the buffer's AC
coupling) and at about 435 MHz (the drains' R and C, the buffer's pole and the
lag together).
The transistors' conversion gain at six IFs (`make ifresp`, which runs
`tclsh model/bench.tcl ifresp` as the command bench of model/ifresp.toml at tt
on the extraction, 6 minutes, at commit 708d515) is held against it below; the model follows
within 0.09 dB in both ranges.  Below 20 MHz the model holds one R and one C at
each drain, fitted over 20 MHz to 1 GHz, and leaves out how the real part of
the load changes there.

| IF (MHz) | transistors, high (dB) | model, high (dB) | model less transistors (dB) | transistors, low (dB) | model, low (dB) | model less transistors (dB) |
|---|---|---|---|---|---|---|
| 20 | 8.80 | 8.88 | +0.07 | 2.44 | 2.48 | +0.04 |
| 50 | 8.79 | 8.83 | +0.04 | 2.44 | 2.46 | +0.02 |
| 100 | 8.65 | 8.66 | +0.01 | 2.33 | 2.30 | -0.03 |
| 200 | 8.08 | 8.04 | -0.04 | 1.88 | 1.84 | -0.04 |
| 300 | 7.24 | 7.22 | -0.02 | 1.16 | 1.07 | -0.09 |
| 400 | 6.23 | 6.25 | +0.02 | 0.24 | 0.23 | -0.01 |

The drains' load alone did not cause the earlier model's fall to be too slow
(0.91 dB too little at 400 MHz in the high range): its R and C match the AC
current run to within 0.02 dB at 400 MHz.  The buffer's own pole (0.42 dB of
the fall at 400 MHz, tt) and the converted current's loss growing with the RF
frequency (0.44 dB) were missing, and are the terms tb and tx.
