# The behavioural model

model/madder.va is a Verilog-A model of the mixer for OpenVAF, with the ports
of the subcircuit madder (vdd vss rf lop lon rng ifp ifn).  It holds no
events, so it runs in any transient, AC or DC analysis.  `make model` compiles
it to build/model/madder.osdi.  model/madder_model.spice wraps it as a
subcircuit madder, so a bench written for the transistors runs it unchanged.
The wrapper adds one node, g, which carries the model's gate voltage so that
the benches' gain (IF over V(g)) reads the same on both.  The parameters come
from a model card: the model bench writes one at every corner, and
model/madder_tt.spice is the card fitted to the extracted mixer at tt
(`make card`, generated, not edited).

## Equations

| stage | equation | parameters |
|---|---|---|
| input | I(rf) = gin V(rf) + cin dV(rf)/dt, v_g = tg V(rf) | gin, cin, tg |
| M1 | i_t = I1 + gm v_g - g3 v_g^3 | gm, g3, I1 per range |
| pair | i_p - i_n = k i_t tanh(V(lop, lon) / VL), i_p + i_n = i_t | VL (the mean of the two ranges' fits), k per range |
| loads | each drain: R (range) in parallel with C, to vdd | R per range, C |
| buffer | V(ifp, ifn) = A_b (V(outp, outn) - its low-pass at fhp) + Vos, about vcm | A_b, fhp, vcm, Vos |
| supply | I(vdd) = Idd per range (I1 through the loads, the rest direct) | Idd per range |

The range follows rng through a tanh of 20 mV width about vdd/2: rng at vdd is
the high range.  R is the whole resistance at a drain, RL in parallel with the
pair's output resistance (and with R2 in the low range); I1 sets only the
drains' DC and is the current through the loads.  k is the conversion loss that
a static steering curve does not show: the tail's capacitance at 1.9 GHz and
the LO's finite slope (design review R18).

## How the bench fits it

The model bench (model/bench.tcl, the command bench `model` of
signoff/madder.toml) simulates the extracted mixer at each corner through its
ports and its labelled nets g, tail, outp, outn, ifp and ifn, since the
extraction is one flat subcircuit (design review R17).

| run (deck) | what is held or driven | parameters |
|---|---|---|
| DC sweep of the LO (model/dcac.sp) | LO at 0.95 V plus and minus vlo/2, -0.6 to 0.6 V | VL: least squares of tanh(vlo / VL) to (outn - outp), scaled to its ends |
| operating point (dcac.sp) | LO balanced; rsil replicas of RL and R2 | I1 from the loads' drops, Idd, vcm, Vos |
| AC current into the drains (dcac.sp) | +1 A into outp, -1 A into outn, LO balanced | R and C: least squares of G + jwC over 20 MHz to 1 GHz; A_b and fhp from ifp - ifn over outp - outn |
| AC from rf (dcac.sp) | LO balanced, each drain carries I1/2 | gm = abs(outp + outn) / abs(g) / abs(Z) at 100 MHz; tg, gin and cin at 1.9 GHz |
| RF level steps (model/levels.sp) | LO balanced; -40, -20, -16, -12, -8 and -4 dBm | g3 from the fall of outp + outn at 1.9 GHz against the gate's amplitude, levels past 30% compression left out |
| conversion (model/conv.sp) | LO running, -30 dBm | k per range: the transistors' gain over the model's with k = 1 |
| conversion (conv.sp) | LO running, -40 dBm, the mix bench's tones | the compared gains, model and transistors |

The LO is held balanced for gm and the load, not steered to one side.  A
statically steered LO puts all of I1 in one load, which drops that drain by
about 0.35 V more than in operation, so the conducting switch enters triode
(design failure 15 in the design notes).  A failed run, an unreadable output,
a tanh fit whose VL sits on its bracket or leaves an rms residual above 0.05, a
load fit with a negative G or C, and a cubic fit with fewer than two usable
levels all end the bench with an error and no figure.  A range whose levels
show no compression beyond the reading's noise (about 0.2%) gets g3 = 0; the
bench prints the raw slope as alpha_hi_v2 and alpha_lo_v2.  tests/fit.test checks each fit against
a known answer.

## Agreement with the transistors

RESULTS

## Long sweeps

`make sweeps` runs model/sweep.tcl on model/madder_tt.spice (the typical
corner) and writes build/model/pin.csv, im3.csv and ifresp.csv.  The figures
below come from `make sweeps` at commit e49d0e1, card fitted by `make card` at
the same commit; the transistor figures it is held against name their own run.

SWEEPS
