# Design notes

The mixer as drawn: the circuit of design/, laid out by layout/madder.tcl, with
every row judged on the layout's capacitance extraction at the five locked
corners.  "The CI run" below is the `signoff run signoff/madder.toml` of
`.ci/run` on a clean clone at commit 205671e (2026-12-25).  The CI run at
commit 718d0e4, whose table stands in the README and the datasheet, gave
madder's table the same to the last digit, with madder's runs sharing the
machine with madder_iq's (madder_iq's Bench times).  The circuit and its layout have not
changed since commit 98083f7, and the layout's figures below were first taken
from its CI run.  The benches' transient plan changed since (The transient
plan), which moved the circuit's figures by 0.03 dB or less.  The quadrature
mixer madder_iq, drawn and extracted, has its own section below.

## Layout

layout/madder.tcl draws the mixer with the kit's Magic generators in three
regions side by side, 180 um high, joined across 12 um channels on Metal3
(361 x 180 um in all).

| region | width (um) | contents |
|---|---|---|
| A | 178 | Cc (six 30 x 30 um MIM units) on the left with rf entering there; M1's row of ten units with Mref in the middle and a dummy at each end; Msd, Rs and the bias leg (Msdr, Rr, Cb, Mc, Mp1 and Mp2 in one NWell, Mrs, Cs) |
| B | 92 | the pair as one row (dummy, swpa, swna, swnb, swpb, dummy), lop and lon in from below on mirror routes; RLp and RLn as two parallel 1 um bars a side, interleaved; R2p and R2n as four segments a side in ABBA ABBA; Rset as eleven segments; Msp and Msn in one NWell at the supply end; Cfp and Cfn side by side |
| C | 67 | Cap1, Cap2 and Can1, Can2 mirrored about the region's axis; Rgp and Rgn side by side; followers and sinks each as one ABBA row with dummies |

The rails run along the bottom (vss) and the top (vdd) of every region on
Metal1 and Metal2, with a ptap row under vss.  vbs crosses region B on Metal4.
Every port, and the probed nets g, tail, vbn, outp, outn, gp and gn, is
labelled in the top cell.  `make layout` prints Magic's DRC count (0); in the
CI run the sign-off's drc and lvs of madder_layout.toml pass (46 devices and 8
ports match).

The rsil generator's snake form extracts as a broken device, so every resistor
is drawn as straight segments.  The sign-off's LVS does not compare resistor
bodies, so the segments were checked by ngspice against the schematic's lines at
tt (a scratch deck on the region's extraction): RL 252.8 ohm against 254.0 ohm
(-0.5%), R2 3747 ohm against 3720 ohm (+0.7%, the segments' extra heads), Rset
2898.5 ohm against 2898.7 ohm.  Rs and Rr are single bodies.

Latch-up: a ptap row lies within 20 um of every N+ area outside an NWell (under
each device row, between the rows and under vss), so LU.b holds by
construction, and every NWell has its ntap to vdd.  The sign-off's DRC runs the
kit's decks that hold LU.b and the wide-metal spacing rules, so the project
writes no check of its own for them (design review R19).

M1's source path.  Extraction takes capacitance only, so the resistance from
M1's sources through Msd to vss is a hand figure, from the drawn widths and
the kit's sheet resistances (Metal1 0.11, Metal2 0.09 ohm per square; vias in
arrays):

| piece | ohm |
|---|---|
| source stubs, Metal2 0.5 x 3.7 um, fifty in parallel | 0.015 |
| s plate, Metal2 8.6 um high, along to Msd (mean, worst unit) | 0.026, 0.051 |
| s plate down over Msd | 0.029 |
| Msd's drain and source extensions | 0.009 |
| source plate into the rail | 0.007 |
| the generators' own strips in M1 and Msd (estimate) | 0.05 |
| sum, worst unit | 0.17 |

It stays under the 0.3 ohm that the architecture allows.  Mref's source
wiring to Msdr is about 3 ohm instead of the tenth of M1's path that an exact
copy would have; it raises I1/Iref by about 0.5% in the high range, which the
capacitance-only extraction does not show.

Extracted capacitance of the wiring (all other nets, from
build/extracted/madder.spice of `signoff extract signoff/madder.toml` at commit
2f42c2b, device capacitances not included) against the estimated wire loads that the
schematic held before the layout:

| net | extracted (fF) | to vss (fF) | estimate (fF) |
|---|---|---|---|
| g | 92 | 41 | 20 |
| tail | 180 | 36 | 50 (gm 30, pair 20) |
| outp | 83 | 33 | 45 (load 30, buffer 15) |
| outn | 85 | 33 | 45 |
| gp | 30 | 16 | 10 |
| gn | 30 | 16 | 10 |
| rf | 69 | 52 | 90 (Cc's bottom plate) |

Most of the tail's share is coupling to M1's source net (58 fF) and to outp and
outn (30 fF each) along the device strips.

## Corners: schematic against extracted

Each row's worst figure over the five locked corners (power, offset, noise
and IIP3 at tt alone, as their rows ask).  Schematic: `signoff sim
build/crossings.toml mix op p1db --schematic` (the crossings run below, its
five locked corners) and `signoff sim signoff/madder.toml offset noise iip3
--schematic`, both at commit 2f42c2b.  Extracted: the CI run.

| row | schematic | extracted | unit |
|---|---|---|---|
| gain_high | 6.04 (ff_hot) | 5.98 (ff_hot) | dB |
| gain_step | 5.40 to 7.43 | 5.26 to 7.32 | dB |
| p1db_low | -12.82 (ff_hot) | -12.39 (ff_hot) | dBm |
| p1db_headroom | 3.56 (ss_cold) | 3.12 (ss_cold) | dB |
| power | 6.37 (tt) | 6.37 (tt) | mW |
| power_low | 5.93 (tt) | 5.93 (tt) | mW |
| offset | -4.48 to 3.78 | -4.13 to 4.20 | mV |
| nf_ssb | 7.04 (tt) | 7.05 (tt) | dB |
| iip3_low | 0.37 (tt) | 0.01 (tt) | dBm |
| op_i1_ratio | 9.32 to 10.95 | 9.31 to 10.89 |  |
| op_tail | 0.34 (ss_cold) | 0.35 (ss_cold) | V |
| op_tail_p1db | 0.28 (ss_cold) | 0.28 (ss_cold) | V |
| op_out_cm | 0.73 (ff_hot) | 0.73 (ff_hot) | V |
| op_ifp_cm | 0.52 (ss_cold) | 0.52 (ss_cold) | V |

The extraction costs 0.06 to 0.21 dB of gain (the tail's and g's wiring) and
narrows the step by 0.08 to 0.14 dB; it lowers the headroom at ss_cold by
0.44 dB (design failure 10).  The schematic's power rows are the same to
0.01 mW.

## The transient plan

Every transient of the sign-off starts from its own operating point: each range
of the mix and noise decks and each level of the p1db deck is its own `tran`,
with the sources altered between them.  Each is judged settled by its post's
two-window check alone (the last window against the one before it, 0.05 dB or
0.05 mV), and the windows are one IF period (10 ns) wherever that check held.
The step was chosen by running each bench at tt and at one extreme corner both
ways, against 5 ps (10 ps for offset, which was never run at 5 ps).  The largest
step that kept every figure within 0.05 dB was taken; iip3 first needed a
tighter reltol (below).

| bench | before | after | why |
|---|---|---|---|
| mix | 60 ns a range at 5 ps, 20 ns windows | 30 ns a range at 20 ps, 10 ns windows | gains within 0.013 dB of 5 ps at tt and ff_hot |
| p1db | the -30 dBm reference and -20 to -6 dBm in each range, 32 transients of 60 ns at 5 ps, 20 ns windows | the -30 dBm reference and 1 dB steps from -24 dBm (high) and -15 dBm (low) up to the first past the crossing, 30 ns each at 10 ps | P1dB within 0.01 dB of 5 ps at tt (low range); 20 ps moved it 0.08 dB |
| offset | 400 ns at 10 ps, 20 ns windows | 400 ns at 20 ps, 10 ns windows | the wait on the buffer's AC coupling stays; see below |
| noise | the gain run as mix's high range (60 ns, 5 ps) | 30 ns at 20 ps | nf within 0.014 dB at tt and ss_cold |
| iip3 | 450 ns at 5 ps, 200 ns windows | 450 ns at 20 ps with reltol 1e-4, 200 ns windows | see below |
| model | conversion runs of 60 ns at 5 ps | 30 ns at 20 ps, four level pairs | the compared gains run the same plan on both sides |

The step runs were all on the extraction of the circuit as it stands, from a
scratch configuration that includes signoff/madder.toml and adds the bench at
another step (not committed):

| bench, figure | corner | 5 ps | chosen | other steps |
|---|---|---|---|---|
| mix, gain high (dB) | tt | 8.6432 | 8.6522 (20 ps) | |
| mix, gain high (dB) | ff_hot | 5.9715 | 5.9815 (20 ps) | |
| mix, gain low (dB) | ff_hot | 0.5835 | 0.5967 (20 ps) | |
| p1db, low range (dBm) | tt | -9.2537 | -9.2433 (10 ps) | -9.333 (20 ps) |
| noise, nf (dB) | tt | 7.0589 | 7.0500 (20 ps) | |
| noise, nf (dB) | ss_cold | 6.7560 | 6.7425 (20 ps) | |
| iip3 (dBm) | tt | -0.0159 | 0.0113 (20 ps, reltol 1e-4) | 0.0102 (5 ps, reltol 1e-4), 0.0890 (10 ps), -0.0024 (20 ps) |
| iip3 (dBm) | ss_cold | -1.9510 | -2.0102 (20 ps, reltol 1e-4) | -2.0105 (5 ps, reltol 1e-4), -1.8779 (10 ps), -2.0010 (20 ps) |
| offset, sample 1 (mV) | tt | -1.2760 (10 ps) | -1.2218 (20 ps) | -1.2217 (25 ps) |

The mix and p1db rows at 5 ps use the new 30 ns plan, so they isolate the step;
the noise and iip3 rows at 5 ps are the old decks.  With the default reltol the
intercept did not settle as the step shrank (0.105 dB from 5 ps at 10 ps, but
0.013 dB at 20 ps, at tt), because the third-order products, 50 dB under the
tones, sit near the integration's own error.  With reltol at 1e-4, 20 ps and
5 ps agree within 0.001 dB at both corners, and the old figure at 5 ps turns
out 0.026 dB (tt) and 0.060 dB (ss_cold) off, which is more than the 0.05 dB
the plan allows for a step but within the 0.1 dB allowed against 688ad85 at
tt, where the row is judged.  iip3 then runs in 100 s instead of 290 s.
The offset's sample 1 moved 0.054 mV from 10 ps to 20 ps, while 20 and 25 ps
agreed, because that sample is still drifting at 400 ns (10 ns means of -1.2872,
-1.2813 and -1.2760 mV at 380, 390 and 400 ns at 10 ps, a time constant near
95 ns): the residual depends on the start-up, not on the step's accuracy.  Fitting
one exponential to three equally spaced window means of madder's offset samples
at tt (a scratch run, not committed, with madder_iq's extrapolation) put a
sample still drifting at 400 ns up to about 0.11 mV from its settled value,
with a decay near 84 ns.  madder's offset bench keeps its 400 ns and its
two-window check, so its row's figures carry that error, about 0.5% of the
20 mV limit; it is a known limitation, not a miss.  Over
the 20 samples at tt the 20 ps plan gave mean less and plus three sigma of -4.1330
and 4.2040 mV against -4.1511 and 4.2410 mV (`signoff sim signoff/madder.toml
offset --corner tt`, 2026-12-25, against the CI run at 688ad85).

### Bench times

Each run's seconds on the extraction, from its deck (or the model bench's
command) to its last log, read from the run folders by `tclsh meas/runs.tcl
times`; mismatch samples add up.  Before is the old plan, re-run at commit
2e203d8, whose benches, circuit and model are those of 688ad85 (688ad85's own
run folders were not kept), with `signoff sim signoff/madder.toml ... -j 2`
while other simulations kept the machine's eight cores busy.  After is the CI
run at 205671e, eight runs at a time on the same machine.

| bench | corner | before (s) | after (s) |
|---|---|---|---|
| iip3 | tt | 275 | 97 |
| mix | ff_cold | 126 | 15 |
| mix | ff_hot | 121 | 16 |
| mix | ss_cold | 102 | 15 |
| mix | ss_hot | 125 | 14 |
| mix | tt | 107 | 16 |
| model | ff_cold | 251 | 103 |
| model | ff_hot | 257 | 104 |
| model | ss_cold | 250 | 106 |
| model | ss_hot | 252 | 102 |
| model | tt | 228 | 100 |
| noise | tt | 38 | 7 |
| offset | tt, samples | 4093 (20 runs) | 1626 (20 runs) |
| p1db | ff_cold | 1675 | 237 |
| p1db | ff_hot | 1466 | 151 |
| p1db | ss_cold | 1822 | 244 |
| p1db | ss_hot | 1711 | 251 |
| p1db | tt | 1822 | 247 |

Summed over every run, the benches took 245 core-minutes before and
58 after.  The p1db bench went from 24 to 30 minutes a corner to
3 to 4, and offset from 3.4 minutes a sample to 1.4.  CI's wall time went
from 2549 s at 688ad85 to 689 s at 205671e, both configurations SIGNOFF PASS.
Two earlier CI runs, at 413f89a (two other simulations running) and at
3ebda7f, took 1126 s and 965 s with iip3 still at 5 ps: signoff starts the runs
in the order in which the rows first name their benches, so iip3, then the
longest single run (290 s), started last and ended the spec check alone.  At
20 ps with reltol 1e-4 it takes about 100 s.

### Figures against 688ad85

Every printed figure that a row reads, at every corner where it ran, before
(the same re-run, whose figures equal those of the CI run at 688ad85 in every
digit of its table) and after (the CI run at 205671e).  Generated by `tclsh
meas/runs.tcl figures` with the row's figures named.

| bench | corner | figure | before | after | new less old |
|---|---|---|---|---|---|
| iip3 | tt | iip3_dbm | -0.015945 | 0.011318 | +0.0273 |
| mix | ff_cold | gain_hi_db | 10.867 | 10.873 | +0.0067 |
| mix | ff_cold | step_db | 7.3191 | 7.3227 | +0.0036 |
| mix | ff_cold | power_mw | 9.4754 | 9.4764 | +0.0010 |
| mix | ff_cold | power_lo_mw | 8.8649 | 8.8653 | +0.0003 |
| mix | ff_cold | i1_ratio | 10.108 | 10.117 | +0.0087 |
| mix | ff_cold | tail_min_v | 0.41027 | 0.4105 | +0.0002 |
| mix | ff_cold | out_cm_v | 0.92909 | 0.92876 | -0.0003 |
| mix | ff_cold | ifp_cm_v | 0.75399 | 0.75164 | -0.0023 |
| mix | ff_hot | gain_hi_db | 5.9822 | 5.9815 | -0.0007 |
| mix | ff_hot | step_db | 5.3891 | 5.3849 | -0.0042 |
| mix | ff_hot | power_mw | 5.6536 | 5.6557 | +0.0021 |
| mix | ff_hot | power_lo_mw | 5.1815 | 5.1824 | +0.0009 |
| mix | ff_hot | i1_ratio | 10.883 | 10.895 | +0.0118 |
| mix | ff_hot | tail_min_v | 0.47239 | 0.47238 | -0.0000 |
| mix | ff_hot | out_cm_v | 0.73492 | 0.73455 | -0.0004 |
| mix | ff_hot | ifp_cm_v | 0.58163 | 0.5799 | -0.0017 |
| mix | ss_cold | gain_hi_db | 8.5869 | 8.6004 | +0.0135 |
| mix | ss_cold | step_db | 5.7783 | 5.7803 | +0.0020 |
| mix | ss_cold | power_mw | 4.1989 | 4.1997 | +0.0008 |
| mix | ss_cold | power_lo_mw | 3.9835 | 3.984 | +0.0005 |
| mix | ss_cold | i1_ratio | 9.295 | 9.3059 | +0.0108 |
| mix | ss_cold | tail_min_v | 0.34598 | 0.34636 | +0.0004 |
| mix | ss_cold | out_cm_v | 0.84626 | 0.84598 | -0.0003 |
| mix | ss_cold | ifp_cm_v | 0.51841 | 0.51606 | -0.0024 |
| mix | ss_hot | gain_hi_db | 6.156 | 6.1609 | +0.0048 |
| mix | ss_hot | step_db | 5.2545 | 5.2581 | +0.0036 |
| mix | ss_hot | power_mw | 4.397 | 4.3983 | +0.0013 |
| mix | ss_hot | power_lo_mw | 4.0922 | 4.0931 | +0.0009 |
| mix | ss_hot | i1_ratio | 9.9058 | 9.9177 | +0.0119 |
| mix | ss_hot | tail_min_v | 0.39988 | 0.40031 | +0.0004 |
| mix | ss_hot | out_cm_v | 0.80482 | 0.8045 | -0.0003 |
| mix | ss_hot | ifp_cm_v | 0.5306 | 0.52817 | -0.0024 |
| mix | tt | gain_hi_db | 8.6433 | 8.6522 | +0.0089 |
| mix | tt | step_db | 6.3198 | 6.3288 | +0.0090 |
| mix | tt | power_mw | 6.3702 | 6.3712 | +0.0011 |
| mix | tt | power_lo_mw | 5.9333 | 5.9338 | +0.0005 |
| mix | tt | i1_ratio | 10.054 | 10.064 | +0.0100 |
| mix | tt | tail_min_v | 0.40892 | 0.40913 | +0.0002 |
| mix | tt | out_cm_v | 0.8646 | 0.86427 | -0.0003 |
| mix | tt | ifp_cm_v | 0.64153 | 0.639 | -0.0025 |
| model | ff_cold | gain_err_db | -0.017801 | 0.013886 | +0.0317 |
| model | ff_cold | strong_err_db | not run | 0.012627 | - |
| model | ff_cold | fp_hi_mhz | 578.71 | 578.71 | +0.0000 |
| model | ff_hot | gain_err_db | -0.075189 | 0.030712 | +0.1059 |
| model | ff_hot | strong_err_db | not run | -0.074674 | - |
| model | ff_hot | fp_hi_mhz | 672.33 | 672.33 | +0.0000 |
| model | ss_cold | gain_err_db | -0.0093107 | -0.0070685 | +0.0022 |
| model | ss_cold | strong_err_db | not run | 0.017204 | - |
| model | ss_cold | fp_hi_mhz | 537.71 | 537.71 | +0.0000 |
| model | ss_hot | gain_err_db | -0.0102 | -0.042842 | -0.0326 |
| model | ss_hot | strong_err_db | not run | 0.0025736 | - |
| model | ss_hot | fp_hi_mhz | 601.76 | 601.76 | +0.0000 |
| model | tt | gain_err_db | -0.011847 | -0.0098076 | +0.0020 |
| model | tt | strong_err_db | not run | 0.0097992 | - |
| model | tt | fp_hi_mhz | 579.61 | 579.61 | +0.0000 |
| noise | tt | nf_ssb_db | 7.0589 | 7.05 | -0.0089 |
| p1db | ff_cold | p1db_dbm | -8.8506 | -8.8414 | +0.0091 |
| p1db | ff_cold | p1db_tail_v | 0.34596 | 0.34623 | +0.0003 |
| p1db | ff_cold | p1db_gain_db | 6.3373 | 6.3372 | -0.0001 |
| p1db | ff_hot | p1db_dbm | -12.417 | -12.393 | +0.0240 |
| p1db | ff_hot | p1db_tail_v | 0.43431 | 0.43445 | +0.0001 |
| p1db | ff_hot | p1db_gain_db | 6.6935 | 6.6898 | -0.0036 |
| p1db | ss_cold | p1db_dbm | -10.853 | -10.844 | +0.0091 |
| p1db | ss_cold | p1db_tail_v | 0.28362 | 0.28375 | +0.0001 |
| p1db | ss_cold | p1db_gain_db | 3.0974 | 3.119 | +0.0216 |
| p1db | ss_hot | p1db_dbm | -9.7208 | -9.7096 | +0.0112 |
| p1db | ss_hot | p1db_tail_v | 0.33843 | 0.33849 | +0.0001 |
| p1db | ss_hot | p1db_gain_db | 4.0351 | 4.0479 | +0.0128 |
| p1db | tt | p1db_dbm | -9.2541 | -9.2433 | +0.0108 |
| p1db | tt | p1db_tail_v | 0.34919 | 0.34935 | +0.0002 |
| p1db | tt | p1db_gain_db | 5.2429 | 5.2504 | +0.0074 |

Every figure of the circuit moved by 0.03 dB (dBm) or less, power by 0.003 mW
or less, the operating-point voltages by 0.003 V or less and I1 over Iref by
0.012 or less.  The offset row, mean less and plus three sigma of 20
samples, went from -4.1511 and 4.2410 mV at 688ad85 to -4.1330 and 4.2040 mV.
The model's rows moved because the model changed (design failure 17): its
gain error at -40 dBm now lies between -0.043 and +0.031 dB, against -0.075
to -0.009 dB (0.106 dB of change at ff_hot, where the transistors' gain it is
held against moved 0.001 dB), and strong_err_db is new.  IIP3 moved 0.027 dB
with the deck's reltol (The transient plan, above).  The IF pole is the same to 0.01 MHz.

## Crossings

The locked corners and the 24 crossings of process (tt, ss, ff), supply (1.08,
1.32 V), temperature (-40, 85 C) and passives (wcs, bcs for res, cap and hbt
alike) were run once each way, outside CI, from a scratch configuration that
includes signoff/madder.toml and adds the crossings as corners named
x_PROCESS_SUPPLY_TEMPERATURE_PASSIVES (not committed).  The schematic run was at
commit 2f42c2b, the extracted one at commit 4f157f2 with today's benches:

    signoff sim build/crossings.toml mix op p1db --schematic -j 4 \
        --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,x_tt_108_m40_wcs,...
    signoff sim build/crossings.toml mix op p1db -j 3 \
        --corner x_tt_108_m40_wcs,...,x_ff_132_85_bcs

Each cell gives the extracted figure with the schematic one in parentheses.  The
high range's P1dB was not tabled in the schematic run, and the schematic I1/Iref
is from the same run with today's benches on the schematic.  The IF pole is the op
bench's, with the LO frozen at its crest.  The five locked corners are five of the
crossings (ss_cold is ss, 1.08 V, -40 C, wcs, and so on).

| crossing | gain_hi (dB) | step (dB) | P1dB low (dBm) | P1dB high (dBm) | headroom (dB) | IF pole (MHz) | power (mW) | I1/Iref |
|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, -40 C, wcs | 8.99 (9.12) | 6.14 (6.25) | -10.56 (-10.44) | -14.95 | 4.39 (4.89) | 464 (506) | 4.85 (4.84) | 9.80 (9.82) |
| tt, 1.08 V, -40 C, bcs | 7.35 (7.37) | 5.70 (5.80) | -10.93 (-11.11) | -15.29 | 4.36 (4.71) | 703 (771) | 6.03 (6.04) | 9.58 (9.64) |
| tt, 1.08 V, 85 C, wcs | 7.61 (7.92) | 5.94 (6.12) | -10.37 (-10.24) | -16.30 | 5.93 (6.49) | 464 (511) | 4.08 (4.08) | 10.77 (10.79) |
| tt, 1.08 V, 85 C, bcs | 6.25 (6.42) | 5.49 (5.62) | -10.42 (-10.58) | -15.92 | 5.50 (5.98) | 596 (667) | 5.02 (5.02) | 10.42 (10.49) |
| tt, 1.32 V, -40 C, wcs | 10.48 (10.57) | 7.00 (7.11) | -8.94 (-8.84) | -14.05 | 5.11 (5.58) | 475 (515) | 8.48 (8.46) | 9.63 (9.65) |
| tt, 1.32 V, -40 C, bcs | 8.74 (8.75) | 6.54 (6.65) | -9.36 (-9.53) | -14.40 | 5.04 (5.37) | 722 (791) | 10.56 (10.57) | 9.42 (9.48) |
| tt, 1.32 V, 85 C, wcs | 9.04 (9.27) | 6.71 (6.89) | -8.12 (-7.90) | -13.97 | 5.84 (6.52) | 430 (473) | 6.82 (6.81) | 10.52 (10.54) |
| tt, 1.32 V, 85 C, bcs | 7.56 (7.68) | 6.24 (6.38) | -8.15 (-8.19) | -13.79 | 5.63 (6.17) | 567 (631) | 8.39 (8.40) | 10.19 (10.26) |
| ss, 1.08 V, -40 C, wcs | 8.60 (8.76) | 5.78 (5.90) | -10.84 (-10.66) | -13.96 | 3.12 (3.56) | 469 (509) | 4.20 (4.19) | 9.31 (9.32) |
| ss, 1.08 V, -40 C, bcs | 7.04 (7.08) | 5.38 (5.49) | -11.10 (-11.17) | -14.48 | 3.38 (3.69) | 713 (780) | 5.25 (5.26) | 9.13 (9.19) |
| ss, 1.08 V, 85 C, wcs | 7.42 (7.76) | 5.67 (5.85) | -9.75 (-9.47) | -13.89 | 4.14 (4.75) | 335 (371) | 3.57 (3.56) | 10.21 (10.23) |
| ss, 1.08 V, 85 C, bcs | 6.16 (6.37) | 5.26 (5.40) | -9.71 (-9.64) | -13.76 | 4.05 (4.54) | 482 (536) | 4.40 (4.40) | 9.92 (9.98) |
| ss, 1.32 V, -40 C, wcs | 10.28 (10.38) | 6.68 (6.80) | -9.34 (-9.18) | -13.59 | 4.25 (4.61) | 474 (514) | 7.56 (7.55) | 9.18 (9.19) |
| ss, 1.32 V, -40 C, bcs | 8.63 (8.64) | 6.26 (6.37) | -9.74 (-9.84) | -14.02 | 4.27 (4.62) | 722 (791) | 9.45 (9.47) | 9.01 (9.07) |
| ss, 1.32 V, 85 C, wcs | 8.96 (9.22) | 6.43 (6.62) | -8.29 (-7.94) | -12.76 | 4.46 (5.04) | 334 (365) | 6.10 (6.09) | 9.99 (10.01) |
| ss, 1.32 V, 85 C, bcs | 7.57 (7.71) | 6.01 (6.15) | -8.30 (-8.17) | -12.74 | 4.44 (4.91) | 495 (546) | 7.53 (7.54) | 9.72 (9.78) |
| ff, 1.08 V, -40 C, wcs | 9.53 (9.64) | 6.50 (6.61) | -10.97 (-11.03) | -16.94 | 5.97 (6.41) | 504 (556) | 5.55 (5.54) | 10.33 (10.35) |
| ff, 1.08 V, -40 C, bcs | 7.79 (7.80) | 6.00 (6.09) | -11.63 (-11.99) | -17.17 | 5.54 (5.87) | 712 (790) | 6.88 (6.89) | 10.05 (10.11) |
| ff, 1.08 V, 85 C, wcs | 7.43 (7.70) | 5.86 (6.03) | -12.27 (-12.39) | -19.67 | 7.40 (8.21) | 635 (684) | 4.62 (4.61) | 11.30 (11.32) |
| ff, 1.08 V, 85 C, bcs | 5.98 (6.04) | 5.38 (5.46) | -12.39 (-12.82) | -19.08 | 6.69 (7.04) | 819 (897) | 5.66 (5.66) | 10.89 (10.96) |
| ff, 1.32 V, -40 C, wcs | 10.87 (10.95) | 7.32 (7.43) | -8.84 (-8.86) | -15.18 | 6.34 (6.81) | 500 (546) | 9.48 (9.46) | 10.12 (10.14) |
| ff, 1.32 V, -40 C, bcs | 9.05 (9.04) | 6.81 (6.90) | -9.37 (-9.72) | -15.42 | 6.05 (6.36) | 733 (805) | 11.76 (11.77) | 9.85 (9.92) |
| ff, 1.32 V, 85 C, wcs | 9.25 (9.45) | 6.94 (7.11) | -8.67 (-8.65) | -16.07 | 7.41 (8.00) | 620 (670) | 7.56 (7.55) | 11.02 (11.05) |
| ff, 1.32 V, 85 C, bcs | 7.69 (7.77) | 6.42 (6.54) | -8.82 (-9.11) | -15.77 | 6.95 (7.43) | 778 (856) | 9.28 (9.29) | 10.64 (10.71) |

Every binding row holds at every crossing on the extraction, and each least
margin falls on a locked corner, so the crossings add no corner and no project row:

| row | limit | least | margin | crossing |
|---|---|---|---|---|
| gain_high | 4 dB or more | 5.98 dB | 1.98 dB | ff, 1.08 V, 85 C, bcs (the locked ff_hot) |
| gain_step | 4.5 to 7.5 dB | 7.32 dB | 0.18 dB | ff, 1.32 V, -40 C, wcs (the locked ff_cold) |
| p1db_low | -14 dBm or more | -12.39 dBm | 1.61 dB | ff, 1.08 V, 85 C, bcs (the locked ff_hot) |
| p1db_headroom | 3 dB or more | 3.12 dB | 0.12 dB | ss, 1.08 V, -40 C, wcs (the locked ss_cold) |

The extraction costs up to 0.35 dB of gain (most where it is hot with worst-case
passives), narrows the step by 0.08 to 0.19 dB and takes 0.30 to 0.67 dB of
headroom.  The op bench's IF pole falls by 7 to 11%, to 334 MHz at ss, 1.32 V,
85 C, wcs, still above the 300 MHz of the load budget (design review R20).
Today's benches on the schematic give the figures of the first run within
0.03 dB, except the headroom at ff, 1.08 V, 85 C, wcs: 7.86 dB with the high
range's P1dB at -20.23 dBm, where the first run read 8.21 dB across a 10 dB gap
(design failure 20).  The extracted run took 40.5 minutes on three cores, p1db
4.6 minutes a crossing on one core.  Power is a row at tt only; at the crossings
it reaches 11.8 mW at ff, 1.32 V, -40 C, bcs, where Rset's current is highest.
The stretch row op_i1_ratio leaves its 9 to 11 band at the two hot fast crossings
with worst-case passives, 11.30 at 1.08 V and 11.02 at 1.32 V (extracted), with
the gain held there (design failure 21).

## The quadrature mixer (madder_iq)

madder_iq gives I and Q IFs from one RF input.  The input, the bias and the RF
current are madder's: one Cc and Rb on one gate g, one madder_bias (the same
file, unchanged), and M1's ten units split five and five between taili and
tailq, sharing the gate and the switched degeneration at their common source.
Each channel then has its own pair, load and buffer at half the current and
about twice the impedance (madder_iq_pair, madder_iq_load and madder_iq_buf, one
instance a channel).  The new blocks are files of their own, so madder's files
and figures do not move.  It is drawn by layout/madder_iq.tcl, and every row is
judged on its extraction.  Before the drawing each new block carried estimated
wire loads taken from madder's extraction, scaled to the channel (100 fF on
each tail, 90 fF on g, 60 fF on each drain, 25 fF on each follower gate); the
subsections on sizes, budgets, trials and mismatch on the schematic below were
made with those loads.

Every madder_iq bench drives the I LO exactly as madder's benches drive theirs,
and the Q LO as the same wave a quarter LO period (138.889 ps) later, written as
a SIN delay rather than as a -90 degree phase (design failure 26).  "The
extracted CI run" below is `signoff run signoff/madder_iq.toml` of the CI run
named under Results in the README; "the schematic CI run" is the one at
d69993c, before the drawing.

### Layout

layout/madder_iq.tcl draws madder_iq in Magic from the kit's generators, 582 x
220 um, in three parts side by side: the I channel, the centre and the Q
channel, joined across 12 um channels.  The channel is drawn once as a cell of
its own (madder_iq_ch) and placed twice, Q as drawn and I mirrored left to
right, so the two channels are mirror images about the vertical axis through
Mref, which is the centre of M1's row.  layout/draw.tcl holds the helpers that
both scripts share (points, rectangles, vias, a generator device, labels); no
region code is shared, so the channel's buffer side repeats the shape of
madder's region C with its own sizes (a shared region would move madder's
script under its fault patches, design review D2), and madder's GDS gives an empty XOR (34 layers, no
shape) against the one drawn at 8f96f2d, before the split (`make layout` at
both commits, compared by a scratch KLayout script, not committed).

| part | size (um) | contents |
|---|---|---|
| centre | 200 x 220 | M1's row as madder's (pitch 7.2 um, a dummy at each end) in the order I Q I Q Q, Mref, I I Q Q I, which puts both channels' centroids on Mref; Msd, Rs and the bias leg (Msdr, Rr, Cb, Mc, Mp1 and Mp2, Mrs, Cs) as in madder's region A; Cc above the bias leg, centred over the row, with rf from the top edge; Rset as madder's eleven segments, on the right |
| channel, pair side | 100 x 220 | the pair as one row (dummy, swpa, swna, swnb, swpb, dummy) with the tail in from the centre at the row's height; lop and lon from the bottom edge, 34.7 um of Metal3 each, mirror images about the pair's centre; Cfp and Cfn beside the risers to the buffer; Msp and Msn in one NWell |
| channel, buffer side | 67 x 220 | madder's region C with the followers (two fingers a half) and sinks (seven and six fingers a half) resized |
| channel, resistors | across both sides | RLp and RLn as one 158.4 um strip each, R2p and R2n as six strips of 165.57 um each, stacked R2p, RLp, RLn, R2n between poly dummies; outp and outn rise to them up the channel's inner edge |

The tails are two Metal3 bands over the drain pads.  Left of Mref the lower
band is taili and the upper tailq; right of Mref the other way, and they cross
over Mref (taili on Metal4).  A unit whose tail is the lower band on its side
has its via on its drain pad, and the others rise to the upper band on Metal2,
so each tail has two units on vias and three on risers, and each leaves the
centre on the lower band at the same height.  g rises on Metal4 between the
third and fourth units, crossing each band once, to Cc's top plate.  rng and vbs
run on Metal4 along the bottom to both channels.  Each LO line runs only inside
its own channel, so none passes over the other channel's drains or gates, and
the mirror makes loip and loqp (and loin and loqn) the same length.

R2's six strips a side hold 993.4 um, 0.66% short of the schematic's 1000 um,
to make up for the five extra strips' contact heads (9 ohm each at 0.5 um, from
the kit's rsil model): ngspice at tt gives 13481 ohm for the six strips against
13480 ohm for the schematic's one body (a scratch deck, not committed).  RL is
one body, as drawn.  Latch-up and wells follow madder: a ptap row under every
NMOS row and along vss, an ntap in each NWell.

`make layout` prints Magic's DRC count for madder_iq (0), and in the extracted
CI run the sign-off's drc and lvs of madder_iq.toml pass.  Every port, and the
probed nets g, taili, tailq, vbn, vbs, outip, outin, outqp, outqn, gip, gin,
gqp and gqn, is labelled in the top cell.

### Wiring capacitance, I against Q

Each I and Q pair of nets, read from the extracted netlist by meas/captable.tcl
(the sum of every wiring capacitor on the net, a capacitor between the two nets
counted for both; devices not included).  Printed by `tclsh meas/captable.tcl
build/extracted/madder_iq.spice` after `signoff extract signoff/madder_iq.toml`,
on the layout of the extracted CI run:

| pair | I net | I (fF) | Q net | Q (fF) | difference (%) |
|---|---|---:|---|---:|---:|
| taili/tailq | taili | 110.13 | tailq | 110.95 | 0.7 |
| outip/outqp | outip | 89.15 | outqp | 89.15 | 0.0 |
| outin/outqn | outin | 84.69 | outqn | 84.69 | 0.0 |
| loip/loqp | loip | 16.31 | loqp | 16.31 | 0.0 |
| loin/loqn | loin | 14.51 | loqn | 14.51 | 0.0 |
| gip/gqp | gip | 27.17 | gqp | 27.17 | 0.0 |
| gin/gqn | gin | 27.50 | gqn | 27.50 | 0.0 |
| ifip/ifqp | ifip | 35.01 | ifqp | 35.01 | 0.0 |
| ifin/ifqn | ifin | 37.01 | ifqn | 37.01 | 0.0 |

The largest difference is 0.7%, on the tails, whose bands are the only wiring
that is not a mirror image: taili's Metal4 crossing over Mref and tailq's
Metal3 drop beside it differ, and the Q risers on the left pass under a
different stretch of band than the I risers on the right.  Every channel net
is the same to the last digit, because the channel is one cell placed twice.
No line is over 2%, so nothing was mended.

### Estimated loads against the extraction

The wire loads that the schematic carried before the drawing, against the
extraction's wiring capacitance on the same nets (the same run as the table
above):

| net | estimate (fF) | extracted (fF) |
|---|---|---|
| g | 90 | 95.4 |
| taili, tailq | 100 | 110.1, 111.0 |
| s | 20 | 299.9 |
| rf | 70 | 75.7 |
| outip, outin (each channel's drains) | 60 | 89.2, 84.7 |
| xp, xn | 10 | 18.2, 20.0 |
| loip, loin | 10 | 16.3, 14.5 |
| gip, gin | 25 | 27.2, 27.5 |
| ifip, ifin | 20 | 35.0, 37.0 |

g and the tails came within 10% of the estimates.  The drains carry about 27 fF
more than estimated, next to each channel's 0.46 pF Cf, and
s carries 300 fF instead of 20 fF because the drawing keeps madder's s plate
under the row (madder's extraction has the same plate); s is shorted by Msd in
the high range, and in the low range Rs and 300 fF make a pole near 18 GHz.
With these loads the headroom at ss_cold is 3.14 dB (I) and 3.13 dB (Q) in the
extracted CI run, over its 3 dB row, so the channel was not re-centred and no
trial was added.

### Sizes

| device | madder | madder_iq, each channel | why |
|---|---|---|---|
| M1 | ten units of Mref | five units to each tail, one gate and one source | the same I1, gm and input; the halves must match for the gain error |
| Rs | 28.0 ohm | 29.4 ohm | headroom at ss_cold (below) |
| pair halves | 90 / 0.13 um | 45 / 0.13 um | madder's current density, so the same steering |
| RL | 252 ohm | 554 ohm | 1.1 times madder's V_R: the gain that the headroom needs |
| Cf | 1.0 pF | 0.46 pF | madder's IF pole and LO ripple at 2.2 times RL |
| R2 | 3.7 kohm | 13.7 kohm | about 0.35 dB of the step, against madder's 0.6 dB |
| Msp, Msn | 64 / 0.13 um | 32 / 0.13 um | Ron under 1% of R2 |
| Cap, Can | 2 pF | 2 pF | one 1 pF unit lost 0.26 dB to the follower gate |
| Rg | 39 kohm | 39 kohm | AC corner 2 MHz at tt, as madder |
| followers | 60 / 0.5 um a side | 40 / 0.5 um a side | near madder's current density |
| sinks | 80 / 0.5 um (20 Mrs), 1.05 mA | 52 / 0.5 um (13 Mrs), 0.74 mA | the LO current into 1 pF with room, power near 7.2 mW |

### Budgets set before simulation

**Power.** Madder's I1 and bias (2.5, 0.25 and 0.1 mA by the architecture's
budget) and four sinks of 13 Mrs units, 0.68 mA each at Mrs's own Vds: 5.6 mA
and 6.8 mW by hand.  The iq bench gives 6.0 mA, 7.19 mW in the high range and
6.58 mW in the low range at tt, against 7.7 mW.  The difference is the sinks,
which run at the outputs' 0.64 V, 9% above their mirror ratio (0.74 mA), and
I1 at 2.65 mA.

**LO current at the buffer.** Each follower sources its 1 pF's current, C_L
w_LO v_LO at the LO, on top of its sink's.  With madder's 44 mV a side at the
output, C_L w_LO = 11.3 mS gives 0.50 mA peak, which leaves 0.24 mA of a
0.74 mA sink at tt.  The smaller followers carry less of the drains' LO to the
output (their output pole falls with their gm), so the iq bench finds 31.6 mV a
side at tt and 0.36 mA of peak load current.  The bench's sink replica shows the
same swing directly: the follower's current runs from 0.39 to 1.16 mA about
its 0.74 mA mean in the high range, and its least over both ranges is 0.34 mA.
The least over the corners is 0.205 mA at ss_cold, and 0.203 mA over the
crossings (ss, 1.08 V, -40 C, bcs).  The drains carry 88 mV a side of LO at tt,
against 104 mV on madder's schematic (`signoff sim signoff/madder.toml mix
--corner tt --schematic` at d69993c): the wire loads and device capacitance at
each channel's drains do not halve with Cf.  Restoring the ripple with a smaller
Cf (trials J and K below) moves along the same trade as RL, so Cf stays at
0.46 pF.

**IRR.** With A the Q over I gain ratio and theta the phase error, the image
rejection is (1 + 2 A cos theta + A^2) / (1 - 2 A cos theta + A^2), about
4 / (eps^2 + theta^2) for eps = A - 1.  Without mismatch the two channels are
the same circuit, so the budget is the kit's mismatch.  Its figures, from the
kit's mismatch models: sigma(Vt) = 3.9 mV / sqrt(W L) for lv NMOS with sigma(L)
2 nm and sigma(W) 4 nm per device, rsil 1.2% / sqrt(W L) in um, cap_cmim 1% /
sqrt(area) in um.  A scratch deck of device pairs at tt, 20 seeds (not
committed), gave a ratio sigma of 0.75% for two five-unit halves of M1 at
Vgs 0.55 V, 0.091% for two 144 um loads and 0.077% for two 0.5 pF Cf, each
close to the hand figure.

| term | how it enters | sigma |
|---|---|---|
| gain: M1's halves | RF current ratio, about half the DC current ratio (0.75%) | 0.38% |
| gain: RL | each channel's mean of two loads, I against Q | 0.07% |
| gain: Cf, followers, steering | second order at f/fp = 0.22 | under 0.01% |
| gain, in all | | 0.39%, 0.034 dB |
| phase: IF poles | 0.21 rad per unit of pole mismatch (0.09%) | 0.011 deg |
| phase: LO paths | 50 ohm into each pair's gate (about 5 ps), gate capacitance from sigma(L) on 0.13 um, 1.1% between channels | 0.036 deg |
| phase, in all | | 0.038 deg |

At three sigma, 0.10 dB and 0.11 degrees give eps^2 + theta^2 = 1.4e-4 and an
IRR near 45 dB, against the rows' 0.25 dB and 2 degrees.  The 20 seeds (below)
gave a gain error sigma of 0.030 dB, as budgeted, and a phase error sigma of
0.098 degrees, more than twice the budget: the phase error follows M1's split
too (seeds 12 and 15, the largest splits, carry the largest phase errors).
Each half's current sets its pair's gm and so the pole that the tail's
capacitance makes with it near 7 GHz, and at 1.9 GHz that pole turns the
phase by about 0.12 degrees per percent of split.  The budget missed that
term; it stays well inside the row.

### From the first cut to the channel as built

The first cut (commit 31aed19: RL 504 ohm, Cf 0.5 pF, R2 7.5 kohm, Cap 1 pF
with Rg 56 kohm, Rs as madder's) met every row but one: the headroom at
ss_cold was 2.82 dB on I and 2.80 dB on Q (design failure 28).  The trials
below are scratch copies of the blocks (not committed), each run with the p1db
bench at ss_cold and ff_hot and the iq bench at ss_cold, ss_hot, ff_cold and
ff_hot; Q is within 0.05 dB of I throughout, and the table gives I.

| trial | change from the first cut | headroom ss_cold (dB) | step ff_cold (dB) | P1dB low ff_hot (dBm) | gain ss_cold (dB) |
|---|---|---|---|---|---|
| first cut | | 2.82 | 7.31 | -11.35 | 8.02 |
| A | Cap 2 pF, Rg 39 kohm | 2.86 | 7.31 | not run | 8.28 |
| B | A, RL 1.1 times (554 ohm), Cf 0.46 pF | 3.27 | 7.34 | not run | 8.99 |
| C | B, R2 11 kohm | 3.24 | 7.15 | -13.03 | 8.96 |
| D | C, Rs 30.5 ohm | 3.38 | 7.53 | -12.21 | 8.96 |
| E | B, R2 13.7 kohm, Rs 31.9 ohm | 3.43 | 7.64 | -11.86 | 8.94 |
| G | A, RL 1.07 times, Cf 0.47 pF, R2 11 kohm | 3.12 | 7.14 | -12.56 | 8.76 |
| H | B, R2 16.5 kohm, Rs 30.5 ohm | 3.33 | 7.37 | -12.34 | 8.96 |
| I, built | B, R2 13.7 kohm, Rs 29.4 ohm | 3.30 | 7.27 | -12.67 | 8.94 |
| J | I, Cf 0.41 pF (drains' LO 93 mV at tt) | 3.40 | 7.28 | -12.96 | not run |
| K | J, RL 1.05 times | 3.28 | 7.28 | -12.33 | not run |
| madder, extracted | | 3.12 | 7.32 | -12.39 | 8.60 |

Trials J and K ran after the CI run, on the built channel.  K's P1dB at ff_hot
is 0.33 dB better than I's, but its gain is 0.38 dB lower at tt and ss_hot.
More gain makes the high range compress earlier at its drains, which widens
the headroom, but at ff_hot the low range also compresses at the drains, so RL
trades the headroom at ss_cold against the low range's P1dB at ff_hot.  Rs buys
headroom and step together, and R2 gives step back at every corner.  Trial I
takes more margin than madder has on both of madder's thinnest figures (the
headroom 0.30 dB over its row against 0.12 dB, the step 0.23 dB under its limit
against 0.18 dB) and leaves the low range's P1dB 1.33 dB over its row.

### Per corner

On the extraction, without mismatch, from the extracted CI run (the datasheet's
table, printed by meas/iq_corners.tcl from its iq and p1db benches):

| corner | gain high I / Q (dB) | step I / Q (dB) | P1dB low I / Q (dBm) | headroom I / Q (dB) | gain error (dB) | phase error (deg) | IRR high / low (dB) | power high / low (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.13 / 9.12 | 6.14 / 6.14 | -9.27 / -9.32 | 5.46 / 5.44 | -0.002 | -0.018 | 73.6 / 74.8 | 7.20 / 6.58 |
| ss_cold | 9.03 / 9.03 | 5.57 / 5.57 | -10.76 / -10.78 | 3.14 / 3.13 | -0.003 | -0.022 | 72.4 / 71.8 | 4.70 / 4.37 |
| ss_hot | 6.63 / 6.63 | 5.07 / 5.06 | -9.70 / -9.75 | 4.19 / 4.16 | -0.003 | -0.019 | 71.7 / 71.4 | 4.93 / 4.51 |
| ff_cold | 11.36 / 11.36 | 7.15 / 7.15 | -8.89 / -8.92 | 6.65 / 6.64 | -0.001 | -0.014 | 77.5 / 80.1 | 10.77 / 9.88 |
| ff_hot | 6.19 / 6.19 | 5.04 / 5.04 | -12.95 / -13.00 | 6.79 / 6.77 | -0.001 | -0.025 | 69.9 / 71.9 | 6.37 / 5.75 |

The extraction raises the gain by 0.02 to 0.09 dB, narrows the step by
0.14 to 0.17 dB, lowers the low range's P1dB by 0.28 to 0.38 dB and the
headroom by 0.11 to 0.26 dB; the least headroom is 3.14 dB (I) and 3.13 dB
(Q) at ss_cold.  The IRR without mismatch falls from 82 dB or more to 69.9 dB
or more: the channels now differ by 0.001 to 0.003 dB and 0.014 to 0.025
degrees, and the tails, 0.7% apart (Wiring capacitance, I against Q), are the
one pair of nets that is not a mirror image; no run isolated their share.
Every IRR is over 50 dB, so none is traced further.  Why the gain rises was
not traced: the extracted netlist carries RL, R2 and Rg at their drawn sizes
(read in it), so the difference lies in the devices' extracted diffusions or
the wiring, and no run separated the two.  The least follower
current is 0.203 mA at ss_cold, the least tail voltage 0.344 V at ss_cold and
the lower channel's common mode 0.703 V at ff_hot.  The gate-referred noise
figure estimate at tt is 7.85 dB (I) and 7.83 dB (Q).

The LO interface (design review R29 and R33), the same run, high range, wanted
tone: each channel's gain change for the Q LO 5% larger than the I LO, per
percent, and for the Q LO's common mode 20 mV above the I LO's:

| corner | Q LO 5% larger: I / Q (dB per %) | Q LO common mode +20 mV: I / Q (dB) | Q's phase against I (deg) |
|---|---|---|---|
| tt | -0.0006 / +0.0393 | -0.001 / +0.000 | +0.149 |
| ss_cold | -0.0008 / +0.0221 | -0.002 / +0.043 | +0.213 |
| ss_hot | -0.0005 / +0.0359 | -0.001 / +0.002 | +0.209 |
| ff_cold | -0.0006 / +0.0407 | -0.001 / +0.000 | +0.094 |
| ff_hot | +0.0006 / +0.0412 | +0.012 / -0.531 | +0.753 |

Against the stretch rows' 0.034 dB per percent, 0.17 dB and 1.1 degrees (each
error alone at 40 dB IRR), the amplitude row misses at tt, ss_hot, ff_cold and
ff_hot, and the common mode row misses on Q's gain at ff_hot, as on the
schematic; both stay in signoff/pending.  The I channel barely moves: its LO
is untouched, and the shared gate sees the Q pair's change only through the
tails.

On the schematic, with the estimated loads, from the schematic CI run:

| corner | gain high I / Q (dB) | step I / Q (dB) | P1dB low I / Q (dBm) | headroom I / Q (dB) | IRR high / low (dB) | power (mW) | least follower current (mA) | drains (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.06 / 9.06 | 6.29 / 6.29 | -8.89 / -8.92 | 5.70 / 5.69 | 87.6 / 94.5 | 7.19 | 0.336 | 0.833 |
| ss_cold | 8.94 / 8.94 | 5.70 / 5.70 | -10.40 / -10.42 | 3.30 / 3.28 | 82.3 / 85.4 | 4.69 | 0.205 | 0.824 |
| ss_hot | 6.61 / 6.61 | 5.23 / 5.23 | -9.37 / -9.41 | 4.45 / 4.42 | 85.5 / 88.1 | 4.94 | 0.264 | 0.779 |
| ff_cold | 11.27 / 11.27 | 7.27 / 7.27 | -8.51 / -8.54 | 6.76 / 6.75 | 87.2 / 83.5 | 10.75 | 0.422 | 0.892 |
| ff_hot | 6.17 / 6.17 | 5.21 / 5.21 | -12.67 / -12.71 | 7.05 / 7.03 | 83.8 / 94.2 | 6.38 | 0.354 | 0.703 |

Power is a row at tt only.  Without mismatch the two channels agree within
0.002 dB and 0.01 degrees at every corner, so the IRR of 82 dB or more is set by
the DFT's and the integration's residue, not by the circuit.  The gate-referred
noise figure estimate at tt is 7.93 dB (I) and 7.92 dB (Q), against madder's
7.05 dB extracted, because each channel's half of M1 and its load carry their
own noise into half the conversion current.

### Mismatch

On the extraction the gain and phase error rows run the mm bench (the high
range's wanted and image, two 30 ns transients a seed) over 20 seeds at tt on
the extracted netlist, and the offset rows the offset bench over the same
seeds.  Each seed, from the extracted CI run (the extracted netlist numbers its
devices in another order than the schematic, so a seed draws other values and
the two tables are not seed for seed):

| seed | gain error (dB) | phase error (deg) | IRR (dB) | offset I (mV) | offset Q (mV) |
|---|---|---|---|---|---|
| 1 | -0.0122 | -0.064 | 63.2 | +2.248 | -0.682 |
| 2 | -0.0720 | -0.231 | 47.4 | +0.369 | -0.321 |
| 3 | -0.0775 | -0.252 | 46.7 | -1.138 | +1.939 |
| 4 | -0.0359 | -0.150 | 53.6 | -2.728 | +0.338 |
| 5 | -0.0575 | -0.266 | 49.1 | +0.565 | -1.421 |
| 6 | -0.0144 | -0.018 | 59.7 | +1.746 | -1.222 |
| 7 | +0.0086 | +0.040 | 63.0 | -1.050 | +0.983 |
| 8 | +0.0271 | +0.071 | 55.7 | +0.390 | +1.552 |
| 9 | -0.0126 | -0.069 | 61.8 | +2.190 | -1.625 |
| 10 | -0.0112 | -0.001 | 63.0 | -0.909 | +0.239 |
| 11 | +0.0027 | +0.008 | 66.2 | -0.827 | +0.862 |
| 12 | -0.0264 | -0.111 | 55.6 | +2.829 | +0.305 |
| 13 | +0.0323 | +0.085 | 54.4 | +1.250 | -0.872 |
| 14 | -0.0220 | -0.072 | 55.6 | +0.685 | -0.169 |
| 15 | +0.0068 | -0.009 | 66.3 | -1.499 | -0.968 |
| 16 | -0.0507 | -0.195 | 50.6 | -0.640 | +2.107 |
| 17 | +0.0089 | -0.043 | 64.0 | -1.829 | +0.191 |
| 18 | +0.0334 | +0.118 | 54.1 | -0.063 | +0.014 |
| 19 | -0.0077 | -0.015 | 67.1 | +0.097 | +0.777 |
| 20 | +0.0163 | +0.045 | 58.9 | -0.232 | -0.301 |

Mean plus and minus three sigma: gain error -0.111 to 0.084 dB (sigma
0.033 dB), phase error -0.396 to 0.283 degrees (sigma 0.113 degrees), against
0.25 dB and 2 degrees; offset I -4.33 to 4.47 mV (sigma 1.47 mV) and Q -3.11
to 3.29 mV (sigma 1.07 mV), against 20 mV.  The seeds' IRR runs from 46.7 to
67.1 dB.  The sigmas are within a 20-seed estimate's spread (about 16%) of the
schematic's but for the offset's Q (1.07 against 2.20 mV), which is the other
draw: the hand figure is about 1.7 mV a channel.  The offset took the settled
value by extrapolation on 37 of the 40 channels and the two-window check on
the other three (The offset's wait, below).

On the schematic, from the schematic CI run, the iq bench over 20 seeds at tt
(the high range's figures are judged).  Each seed:

| seed | gain error (dB) | phase error (deg) | IRR (dB) | I1 split, Q over I |
|---|---|---|---|---|
| 1 | +0.007 | +0.027 | 67.2 | 1.0081 |
| 2 | +0.040 | +0.172 | 52.0 | 1.0067 |
| 3 | -0.032 | -0.046 | 53.2 | 0.9948 |
| 4 | +0.022 | +0.053 | 56.8 | 1.0076 |
| 5 | -0.006 | -0.007 | 65.3 | 0.9992 |
| 6 | +0.004 | -0.047 | 64.8 | 1.0147 |
| 7 | +0.009 | +0.100 | 62.9 | 1.0042 |
| 8 | -0.005 | -0.007 | 70.9 | 1.0050 |
| 9 | +0.023 | +0.063 | 55.7 | 0.9947 |
| 10 | +0.011 | +0.028 | 62.4 | 1.0011 |
| 11 | +0.001 | -0.006 | 67.8 | 1.0008 |
| 12 | +0.101 | +0.308 | 44.5 | 1.0261 |
| 13 | -0.015 | -0.004 | 60.5 | 1.0062 |
| 14 | -0.002 | +0.008 | 63.0 | 0.9928 |
| 15 | +0.075 | +0.286 | 46.6 | 1.0105 |
| 16 | +0.009 | +0.044 | 65.6 | 1.0038 |
| 17 | +0.030 | +0.064 | 55.2 | 1.0158 |
| 18 | +0.034 | +0.139 | 53.4 | 1.0095 |
| 19 | +0.017 | +0.134 | 58.9 | 1.0103 |
| 20 | +0.029 | +0.095 | 54.9 | 1.0101 |

Mean plus and minus three sigma: gain error -0.073 to 0.108 dB (sigma
0.030 dB), phase error -0.224 to 0.364 degrees (sigma 0.098 degrees), against
0.25 dB and 2 degrees.  The seeds' IRR runs from 44.5 to 70.9 dB.  The offset
rows over the same 20 seeds: I from -4.61 to 5.36 mV and Q from -6.51 to
6.67 mV (mean plus and minus three sigma), against 20 mV.  The followers and sinks are two
thirds of madder's, so the hand figure is 1.2 times madder's 1.41 mV, about
1.7 mV; the seeds give sigma 1.66 mV (I) and 2.20 mV (Q), each a 20-seed
estimate within about 16%.

### Crossings

The 24 crossings of process, supply, temperature and passives ran once on the
schematic outside CI, from a scratch configuration holding
signoff/madder_iq.toml's benches and rows without its mismatch rows and faults
and adding the crossings as corners x_PROCESS_SUPPLY_TEMPERATURE_PASSIVES (not
committed), at commit 6334887:

    signoff sim build/crossings_iq.toml iq p1db -j 5 \
        --corner x_tt_108_m40_wcs,...,x_ff_132_85_bcs

| crossing | gain high I / Q (dB) | step I / Q (dB) | P1dB low I / Q (dBm) | P1dB high I (dBm) | headroom I / Q (dB) | IRR high / low (dB) | power (mW) | least follower current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, -40 C, wcs | 9.35 / 9.35 | 6.07 / 6.07 | -10.16 / -10.18 | -14.89 | 4.73 / 4.71 | 83.1 / 103.2 | 5.43 | 0.244 |
| tt, 1.08 V, -40 C, bcs | 7.85 / 7.85 | 5.59 / 5.59 | -10.52 / -10.56 | -15.15 | 4.63 / 4.61 | 84.9 / 109.2 | 6.77 | 0.238 |
| tt, 1.08 V, 85 C, wcs | 7.80 / 7.80 | 5.97 / 5.97 | -10.39 / -10.41 | -16.86 | 6.46 / 6.45 | 85.5 / 91.4 | 4.59 | 0.290 |
| tt, 1.08 V, 85 C, bcs | 6.69 / 6.69 | 5.45 / 5.45 | -10.37 / -10.41 | -16.34 | 5.97 / 5.95 | 86.3 / 94.0 | 5.64 | 0.307 |
| tt, 1.32 V, -40 C, wcs | 10.86 / 10.86 | 6.94 / 6.94 | -8.43 / -8.45 | -13.88 | 5.45 / 5.43 | 83.6 / 84.1 | 9.61 | 0.373 |
| tt, 1.32 V, -40 C, bcs | 9.25 / 9.25 | 6.45 / 6.45 | -8.84 / -8.88 | -14.27 | 5.43 / 5.40 | 86.8 / 84.3 | 11.98 | 0.357 |
| tt, 1.32 V, 85 C, wcs | 9.32 / 9.32 | 6.75 / 6.75 | -7.81 / -7.83 | -14.31 | 6.51 / 6.49 | 84.7 / 93.6 | 7.73 | 0.418 |
| tt, 1.32 V, 85 C, bcs | 8.07 / 8.07 | 6.22 / 6.22 | -7.86 / -7.91 | -13.97 | 6.12 / 6.09 | 86.5 / 89.8 | 9.53 | 0.437 |
| ss, 1.08 V, -40 C, wcs | 8.94 / 8.94 | 5.70 / 5.70 | -10.40 / -10.42 | -13.70 | 3.30 / 3.28 | 82.3 / 85.4 | 4.69 | 0.205 |
| ss, 1.08 V, -40 C, bcs | 7.52 / 7.52 | 5.26 / 5.26 | -10.59 / -10.62 | -14.12 | 3.54 / 3.52 | 83.0 / 85.2 | 5.87 | 0.203 |
| ss, 1.08 V, 85 C, wcs | 7.63 / 7.63 | 5.71 / 5.71 | -9.43 / -9.45 | -14.10 | 4.66 / 4.65 | 82.3 / 100.0 | 4.00 | 0.247 |
| ss, 1.08 V, 85 C, bcs | 6.61 / 6.61 | 5.23 / 5.23 | -9.37 / -9.41 | -13.82 | 4.45 / 4.42 | 85.5 / 88.1 | 4.94 | 0.264 |
| ss, 1.32 V, -40 C, wcs | 10.65 / 10.65 | 6.60 / 6.60 | -8.74 / -8.76 | -13.19 | 4.45 / 4.44 | 89.0 / 82.5 | 8.55 | 0.327 |
| ss, 1.32 V, -40 C, bcs | 9.11 / 9.11 | 6.15 / 6.15 | -9.09 / -9.14 | -13.72 | 4.63 / 4.60 | 83.4 / 88.6 | 10.70 | 0.314 |
| ss, 1.32 V, 85 C, wcs | 9.22 / 9.22 | 6.46 / 6.46 | -7.78 / -7.80 | -12.74 | 4.96 / 4.94 | 83.7 / 92.1 | 6.90 | 0.368 |
| ss, 1.32 V, 85 C, bcs | 8.06 / 8.06 | 5.98 / 5.97 | -7.80 / -7.84 | -12.63 | 4.84 / 4.81 | 84.3 / 90.0 | 8.54 | 0.388 |
| ff, 1.08 V, -40 C, wcs | 9.88 / 9.88 | 6.44 / 6.44 | -10.85 / -10.87 | -17.16 | 6.31 / 6.31 | 87.2 / 87.8 | 6.24 | 0.286 |
| ff, 1.08 V, -40 C, bcs | 8.28 / 8.28 | 5.90 / 5.90 | -11.43 / -11.46 | -17.34 | 5.92 / 5.90 | 87.9 / 84.2 | 7.75 | 0.276 |
| ff, 1.08 V, 85 C, wcs | 7.27 / 7.28 | 5.67 / 5.67 | -12.66 / -12.69 | -20.41 | 7.74 / 7.73 | 90.1 / 91.2 | 5.20 | 0.336 |
| ff, 1.08 V, 85 C, bcs | 6.17 / 6.17 | 5.21 / 5.21 | -12.67 / -12.71 | -19.72 | 7.05 / 7.03 | 83.8 / 94.2 | 6.38 | 0.354 |
| ff, 1.32 V, -40 C, wcs | 11.27 / 11.27 | 7.27 / 7.27 | -8.51 / -8.54 | -15.28 | 6.76 / 6.75 | 87.2 / 83.5 | 10.76 | 0.422 |
| ff, 1.32 V, -40 C, bcs | 9.57 / 9.57 | 6.72 / 6.72 | -9.07 / -9.13 | -15.57 | 6.50 / 6.46 | 89.3 / 88.9 | 13.36 | 0.401 |
| ff, 1.32 V, 85 C, wcs | 9.50 / 9.50 | 6.95 / 6.95 | -8.72 / -8.74 | -16.82 | 8.11 / 8.09 | 89.6 / 89.4 | 8.59 | 0.469 |
| ff, 1.32 V, 85 C, bcs | 8.17 / 8.17 | 6.38 / 6.38 | -8.86 / -8.91 | -16.38 | 7.52 / 7.50 | 88.8 / 94.7 | 10.55 | 0.488 |

Every row holds at every crossing, and each least margin falls on a locked
corner: gain 6.17 dB at ff_hot, the step 7.27 dB at ff_cold (and 5.21 dB at
ff_hot), the low range's P1dB -12.71 dBm at ff_hot, the headroom 3.28 dB at
ss_cold, the IRR 82.3 dB at ss_cold.  The least follower current, a printed
row, is 0.203 mA at ss, 1.08 V, -40 C, bcs, against 0.205 mA at ss_cold.  The
high range's lowest P1dB is -20.4 dBm at ff, 1.08 V, 85 C, wcs, 3.6 dB above the
p1db bench's first step.  Power reaches 13.4 mW at ff, 1.32 V, -40 C, bcs.

On the extraction the crossings ran once more outside CI, from the same kind of
scratch configuration (its benches iq and p1db and their rows, written by a
scratch script from signoff/madder_iq.toml, not committed), at commit 9d795ca,
with the table printed by meas/iq_corners.tcl from the run's folder:

    signoff sim build/crossings_iq.toml iq p1db -j 5 \
        --corner x_tt_108_m40_wcs,...,x_ff_132_85_bcs --out RUN
    tclsh meas/iq_corners.tcl RUN/spec x_tt_108_m40_wcs ... x_ff_132_85_bcs

| crossing | gain high I / Q (dB) | step I / Q (dB) | P1dB low I / Q (dBm) | headroom I / Q (dB) | gain error (dB) | phase error (deg) | IRR high / low (dB) | power high / low (mW) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, -40 C, wcs | 9.44 / 9.44 | 5.94 / 5.94 | -10.56 / -10.59 | 4.57 / 4.56 | -0.002 | -0.021 | 73.9 / 73.2 | 5.44 / 5.01 |
| tt, 1.08 V, -40 C, bcs | 7.92 / 7.92 | 5.49 / 5.49 | -10.78 / -10.82 | 4.49 / 4.47 | -0.001 | -0.008 | 78.2 / 76.2 | 6.76 / 6.25 |
| tt, 1.08 V, 85 C, wcs | 7.86 / 7.86 | 5.73 / 5.73 | -10.87 / -10.90 | 6.19 / 6.18 | -0.003 | -0.028 | 70.1 / 70.2 | 4.60 / 4.15 |
| tt, 1.08 V, 85 C, bcs | 6.72 / 6.71 | 5.29 / 5.29 | -10.69 / -10.74 | 5.71 / 5.69 | -0.002 | -0.019 | 72.5 / 73.0 | 5.64 / 5.12 |
| tt, 1.32 V, -40 C, wcs | 10.96 / 10.96 | 6.81 / 6.81 | -8.79 / -8.82 | 5.30 / 5.29 | -0.001 | -0.015 | 75.7 / 76.5 | 9.62 / 8.90 |
| tt, 1.32 V, -40 C, bcs | 9.34 / 9.34 | 6.35 / 6.35 | -9.09 / -9.16 | 5.27 / 5.23 | -0.000 | -0.007 | 82.2 / 82.1 | 11.96 / 11.09 |
| tt, 1.32 V, 85 C, wcs | 9.39 / 9.39 | 6.53 / 6.53 | -8.28 / -8.32 | 6.23 / 6.21 | -0.003 | -0.023 | 73.0 / 72.5 | 7.75 / 7.02 |
| tt, 1.32 V, 85 C, bcs | 8.11 / 8.11 | 6.06 / 6.06 | -8.18 / -8.25 | 5.85 / 5.81 | -0.002 | -0.018 | 75.4 / 76.1 | 9.51 / 8.67 |
| ss, 1.08 V, -40 C, wcs | 9.03 / 9.03 | 5.57 / 5.57 | -10.76 / -10.78 | 3.14 / 3.13 | -0.003 | -0.022 | 72.4 / 71.8 | 4.70 / 4.37 |
| ss, 1.08 V, -40 C, bcs | 7.59 / 7.59 | 5.16 / 5.16 | -10.85 / -10.89 | 3.40 / 3.38 | -0.001 | -0.010 | 76.4 / 75.0 | 5.87 / 5.47 |
| ss, 1.08 V, 85 C, wcs | 7.70 / 7.70 | 5.48 / 5.48 | -9.87 / -9.89 | 4.45 / 4.43 | -0.004 | -0.035 | 68.3 / 68.9 | 4.01 / 3.65 |
| ss, 1.08 V, 85 C, bcs | 6.63 / 6.63 | 5.07 / 5.06 | -9.70 / -9.75 | 4.19 / 4.16 | -0.003 | -0.019 | 71.7 / 71.4 | 4.93 / 4.51 |
| ss, 1.32 V, -40 C, wcs | 10.74 / 10.74 | 6.48 / 6.48 | -9.09 / -9.12 | 4.34 / 4.32 | -0.002 | -0.016 | 76.4 / 77.8 | 8.56 / 7.99 |
| ss, 1.32 V, -40 C, bcs | 9.20 / 9.20 | 6.05 / 6.05 | -9.38 / -9.44 | 4.44 / 4.40 | -0.000 | -0.008 | 79.5 / 80.1 | 10.69 / 9.99 |
| ss, 1.32 V, 85 C, wcs | 9.29 / 9.29 | 6.24 / 6.24 | -8.24 / -8.28 | 4.65 / 4.62 | -0.003 | -0.026 | 72.1 / 72.2 | 6.92 / 6.32 |
| ss, 1.32 V, 85 C, bcs | 8.09 / 8.09 | 5.81 / 5.81 | -8.12 / -8.19 | 4.58 / 4.53 | -0.002 | -0.019 | 74.2 / 75.6 | 8.52 / 7.83 |
| ff, 1.08 V, -40 C, wcs | 9.98 / 9.97 | 6.31 / 6.31 | -11.29 / -11.31 | 6.17 / 6.15 | -0.001 | -0.019 | 75.4 / 75.3 | 6.26 / 5.71 |
| ff, 1.08 V, -40 C, bcs | 8.36 / 8.36 | 5.80 / 5.80 | -11.68 / -11.73 | 5.75 / 5.73 | -0.001 | -0.012 | 77.9 / 79.5 | 7.74 / 7.10 |
| ff, 1.08 V, 85 C, wcs | 7.29 / 7.28 | 5.40 / 5.40 | -13.18 / -13.21 | 7.40 / 7.38 | -0.002 | -0.023 | 69.1 / 70.1 | 5.21 / 4.67 |
| ff, 1.08 V, 85 C, bcs | 6.19 / 6.19 | 5.04 / 5.04 | -12.95 / -13.00 | 6.79 / 6.77 | -0.001 | -0.025 | 69.9 / 71.9 | 6.37 / 5.75 |
| ff, 1.32 V, -40 C, wcs | 11.36 / 11.36 | 7.15 / 7.15 | -8.89 / -8.92 | 6.65 / 6.64 | -0.001 | -0.014 | 77.5 / 80.1 | 10.77 / 9.88 |
| ff, 1.32 V, -40 C, bcs | 9.66 / 9.66 | 6.63 / 6.63 | -9.35 / -9.42 | 6.30 / 6.26 | -0.001 | -0.007 | 80.7 / 81.3 | 13.34 / 12.28 |
| ff, 1.32 V, 85 C, wcs | 9.57 / 9.56 | 6.74 / 6.73 | -9.22 / -9.25 | 7.82 / 7.80 | -0.003 | -0.020 | 74.4 / 72.0 | 8.60 / 7.75 |
| ff, 1.32 V, 85 C, bcs | 8.22 / 8.22 | 6.22 / 6.22 | -9.18 / -9.25 | 7.26 / 7.22 | -0.001 | -0.016 | 76.4 / 78.0 | 10.53 / 9.54 |

Every row holds at every crossing on the extraction.  The least margins: gain
6.19 dB at ff, 1.08 V, 85 C, bcs (ff_hot), the step 7.15 dB at ff, 1.32 V,
-40 C, wcs (ff_cold), the low range's P1dB -13.21 dBm at ff, 1.08 V, 85 C,
wcs, the headroom 3.13 dB at ss, 1.08 V, -40 C, wcs (ss_cold), the IRR
68.3 dB at ss, 1.08 V, 85 C, wcs.  The low range's P1dB is the one least
margin off a locked corner: worst-case passives lower it 0.2 dB from ff_hot's
bcs, and it stays 0.79 dB over its row.  The least follower current is
0.203 mA at ss_cold, and the high range's lowest P1dB -20.58 dBm at ff,
1.08 V, 85 C, wcs, 3.4 dB above the p1db bench's first step.  Against the
schematic the extraction lowers the headroom by 0.15 dB at ss_cold and the step
by up to 0.12 dB, and moves the gain by less than 0.1 dB; the IRR without
mismatch falls from 82 dB or more to 68 dB or more, with phase errors of 0.007
to 0.035 degrees.  The tails are the one I and Q pair whose wiring differs
(0.7%, Wiring capacitance, I against Q), and at the review's slope of about
0.12 degrees per percent of tail capacitance that difference gives at most
0.08 degrees, since the devices' share of each tail is the same.  No miss, so
nothing was mended or listed.

The same run's LO interface figures (design review R29 and R33; the iq bench's
two extra transients, high range, wanted tone):

| crossing | Q LO 5% larger: I / Q (dB per %) | Q LO common mode +20 mV: I / Q (dB) | Q's phase against I (deg) |
|---|---|---|---|
| tt, 1.08 V, -40 C, wcs | -0.0008 / +0.0283 | -0.002 / +0.025 | +0.175 |
| tt, 1.08 V, -40 C, bcs | -0.0006 / +0.0339 | -0.001 / +0.010 | +0.093 |
| tt, 1.08 V, 85 C, wcs | -0.0003 / +0.0356 | +0.003 / -0.093 | +0.476 |
| tt, 1.08 V, 85 C, bcs | -0.0003 / +0.0425 | +0.002 / -0.091 | +0.261 |
| tt, 1.32 V, -40 C, wcs | -0.0007 / +0.0364 | -0.001 / +0.017 | +0.115 |
| tt, 1.32 V, -40 C, bcs | -0.0005 / +0.0446 | -0.001 / +0.004 | +0.054 |
| tt, 1.32 V, 85 C, wcs | -0.0005 / +0.0457 | -0.001 / -0.017 | +0.217 |
| tt, 1.32 V, 85 C, bcs | -0.0004 / +0.0537 | -0.000 / -0.026 | +0.117 |
| ss, 1.08 V, -40 C, wcs | -0.0008 / +0.0221 | -0.002 / +0.043 | +0.213 |
| ss, 1.08 V, -40 C, bcs | -0.0007 / +0.0264 | -0.002 / +0.030 | +0.127 |
| ss, 1.08 V, 85 C, wcs | -0.0006 / +0.0304 | -0.001 / +0.012 | +0.336 |
| ss, 1.08 V, 85 C, bcs | -0.0005 / +0.0359 | -0.001 / +0.002 | +0.209 |
| ss, 1.32 V, -40 C, wcs | -0.0008 / +0.0291 | -0.002 / +0.031 | +0.135 |
| ss, 1.32 V, -40 C, bcs | -0.0006 / +0.0355 | -0.001 / +0.020 | +0.073 |
| ss, 1.32 V, 85 C, wcs | -0.0007 / +0.0381 | -0.001 / +0.008 | +0.226 |
| ss, 1.32 V, 85 C, bcs | -0.0005 / +0.0454 | -0.001 / +0.000 | +0.136 |
| ff, 1.08 V, -40 C, wcs | -0.0006 / +0.0319 | +0.001 / -0.020 | +0.164 |
| ff, 1.08 V, -40 C, bcs | -0.0003 / +0.0383 | +0.001 / -0.045 | +0.069 |
| ff, 1.08 V, 85 C, wcs | +0.0006 / +0.0327 | +0.015 / -0.598 | +1.350 |
| ff, 1.08 V, 85 C, bcs | +0.0006 / +0.0412 | +0.012 / -0.531 | +0.753 |
| ff, 1.32 V, -40 C, wcs | -0.0006 / +0.0407 | -0.001 / +0.000 | +0.094 |
| ff, 1.32 V, -40 C, bcs | -0.0004 / +0.0501 | -0.001 / -0.016 | +0.027 |
| ff, 1.32 V, 85 C, wcs | -0.0004 / +0.0495 | +0.002 / -0.089 | +0.279 |
| ff, 1.32 V, 85 C, bcs | -0.0002 / +0.0578 | +0.001 / -0.097 | +0.135 |

The Q channel's gain follows the Q LO's amplitude by 0.022 to 0.058 dB per
percent over the crossings, and the I channel's by under 0.001 dB per percent.
A Q LO common mode 20 mV high costs Q 0.53 to 0.60 dB and 0.75 to 1.35
degrees at ff, 1.08 V, 85 C, and 0.1 dB or less at every other crossing.
The crossings add no corner and no project row.

### Bench times

On the extraction, each run's seconds in the extracted CI run (278a803), read
from its run folders by `tclsh meas/runs.tcl times`, and each run's start and
end on one time line from `tclsh meas/runs.tcl order` (seconds from the first
run's start).  madder's and madder_iq's spec checks ran side by side with ten
jobs each on eight cores, and madder_layout with one, so up to 21 runs shared
the cores and each run's seconds are about 2.5 times its seconds on a core of
its own; mismatch samples add up.

| bench | corner | madder (s) | madder_iq (s) | on the time line (s) |
|---|---|---|---|---|
| iip3 | tt | 241 | not run | madder 1118 to 1359 |
| iq | ff_cold | not run | 214 | 810 to 1024 |
| iq | ff_hot | not run | 208 | 820 to 1028 |
| iq | ss_cold | not run | 219 | 805 to 1024 |
| iq | ss_hot | not run | 192 | 806 to 998 |
| iq | tt | not run | 210 | 781 to 991 |
| mix | each corner | 50 to 60 | not run | 0 to 60 |
| mm | tt, samples | not run | 1275 (20 runs) | 547 to 832 |
| model | each corner | 253 to 286 | not run | 1063 to 1358 |
| noise | tt | 15 | 49 | madder 1103 to 1118, madder_iq 832 to 881 |
| offset | tt, samples | 6407 (20 runs) | 2775 (20 runs) | madder 50 to 1258, madder_iq 6 to 577 |
| p1db | ff_cold | 1037 | 1175 | from 0 to 5 |
| p1db | ff_hot | 665 | 767 | from 0 to 6 |
| p1db | ss_cold | 1024 | 1177 | from 0 to 5 |
| p1db | ss_hot | 1072 | 1203 | from 0 to 5 |
| p1db | tt | 1005 | 1178 | from 0 to 5 |

The whole CI on a clean clone took 1606 s (26.8 minutes): madder's spec check
1362 s and faults 190 s, madder_iq's spec check 1210 s and faults 227 s,
madder_layout's spec check 276 s, all three configurations SIGNOFF PASS.  That
is within the specification's 30 minutes and 106 s over the 25 minutes aimed at.
The CI run at 718d0e4 (the same code, a change to signoff/pending and the
documents only) took 1267 s (21.1 minutes) on a clean clone with ../shared
beside it and an empty HOME: madder's spec check 1069 s and faults 133 s,
madder_iq's 969 s and 149 s, the last spec run ending at 1066 s, both tables
the same to the last digit as at 278a803.  The two runs' difference is the
machine's speed, not the plan.
The same plan at 14f9331, with half the cores for each of the two
configurations, took 1508 s on a clean clone in the previous run and 1994 s at
5e9f862 (the same circuit and benches) on this machine, whose runs took 1.3
to 1.6 times as long (design failure 29).  A processor-sharing model of the runs
(each run's work from the 5e9f862 folders, not committed) puts the floor of the
present work near 1480 s on this machine: madder's runs, about 6,250
core-seconds, are the longest share, and their offset's 20 samples of 400 ns
stay as they are so that madder's figures do not move.

In the run at 14f9331, with four jobs each, the bench times on the extraction
were, per run: madder_iq p1db 238 (ff_hot) to 385 s, iq 68 to 84 s, offset
1562 s for 20 samples at 20 ps, mm 418 s, noise 13 s; madder p1db 207 to 307 s,
offset 2067 s, model 135 to 150 s, iip3 120 s, mix 16 to 18 s, noise 9 s.
madder_iq's runs then added up to 61 to 70 core-minutes, against the 106
estimated below before its plan was settled: the offset's samples run 200 ns
and are settled by extrapolation, and the mismatch rows run their own
two-transient deck (7 core-minutes, where 20 samples of the six-transient iq
bench would take about 25).  The offset now steps at 40 ps (The offset's
wait), 42 s a sample eight at a time on an otherwise idle machine.

On the schematic, each run's seconds in the CI run at d69993c, read from its run
folders by `tclsh meas/runs.tcl times`; mismatch samples add up.

| bench | corner | CI at d69993c (s) |
|---|---|---|
| iq | ff_cold | 5 |
| iq | ff_hot | 5 |
| iq | ss_cold | 4 |
| iq | ss_hot | 5 |
| iq | tt | 5 |
| iq | tt, samples | 95 (20 runs) |
| noise | tt | 2 |
| offset | tt, samples | 288 (20 runs) |
| p1db | ff_cold | 38 |
| p1db | ff_hot | 20 |
| p1db | ss_cold | 36 |
| p1db | ss_hot | 38 |
| p1db | tt | 36 |

madder_iq's sign-off took 95 s of that CI's 977 s (its spec check 79 s and its
faults 10 s, eight runs at a time), and its runs add up to 578 s, or
9.6 core-minutes.  On the extraction madder's p1db runs about 11 times its
schematic time (247 s against 22.6 s at tt), and at that ratio madder_iq's runs
would add up to about 106 core-minutes, half of it in the offset's 20 seeds of
400 ns (an estimate).  Together with madder's 58 core-minutes that is about
21 minutes of eight cores, so the drawn madder_iq's transient plan must be
settled with the drawing, the offset's wait on the AC coupling first.

### The offset's wait

Each buffer's AC coupling (Cap and Rg, about 84 ns) still drifts after the
start-up, so madder's offset waits 400 ns for it.  madder_iq's offset deck
runs 200 ns and meas/post_offset.tcl (argument extrapolate) takes the settled
value of one exponential from the means m0, m1 and m2 of the last three 40 ns
windows (72 LO periods each): with d1 = m1 - m0, d2 = m2 - m1 and r = d2 / d1,
the value is m2 + d2 r / (1 - r); for 84 ns, r is about 0.62.  It extrapolates
only where the decay is resolved: the second difference at least 40 times the
windows' residue (1e-4 mV, so the residue moves the correction by a fifth of
itself at most) and r between 0 and 1.  Elsewhere it keeps the two-window check
of the last two 10 ns means (0.05 mV), and a correction more than four last
steps (r above 0.8) is an error, not a figure.  The log names the path taken.
tests/offset.test holds a known exponential, a run already settled, a tiny
step, a case that is not settling and garbled input.  In the extracted CI run
37 of the 40 channels were extrapolated and three took the two-window check,
each within its 0.05 mV.  The deck steps at 40 ps: over the 20 samples at tt on
the extraction (`signoff sim` of a scratch copy of the configuration whose
offset deck stepped at 40 ps, against the run folders of the CI run at
5e9f862 at 20 ps) every channel's figure moved by 0.005 mV or less, the same
three channels took the two-window check, and the rows' mean plus and minus
three sigma moved by 0.005 mV or less.

## Design failures: cause and fix

Each entry is a failure seen in simulation or in the layout's checks, with its
cause and fix.  Runs are `signoff sim signoff/madder.toml BENCH --corner C`
(schematic unless said) or the same decks on a modified copy of the blocks (the
attempt's change named in the entry).


1. **Gain 4.1 dB at tt with 40 um switches** (mix, tt).  The 0.3 V peak
   differential LO did not steer a pair of 40 um / 0.13 um switches at 1.1 mA each
   (gm/I about 7 /V, strong inversion): conversion efficiency about 0.69.  Fix: 120 um
   a switch (two 60 um halves), near weak inversion: 6.2 dB at tt (swept 30, 40,
   60 and 80 um halves: 5.2, 5.8, 6.4, 6.7 dB).  The tail capacitance this adds is
   the cost (entry 12).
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
   These sizes were those of the first circuit; entries 8 to 10 moved them.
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
7. **High-range gain under 4 dB at hot corners at 1.08 V** (design review R9;
   the first circuit gave 3.55 dB at ss, 1.08 V, 85 C, best-case passives).
   RL 20% higher gave 4.60 dB at ss_hot and 3.98 dB at ff_hot (mix, schematic
   with the estimated wire loads), short of the 4.7 dB we aimed for; M1 1.5
   times wider gave 5.03 and 5.07 dB.  Fix: M1 as ten units of
   30 um (was 15 um) with Mref to match, the pair's halves 90 um (was 60 um,
   +0.4 dB), and Cc grown to six 30 x 30 um units (8.1 pF, ten times M1's gate
   capacitance of 0.79 pF at 1.9 GHz).  The schematic sweep's least gain is now
   6.04 dB, at ff_hot.
8. **Gain step spread over the corners** (design review R10).  The switched
   degeneration's share of the step follows gm Rs, so the step moves about 2 dB
   from ss_hot to ff_cold whatever the split, and the headroom row follows Rs
   and the high range's gain, not R2.  Intermediate attempts on Rs, R2 and Rr
   (mix at the five corners and p1db at ss_cold, schematic with the estimated
   wire loads) gave the step ranges and ss_cold headrooms below.  Their exact
   sizes were kept only in working copies lost with a machine restart, so only
   their figures stand here.

   | attempt | step over the five corners (dB) | headroom at ss_cold (dB) |
   |---|---|---|
   | 1 | 5.32 to 7.59 | 3.31 |
   | 2 | 4.81 to 7.12 | 2.40 |
   | 3 | 5.05 to 7.38 | 2.87 |
   | 4 | 5.33 to 7.06 | 2.30 |
   | 5 | 5.62 to 7.53 | 2.78 |
   | 6 | 5.55 to 7.63 | 3.46 |
   | 7 | 4.72 to 6.68 | 3.09 |
   | 8 | 5.14 to 7.22 | 3.45 |
   | 9 | 4.91 to 6.93 | 3.28 |

   Fix: R2 at 3.7 kohm (was 8.6 kohm), so the load ratio gives about 0.6 dB of
   the step, and Rs set by entries 9 and 10.
9. **Low-range P1dB at ff_hot** (schematic sweep, ff, 1.08 V, 85 C, best-case
   passives, which is the locked ff_hot): -14.14 dBm against -14 dBm.  A stage
   diagnosis (the p1db deck with outp, outn and g saved, each tone by ngspice's
   `fourier` over the last IF period; a scratch copy, not kept) put the
   compression in M1 and the pair (outp - outn over g fell 1.1 dB at -14 dBm,
   low range) and not in the buffer (0.06 dB).  Attempts, p1db at ff_hot and
   ss_cold and mix at the five corners, schematic without wire loads:
   - Rs 28 ohm, Rr 350 ohm: -13.33 dBm at ff_hot, but a 7.50 dB step at ff_cold;
   - Rr 280 ohm: -13.39 dBm, headroom 3.23 dB at ss_cold;
   - pair halves 120 um: -15.15 dBm, worse (more tail capacitance);
   - Rs 26.5 ohm, Rr 280 ohm: -12.83 dBm, step 5.20 to 7.14 dB, headroom
     3.33 dB: kept until entry 10;
   - Rr 300 ohm: -13.72 dBm.
10. **The extraction broke the headroom row at ss_cold** (with Rs 26.5 ohm, Rr
    280 ohm; `signoff sim signoff/madder.toml mix p1db offset noise iip3 op` on
    the extraction at commit fd8b886): 2.88 dB against 3 dB, where the
    schematic gave 3.33 dB.  The same stage diagnosis, extracted against
    schematic at ss_cold, showed the gate swing 0.3 dB lower for the same
    source power in both ranges (g's 41 fF to vss), the high range compressing
    about 0.1 dB later and the low range about 0.05 dB sooner for the same
    gate swing.  Attempts (schematic: headroom at ss_cold, step at ff_cold,
    P1dB low at ff_hot):
    - Rs 28.5 ohm: 3.46 dB, 7.46 dB, -12.16 dBm;
    - Rr 315 ohm: 3.45 dB, 7.19 dB, -13.39 dBm;
    - Rs 28 ohm, Rr 300 ohm: 3.50 dB, 7.40 dB, -12.61 dBm.

    Each buys only 0.1 to 0.2 dB of headroom, and every gain in headroom costs
    step at ff_cold, so the schematic can no longer keep both margins that we
    aimed for (step at most 7.2 dB, headroom at least 3 dB with room for the
    extraction).  Fix: Rs 28 ohm and Rr 315 ohm together.  On the extraction
    (`signoff sim signoff/madder.toml p1db --corner ss_cold,ff_hot` and mix at
    the five corners, commit 2f42c2b) the headroom is 3.10 dB at ss_cold, P1dB
    low -12.42 dBm at ff_hot and the step 5.25 to 7.32 dB: every row holds, with
    the step's margin at ff_cold spent first (schematic 7.43 dB).
11. **Layout slips** (Magic's DRC, signoff's drc and lvs of the drawn mixer or
    of one region).
    - Rppd.d at the heads of every rppd: the EXTBlock that layout/extblock.py
      adds stopped 0.53 um past PolyRes, 0.10 um over the poly heads.  Fix:
      0.61 um.
    - Labels: inside the madder namespace `label` resolved to madder::label
      itself.  Fix: magic::label and magic::port.
    - The planted fault mref_short_l, drawn at 0.13 um, left Mref's straps at
      the 0.68 um finger pitch of 0.3 um (20 Magic errors, M2.a and M2.b, and an
      LVS miss).  Fix: Mref's pitch follows its L.
    - Lengthening Rs moved its vss strap onto the vbs line (LVS: vbs joined to
      vss).  Fix: vbs down the region's right edge at x 176 um.
    - The generator's snake rsil extracts as one broken device (l 1.635 mm,
      w -8.9 um).  Fix: every resistor drawn as straight segments (Layout).
    - A TopMetal1 tab across the gap between two MIM units (MIM.e), and a
      TopVia1 enclosure.  Fix: the tab kept clear of the gaps.
    - The pair's first cut hung 63 fF a side between tail and outp, outn.  Fix:
      gates contacted at the bottom only and drains out on Metal1: 30 fF.
12. **Tail capacitance over its 0.3 pF budget.**  A scratch deck (an AC current
    into the tail at 1.9 GHz with the LO balanced at 0.95 V, tt, commit fd8b886)
    gave 0.82 pF on the extraction and 0.65 pF on the schematic, with 42 mS into the switches'
    sources.  The budget was set before the pair and M1 grew for the gain at hot
    corners (entries 1 and 7); the pole at the tail is now near 8 GHz and costs
    about 0.24 dB at 1.9 GHz.  Not mended: a smaller pair loses more gain than
    the tail costs, and every row holds.
13. **p1db timed out in CI on the extraction** (the first `.ci/run` at commit
    2f42c2b): the extraction has 285 MOS fingers against the schematic's 25
    devices, and the bench's 32 transients took about 26 minutes a corner on
    one core (a single extracted run at tt), past the sign-off's 30 minute
    default under CI's load.  Every p1db row gave no value, so the run failed.
    Fix: the p1db bench's time-out at 120 minutes in signoff/madder.toml; the
    next CI run (commit f7e408d) passed.  The time-out was a stopgap: the
    transient plan below brought p1db to 3 to 4 minutes a corner, and its
    time-out is back at 30 minutes.
14. **R2's comment gave 1.9 kohm** where the schematic's rsil 0.5 x 275 um is
    3.7 kohm (the extracted segments 3.75 kohm, ngspice at tt).  Only the
    comment was wrong; the figures of the runs are of the 3.7 kohm resistor.
    Fix: the comment, and the load ratio's share of the step stated as 0.6 dB.
15. **The model's gm from a steered LO** (model bench, schematic, tt, first
    cut).  With the LO held at 0.6 V differential, all of I1 ran in one load,
    that drain sat 0.35 V below its operating level, the conducting switch
    entered triode and the tail followed the drain (4.2 V/V of the gate's AC
    at the tail).  Fix: gm, the load and the buffer from AC runs with the LO
    balanced, where each drain carries I1/2 as it does on average with the LO
    running.
16. **The cubic fit failed under the planted Cf fault** (model bench on a
    patched copy, extracted, ff_hot, then ss_cold).  The fit kept only levels
    that compressed by 0.2 to 30%, and the high range, which hardly compresses
    in M1 up to -8 dBm, left one at ff_hot; at ss_cold every level read a
    0.2% expansion, the reading's noise.  The bench stopped, and a crash is no
    catch.  Fix: a level at -4 dBm, where the high range compresses by about
    13% (schematic, ss_cold), least squares over every level below 30%
    compression, and g3 = 0 where the slope shows no compression.  The model's
    pole under the fault then read 125 MHz (ss_cold) to 165 MHz (ff_hot) in
    the CI run.
17. **The model's compression was M1's alone** (`make sweeps` at tt, against
    the p1db bench of the CI run at 688ad85).  The model's P1dB sat 3.3 dB above the
    transistors' in the low range and 9.9 dB above in the high range.  A
    stage-by-stage copy of the p1db deck (outp, outn, g, tail, ifp, ifn and
    the supply current saved at each level; a scratch configuration that
    included signoff/madder.toml, `signoff sim` at tt and ff_hot on the
    extraction, 5 min 7 s for both, not committed) put
    the compression at the switching pair's drains.  At tt, at the high
    range's P1dB (-14 dBm), the gate-to-drains gain had fallen 1.00 dB, of
    which M1 took 0.12 dB, and the buffer 0.16 dB.  In the low range at its
    P1dB (-9 dBm) the gate-to-drains gain fell 0.96 dB, M1 taking 0.55 dB of
    it, since the degeneration makes M1 compress too, and the buffer 0.10 dB.
    At ff_hot the drains take most of both: 0.84 of 1.02 dB in the high range
    at -19 dBm and 0.74 of 1.10 dB in the low range at -12 dBm.  Cause: each
    drain's trough (its DC, the IF swing and about 100 mV of LO ripple a
    side) falls towards the conducting switch's triode edge at the LO crest.
    There the tail follows the drain and the swing leaks to the other drain.
    A DC sweep of outp with the LO held at its crest (1.10 V and 0.80 V)
    puts the edge, where the tail follows the drain by half, at 0.50 V at
    tt and 0.57 V at ff_hot; every range reaches its P1dB with the trough
    within 0.06 V of it (0.46 and 0.53 V at tt, 0.52 and 0.53 V at ff_hot).
    The drains' DC also falls with level (56 mV at -14 dBm, high range, tt)
    as M1 rectifies (the supply current rises 0.43 mA), which brings the
    edge nearer.  The model fitted its only compression term with the LO
    held, where no IF flows and the drains do not swing.  Fix: a triode
    coupling between the drains that grows as the tails follow them (The
    behavioural model, Equations), its edge from the same DC sweep of a
    drain and its strength from running-LO conversion at -19 dBm (high) and
    -12 dBm (low) at each corner.  `make sweeps` on the new card gives P1dB
    -14.52 and -9.13 dBm against the bench's -14.49 and -9.24 dBm (the CI
    run), and IIP3
    about 0.6 dBm against 0.01 dBm; the project row model_strong holds the
    model's gain at -21 and -14 dBm within 0.5 dB of the transistors' at every
    corner.  The first fix, a cubic in the drains' difference, also acted on
    the 0.2 V of LO ripple between the drains, which made most of it a fixed
    conductance; fitted at -19 dBm it gave a high-range P1dB of -12.91 dBm.
    The triode coupling's fit then stopped the model bench at ff_hot twice (the
    model bench at the five corners, extracted): k did not converge, because
    the coupling makes the gain less than proportional to k, and later no
    root was found, because the compression peaks and falls as the coupling
    grows and the search stepped past the peak.  Fix: k is solved with the
    slope of gain against k that its last two steps show, and the coupling's
    bracket grows by 1.5 a step and takes the first root.

    | corner, range, level | loss (dB) | gate to drains (dB) | M1's share (dB) | drains to buffer (dB) | trough (V) | under the 1.10 V crest (V) |
    |---|---|---|---|---|---|---|
    | tt, high, -14 dBm | 1.16 | 1.00 | 0.12 | 0.16 | 0.459 | 0.641 |
    | tt, low, -9 dBm | 1.06 | 0.96 | 0.55 | 0.10 | 0.529 | 0.571 |
    | ff_hot, high, -19 dBm | 1.02 | 0.96 | 0.12 | 0.06 | 0.516 | 0.584 |
    | ff_hot, low, -12 dBm | 1.10 | 1.05 | 0.31 | 0.05 | 0.525 | 0.575 |

    Losses are from -30 dBm, each level its own 30 ns transient at 10 ps
    (the stage run above).  M1's share is read from the drains' common mode
    at 1.9 GHz over g, so it holds M1 and the tail together.

18. **CI failed with every check passed** (the first `.ci/run` at commit
    a57e8ae).  Both configurations ended SIGNOFF PASS, then `make check`
    printed the emptied pending list with `grep -v '^#'`, which exits 1 when
    it prints nothing.  Fix: a missing list fails, an empty one prints
    "(none)"; the next CI run (commit 8e7dd34) passed.
19. **`make corners` stopped after ff_cold.**  `signoff sim ... --corner
    ff_cold` judges the power rows, which the specification holds at tt only,
    at ff_cold too (9.48 mW against 7.7) and exits 1.  Fix: the target does not
    read signoff sim's exit status; meas/corners.tcl fails on a missing log,
    figure or raw file instead.

20. **The p1db bench read the high range's P1dB across a 10 dB gap**
    (design review R26; schematic sweep, ff, 1.08 V, 85 C, wcs).  Both ranges
    stepped from -20 dBm, and the high range's P1dB there lies at -20.23 dBm,
    so the crossing was drawn between the -30 dBm reference and -20 dBm and
    gave 8.21 dB of headroom that no step measured.  meas::p1db_cross took any
    bracket.  Fix: the high range steps from -24 dBm and the low range from
    -15 dBm, 1 dB apart, and meas::p1db_cross fails on a crossing before the
    first step or in a gap wider than the step (tcltest cases p1db-1.5 and
    p1db-1.7).  The same crossing now reads 7.86 dB (schematic) and 7.40 dB
    (extracted), and no crossing fell outside its steps (Crossings).
21. **I1 over Iref past 11 at the hot fast crossings** (design review R25;
    11.32 at ff, 1.08 V, 85 C, wcs on the schematic, 11.30 extracted).
    Mref's Vds is its own Vgs while M1's is the tail.  Fast and hot, with the
    least Iref of the fast crossings (190 uA), Mref runs near weak inversion
    at a Vgs of 0.334 V, while the tail sits at 0.482 V with the LO balanced
    and 0.516 V on average with it running.  A unit's current rises about
    0.68 per volt of Vds there, which gives 11.05 at the operating point, and
    the running LO adds 2.5%.  Over the crossings the ratio follows the tail
    less Mref's Vgs, from -0.19 V (9.07) to +0.18 V (11.32).  A scratch deck
    that lifts Mref's drain to follow M1's Vds with an ideal source gives
    10.00 to 10.01 at the operating point at all 24 crossings (schematic,
    scratch decks with the mix deck's sources).  The bench's rsil replicas
    read both currents within 0.01% of ammeters, and the source drops differ
    by 0.2 mV, so neither is the cause.  A longer L for M1 and Mref cuts the
    sensitivity only to 0.57 per volt.  Not mended: a passive replica of the
    switch's Vds cannot lift Mref's drain above its gate, so the mend needs a
    regulating amplifier on vbn that holds a switch copy's drain, fed from
    the LO common mode, at its midpoint.  With a behavioural amplifier that
    mend gave 10.01 to 10.09 at every crossing (schematic, mix), the gain and
    step within their rows.  A transistor-level amplifier that works from
    ss, 1.08 V, -40 C to ff, 1.32 V, 85 C needs two stages and its own
    compensation, which is not designed yet.  The row is a stretch row, met at
    every locked corner, and the gain holds at both crossings; the crossings'
    figure stays listed in signoff/pending.

22. **`make sim` stopped at once on a fresh clone** (`make sim` on a clone
    at 2e203d8 with an empty HOME).  signoff refused the
    configuration because build/model/madder.osdi, which [spice] osdi names,
    was not built, and `make sim` built only the layout.  Fix: `make sim` and
    `make bench` build the model too, and `.ci/run` runs `make sim` on its
    clean clone before `make check`; CI at 205671e printed the mix figures.
23. **IIP3 read the integration's error** (iip3 at tt and ss_cold, extracted,
    with the default reltol).  The intercept moved 0.105 dB from 5 ps at
    10 ps but only 0.013 dB at 20 ps, so no step could be chosen: the
    third-order products, 50 dB under the tones, sit near the default
    reltol's error.  Fix: reltol 1e-4 in the iip3 deck, where 20 ps and 5 ps
    agree within 0.001 dB; the old figure at 5 ps was 0.026 dB (tt) and
    0.060 dB (ss_cold) off (The transient plan).
24. **`make plots` broke on the new p1db runs** (`make plots` after the
    model's fit).  meas/p1db_points.tcl still read the fixed list of powers
    that post_p1db.tcl no longer holds, while each range now runs its own
    levels.  Fix: the points come from each range's own files, with NaN
    where a range has no step (tcltest case p1db-3.1).
25. **iip3 ended the sign-off's spec check alone** (CI at 413f89a and 3ebda7f,
    1126 s and 965 s).  signoff starts the runs in the order in which the
    rows first name their benches, and the locked rows name iip3 last, so
    its 290 s run at 5 ps started after every other.  Listing the benches
    longest first in signoff/madder.toml changed nothing and was put back.
    Fix: the iip3 deck at 20 ps (design failure 23), about 100 s; CI at
    205671e took 689 s.
26. **madder_iq's Q channel did not settle** (iq, tt, schematic, first cut).
    Q's gain read 10.13 dB over the last window and 11.28 dB over the one
    before, while I's settled.  With SIN's phase at -90 degrees the Q LO
    starts at its trough, so the operating point holds the Q pair fully
    steered, and the step at its drains when the LO starts running passes the
    buffer's AC coupling and decays over tens of ns.  Fix: the Q LO is the I LO
    delayed by a quarter period (138.889 ps), the same wave after the delay,
    which starts at the common mode as the I LO does.
27. **Mismatch seeds of the iq bench did not settle** (iq, tt, 20 seeds,
    schematic).  Three of 20 seeds failed the 0.05 dB check in the low range
    (0.057 dB between windows).  Under mismatch each pair splits I1 at the
    operating point, where the LO sits at its common mode, otherwise than the
    running LO does, and the resulting step at the drains decays through the
    buffer's coupling: the IF's DC fell about 1 mV in 10 ns, and a slope over
    one window leaks into the 100 MHz bin (0.26 mV of IF there).  A straight
    line through the two windows' means still left 0.04 mV, because the
    slope changes from window to window.  Fix: post_iq.tcl fits a quadratic to
    10 ns means sliding across both windows (each holds whole periods of every
    tone, so they see the drift alone) and subtracts it before the DFT; the
    windows then agree within 0.0001 mV (tcltest case iq-8.1).  The same drift
    had shown as a 0.03 dB gain error without mismatch, which went away.
    madder's mix post keeps its plain DFT; its benches run without mismatch.
28. **madder_iq's headroom was 2.80 dB at ss_cold** (p1db, schematic, first
    cut at 31aed19; the row is 3 dB).  The channel's gain was 0.74 dB under
    madder's schematic at ss_cold: 0.26 dB at the buffer, whose 1 pF coupling
    lost more to the follower gate than madder's 2 pF, and the rest in the
    estimated wire loads, which cost a half-current tail twice what they cost
    madder's (its pair's gm is half).  With less gain the high range's drains
    reach the switches' triode edge at a higher input, so the high range
    compressed 0.83 dB later than madder's while the low range, bound by M1,
    did not move.  Fix: the coupling back at 2 pF, RL 1.1 times two of
    madder's, Rs 29.4 ohm and R2 13.7 kohm (The quadrature mixer, From the
    first cut to the channel as built): 3.28 dB.
29. **CI took 1994 s, over the 30 minutes** (`.ci/run` on a clean clone at
    5e9f862, all three configurations SIGNOFF PASS).  The same plan had taken
    1508 s at 14f9331; on this machine every run took 1.3 to 1.6 times as
    long (madder's p1db at tt 402 s against 247 s), and the plan left cores
    idle.  Each configuration had half the cores, and signoff splits a
    configuration's jobs among its faults: madder's two faults got two jobs
    each, one of them ended in 20 s, and the other ran the model bench's five
    corners two at a time, 514 s at the end of the run with six cores idle;
    madder_iq's three faults got one job each.  Fix: `make check` gives
    madder and madder_iq a quarter more jobs than cores each (ten on eight),
    so that the configuration still running takes the cores that the other
    leaves, and madder_iq's offset steps at 40 ps (The offset's wait).  CI at
    278a803 on the same machine: 1606 s, madder's faults 190 s, madder_iq's
    227 s, madder's and madder_iq's tables the same but for madder_iq's offset
    rows (0.005 mV or less).

## The gain chain, per corner (hand table)

Gconv = (2/pi) gm |RL || rds || 1/(jwC)| A_b, each factor from the model bench
on the extraction (The behavioural model gives its runs), against the transistors' gain
from the same bench's mix tones.  The losses between the hand formula and the
transistors are named by the run that measures each:

- M1 and the tail at 1.9 GHz: the drains' current over the gate at 1.9 GHz
  against 100 MHz, AC from rf with the LO balanced.  The tail's 0.82 pF alone
  accounts for about 0.24 dB of it (design failure 12); the rest lies in M1
  and the switches at 1.9 GHz and was not split further by a run.
- static tanh switching: the model with k = 1 against the hand formula, so the
  LO's tanh with the VL fitted from the DC sweep of the LO, at the mix tones.
- the rest of k: the running-LO conversion run at -30 dBm against the model
  with k = 1, less the loss at 1.9 GHz.  It comes out as a gain of 0.6 to
  0.9 dB: the running LO converts more than the tanh with the DC-fitted VL
  predicts.

The buffer's A_b is in the hand formula itself (ifp - ifn over outp - outn at
100 MHz, with the 1 pF loads).  The table is generated by model/table.tcl from
the model bench's logs of the CI run.

From the CI run (commit 205671e):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pair's rds in R (ohm) | 679 | 1007 | 738 | 680 | 495 |
| (2/pi) gm abs(Z) A_b (dB) | 11.15 | 10.09 | 8.66 | 13.25 | 10.11 |
| M1 and the tail at 1.9 GHz (dB) | -1.80 | -1.04 | -1.75 | -1.47 | -2.55 |
| static tanh switching (dB) | -1.54 | -1.06 | -1.48 | -1.52 | -2.54 |
| rest of k: running LO (dB) | +0.83 | +0.60 | +0.72 | +0.59 | +0.90 |
| transistors (dB) | 8.65 | 8.60 | 6.16 | 10.87 | 5.98 |

The older table of this section, from the op bench (LO frozen at its crest,
commit fd8b886), carried the same losses as one eta between 0.86 and 1.64; at
ff_hot the frozen crest is not fully steered, which is why its eta passed 1.
The op bench stays for that frozen-path figure, and `signoff run` does not run
it, since no row reads it.

## The buffer and the offset budget

The buffer is AC-coupled: Cap and Can (2 pF) into the follower gates, held at
vdd through Rgp and Rgn (rppd, 39 kohm at tt), so no DC offset of the pair or
the loads reaches ifp - ifn; only the followers and the sinks do (design review
R4).  Operating point at tt (high range, LO at its common mode, schematic: an
ngspice op of a working copy of the mix deck with the device probes printed, 2026-12-24, not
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

The 20-seed runs at tt gave sigma 1.38 mV on the schematic (`signoff sim
signoff/madder.toml offset noise iip3 --schematic` at commit 2f42c2b, samples
from -2.47 to +2.47 mV, mean plus and minus three sigma from -4.48 to +3.78 mV)
and sigma 1.39 mV (mean plus and minus three sigma from -4.13 to +4.20 mV) on the extraction (the CI run), against the 20 mV limit.  The
hand sum is close to both; a 20-seed sigma itself spreads about 16%.  The kit's
2 nm sigma(L) is 0.4% of the followers' and sinks' 0.5 um and was not added by
hand.

## Noise and linearity at tt

Figures from the CI run, on the extraction.

- Noise: nf_ssb_db 7.05 dB with the gain at 8.65 dB and output noise of 5.46 nV/sqrt(Hz) at 100 MHz (an estimate: the LO frozen at 16 phases, the output
  noise averaged and referred through the gain of a transient in the same deck,
  design review R7).
  The source noise is taken as that of the 50 ohm source at M1's gate: the input
  is not matched (a high-impedance gate behind Cc), so the figure leaves out
  the input network's loss at 1.9 GHz and the image band's source noise, and
  reads lower than the noise figure against the 50 ohm source.
- IIP3, low range: two tones of -25 dBm each, third-order products at -50.0 dBc, iip3_dbm 0.01 dBm (Pin + |IM3|/2).
  -25 dBm lies about 16 dB under the low range's P1dB at tt.  The single level
  was checked on the extraction at -30 and -20 dBm (the iip3 deck in a scratch
  configuration, commit e49d0e1): -0.28 and -0.11 dBm, the products rising
  2.97 dB a dB.  The model's two-tone sweep gives a slope of 3.10 and an
  intercept about 0.6 dB higher (The behavioural model, Long sweeps).

## Stability and start-up

No stability row applies because the mixer holds no feedback loop: M1 is a
common-source stage into the pair, the loads are resistors, the buffer is a pair
of source followers into 1 pF, and the bias is a chain of diode-connected
mirrors (Rset into Mref; Mc into Mp1, Mp2 into Mrs).  No start-up row applies
either, because Rset feeds Mref straight from vdd, so the bias has a single
operating point and no zero-current state (it is not self-biased).  The op
bench, the mix bench's operating point and the p1db bench's settling check run
at every corner and every crossing without a stall.  madder_iq is built of the
same stages on the same bias, so the same holds for it; its iq and p1db benches
ran at every corner and crossing without a stall.
