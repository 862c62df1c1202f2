Design review record
====================

Every finding of the design reviews of madder-downmix, with its failing case,
severity, the fix (or the reason for none) and the test or run that covers it.
R1 to R8 come from the review of the plan, R9 to R15 from the review of the
first circuit, R16 to R20 from the review of the plan for the layout and the
model (madder-downmix: design review of the plan, its three tables), S1 is
case 1 of the second review of the plan, R21 to R26 come from the review of
the drawn mixer and its model, Q1 to Q5 from the review of the plan for
the quadrature mixer, R29 to R33 from the review of the quadrature schematic,
D1 to D4 from the review of the plan to draw it and N1 from a review of the
noise figure's reference.  Figures name their run.
"CI run" means the ``signoff run`` of ``make check`` whose table stands in the
README (``.ci/run`` on a clean clone at commit 718d0e4), where every row is
judged on the extracted layout, madder_iq's included; "schematic sweep" means
``signoff sim build/crossings.toml mix op p1db --schematic`` over the five
locked corners and the 24 crossings (design notes, Crossings).

Severity: *high*, a row or the function fails at a corner the specification
allows; *medium*, a figure or a check is wrong but no row fails yet; *low*, a
record or a document is in the wrong form.

.. list-table::
   :header-rows: 1
   :widths: 5 20 22 6 25 22

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, and status
   * - R1
     - One range switch on a shared node does nothing to the differential gain
     - any corner, high range: R2p and R2n in series across a virtual ground;
       step near 0 dB
     - high
     - One PMOS a side at the supply end (Msp to xp, Msn to xn, gates at rng)
     - row gain_step at every corner; met in the CI run (5.26 to 7.32 dB)
   * - R2
     - The 10:1 mirror is not 10:1 in operation
     - tt: DIBL at M1's 0.2 V drain against Mref's 0.6 V costs 15 to 25% of I1
     - high
     - M1 and Mref at the same L of 0.3 um; Rr and Msdr copy the switched
       degeneration under Mref
     - mix bench prints i1_ratio at every corner (stretch row op_i1_ratio):
       9.31 to 10.89 in the CI run.  Planted fault mref_short_l (Mref at 0.13 um, in
       the schematic and the layout script) fails the power row
   * - R3
     - Buffer sinks at Mref's density starve the followers
     - ss_hot: ifp near 0.09 V, sinks in triode, A_sf about 0.5
     - high
     - Buffer AC-coupled (Cap, Can, gates to vdd through Rgp, Rgn); sinks on
       their own leg (vbs from Mrs)
     - stretch row op_ifp_cm at every corner: 0.52 to 0.75 V in the CI run
   * - R4
     - The offset budget left out the sinks and the length mismatch
     - 20 seeds at tt: sigma 5.4 mV by the plan's own sum
     - medium
     - Only followers and sinks reach the IF's DC; matched halves are separate
       instances, drawn as ABBA rows with dummies
     - row offset, 20 seeds at tt: -4.13 to +4.20 mV in the CI run (extracted),
       -4.48 to +3.78 mV on the schematic (mean plus and minus three sigma);
       budget in the design notes
   * - R5
     - The resistor-set bias moves -40% and +50% over corners
     - ss_cold: V_R about 0.16 V, gain about 3.2 dB
     - high
     - Rset of rsil like RL, so V_R = 5 (RL/Rset)(vdd - Vgs) loses the
       resistor corner
     - gain_high and p1db_low at every corner and crossing (design notes)
   * - R6
     - A 0.85 V LO common mode starves the tail
     - ss_cold, p1db at -14 dBm: tail near 0.15 V
     - high
     - LO common mode 0.95 V in every bench at every corner
     - p1db bench prints p1db_tail_v (stretch row op_tail_p1db): 0.28 V at ss_cold, the least, in
       the CI run
   * - R7
     - A noise bench frozen in two states is not SSB NF
     - tt: the pair is in transition 46% of each LO period
     - medium
     - LO frozen at 16 phases of one period, output noise averaged and referred
       through the gain of the same deck; labelled an estimate
     - noise bench (stretch row nf_ssb); tcltest noise-1.1, noise-1.2.  Still
       not a periodic noise analysis, which ngspice lacks
   * - R8
     - The p1db sweep may stall, and a missing crossing had no answer
     - -6 to -4 dBm: a stalled run voids the row
     - medium
     - -30 dBm reference, -20 to -6 dBm in 1 dB steps, gear with reltol 1e-4;
       no crossing is an error
     - tcltest p1db-1.2, p1db-1.6, p1db-2.3; the p1db bench ran at every corner
       and crossing without a stall
   * - R9
     - The high-range gain missed 4 dB at hot corners at the lowest supply
     - first circuit, ss, 1.08 V, 85 C, best-case passives: 3.55 dB
     - high
     - Corners re-chosen (locked).  M1 as ten 30 um units (was 15 um), pair
       halves 90 um (was 60), more of the step in the load ratio (R2 3.7 kohm,
       Rs 28 ohm)
     - gain_high at every corner: 5.98 dB at ff_hot, the least, in the CI run; the schematic
       sweep's least is 6.04 dB at ff_hot
   * - R10
     - The gain step rides on gm Rs and nearly leaves its limits
     - first circuit, ff, 1.32 V, -40 C, worst-case passives: 7.44 dB
     - high
     - The load ratio now takes about 0.6 dB of the step, the degeneration the
       rest; Rs set between P1dB at ff_hot and the step at ff_cold (design
       notes, design failures 7 and 9)
     - gain_step at every corner (5.26 to 7.32 dB in the CI run); p1db_headroom
   * - R11
     - The README's table writer re-judged signoff's rows
     - meas/table.tcl wrote its own met or missed from values.csv
     - medium
     - The writer and its tests are deleted; ``make table`` places signoff's
       own spec/table.md under a line that names the run
     - the README's table
   * - R12
     - Device-current probes do not survive extraction
     - mix and op read M1's and Mref's drain currents through device probes
     - high
     - Currents and operating points come from labelled nets (g, tail, vbn,
       outp, outn) and supply currents; every figure kept
     - mix and p1db at every corner on the extracted netlist (CI run); op on the
       extraction at commit fd8b886
   * - R13
     - The review record was not where the specification keeps it
     - docs/review.md
     - low
     - docs/ became doc/, and this file is the record
     - this file
   * - R14
     - The gain formula is checked only through a fitted efficiency
     - tt: (2/pi) gm abs(Z) A_sf predicts 9.2 dB against 5.96 dB
     - medium
     - Each factor from the model bench's runs of the whole extracted mixer,
       per corner; the losses named (M1 and the tail at 1.9 GHz, static tanh
       switching, the rest of the conversion loss k)
     - the model bench at every corner in the CI run; the table in the design
       notes (The gain chain), generated by model/table.tcl
   * - R15
     - LO feedthrough at the IF output is not stated
     - ss_cold, high range: 59 mV peak of 1.8 GHz at ifp - ifn
     - medium
     - A datasheet figure in both ranges, from the mix bench's raw files
     - the datasheet's per-corner table (meas/corners.tcl on `make corners`)
   * - R16
     - Faults that patch only the schematic or only the layout script never
       reach the judged netlist
     - mref_short_l patched only madder_bias.spice
     - high
     - Every fault patches the layout script and the schematic alike and sets
       build = "make layout"
     - the faults check of both configurations: mref_short_l (spec:power) and
       r2n_on_outp (lvs), caught in the CI run
   * - R17
     - The model's block runs cannot run on the extraction
     - the extraction is one flat subcircuit madder
     - high
     - Every parameter from runs of the whole extracted mixer through its ports
       and the labelled nets g, tail, outp, outn, ifp and ifn, with an AC
       current into outp and outn for the load (The behavioural model, How the bench fits it)
     - model_gain at every corner in the CI run
   * - R18
     - A static tanh fit cannot carry the loss at 1.9 GHz
     - tt: a static fit predicts 1.6 dB below the transistors
     - high
     - A conversion-loss term k per range, from a running-LO run at -30 dBm;
       the compared run is at the mix bench's -40 dBm
     - model_gain at every corner in the CI run
   * - R19
     - An own script for LU.b and the wide-metal spacings would judge what the
       sign-off already checks
     - signoff's DRC runs the kit's main deck (LU.b, M1.e, M1.f, Mn.e, Mn.f,
       TM2.bR) and the maximal deck
     - medium
     - The project writes no check of its own for these rules, because the
       sign-off's DRC already runs the kit's decks that hold them.  Substrate
       ties are placed so that LU.b holds by construction (a ptap row under
       each device row and under vss, design notes, Layout)
     - signoff's drc of madder_layout.toml and madder.toml: no violation in
       the CI run
   * - R20
     - The IF pole is lowest where no locked corner runs
     - hot with worst-case passives at 1.08 V: 345 MHz in the first circuit
     - medium
     - The crossings include hot with worst-case passives; the gain is held
       there
     - the schematic sweep: the pole is lowest at ss, 85 C, worst-case passives
       (365 MHz at 1.32 V, 371 MHz at 1.08 V), where the gain holds 7.76 dB
       or more
   * - S1
     - The low range lowered the gain but bought no compression headroom, and
       no row showed it
     - first circuit with the load switch alone, ss_cold: -0.7 dB of headroom
     - high
     - rng also switches the source degeneration Rs into M1, and Rr into the
       reference leg; project row p1db_headroom (at least 3 dB)
     - p1db bench in both ranges at every corner: 3.12 dB at ss_cold, the least, in the CI run
   * - R21
     - The model's compression is M1's alone, so its P1dB and intercept do not
       describe the mixer
     - tt, the CI run at 688ad85 against `make sweeps`: the model's P1dB -4.6
       dBm (high range) and -6.0 dBm (low range) against the p1db bench's
       -14.5 and -9.25 dBm.  g3 is fitted with the LO held balanced, where the
       drains never swing
     - high
     - A triode coupling between the drains in model/madder.va, its edge from a
       DC sweep of a drain with the LO at its crest and its strength fitted by
       the model bench from running-LO conversion at -19 dBm (high range) and
       -12 dBm (low range) at each corner, k fitted last (The behavioural
       model)
     - row model_strong (model less transistors at -21 and -14 dBm, within
       0.5 dB) at every corner: -0.075 dB (ff_hot) to +0.017 dB (ss_cold) in the CI run; `make sweeps` at tt:
       P1dB -14.52 and -9.13 dBm against -14.49 and -9.24 dBm, IIP3 0.61 dBm
       against 0.01 dBm
   * - R22
     - The sign-off ran past the specification's 30 minutes, and the quadrature
       mixer would double it
     - the CI run at 688ad85: 2549 s, of which the p1db bench took about 26
       minutes a corner (32 transients of 60 ns at a 5 ps step on the flat
       extraction)
     - high
     - Each range and level is its own transient from its own operating point,
       settled by the post's two-window check alone; windows of one IF period
       (10 ns); tmax 10 ps for p1db and 20 ps for the other benches, the
       largest that held each figure within 0.05 dB of 5 ps; p1db runs only
       the -30 dBm reference and 1 dB steps that bracket each range's P1dB
       (design notes, The transient plan)
     - CI on a clean clone at commit 205671e: 689 s against 2549 s at 688ad85,
       both configurations SIGNOFF PASS; each bench's time a corner before
       and after, and every row's figure against 688ad85, in the design notes
       (The transient plan)
   * - R23
     - The high range compresses at the pair's drains, which the design notes
       left unisolated (design failure 17)
     - tt, high range, -15 dBm: gate to drains -0.71 dB; the drains' trough
       at 0.49 V, 0.61 V under the 1.10 V LO crest (the review's "0.49 V
       under" is the trough's own voltage, by the stage run)
     - medium
     - The stage-by-stage run in the design notes (design failure 17): the high
       range compresses at the drains, the low range in M1 and the drains;
       the model follows it (R21)
     - the stage run at tt and ff_hot, both ranges, extracted (design failure
       17): every range reaches its P1dB with the drains' trough within
       0.06 V of the conducting switch's triode edge
   * - R24
     - The thinnest margins were never run at the crossings on the extraction
     - step 7.32 dB at ff_cold (0.18 dB from 7.5) and headroom 3.10 dB at
       ss_cold (0.10 dB from 3) in the CI run at 688ad85; the 24 crossings ran
       on the schematic only
     - medium
     - mix, op and p1db once at the 24 crossings on the extraction (design
       notes, Crossings)
     - the crossings run on the extraction at commit 4f157f2 (design notes,
       Crossings): every binding row met at all 24; least margins step 0.18 dB
       (ff_cold) and headroom 0.12 dB (ss_cold), both at locked corners
   * - R25
     - I1 over Iref leaves its 9 to 11 band at hot fast crossings with
       worst-case passives, cause unknown
     - ff, 1.08 V, 85 C, worst-case passives: 11.31 (schematic sweep)
     - low
     - Cause found by scratch runs (design failure 21): Mref's Vds is its own
       Vgs, 0.18 V under M1's tail there, and a unit's current rises 0.68 per
       volt of Vds; an ideal source holding the two Vds equal gives 10.00 at
       every crossing.  Not mended: the mend needs a regulating amplifier in
       the bias, not designed yet; the row is a stretch row met at every locked
       corner
     - op_i1_ratio at the extracted crossings: 11.30 and 11.02 at the two hot
       fast crossings with worst-case passives, listed in signoff/pending
   * - R26
     - The p1db bench could interpolate the high range's P1dB across a 10 dB gap
     - ff, 1.08 V, 85 C, worst-case passives (schematic sweep): the high
       range's P1dB -20.6 dBm lay below the first step at -20 dBm, so the
       crossing was drawn between the -30 dBm reference and -20 dBm
     - medium
     - The high range's steps start at -24 dBm and the low range's at
       -15 dBm, 1 dB apart; meas::p1db_cross fails on a crossing before the
       first step after the reference or in a gap wider than the step
     - tcltest cases p1db-1.5 (a crossing between the reference and the first
       step) and p1db-1.7 (a gap wider than the step), each expecting
       meas::p1db_cross's error; p1db-2.8 to 2.11 on the post; the extracted crossings: no crossing fell before its first step or in a
       gap; the headroom at ff, 1.08 V, 85 C, wcs reads 7.40 dB
   * - Q1
     - The plan's example order of M1's units splits them six to four between
       the quadrature channels
     - I Q Q I I, Mref, I I Q Q I: three I and two Q on each side, a current
       ratio of 1.5 (IRR about 14 dB, hand estimate)
     - high
     - Five and five with both centroids on Mref: madder_iq_gm holds five and
       five, and layout/madder_iq.tcl draws the row I Q I Q Q, Mref,
       I I Q Q I
     - LVS of the drawn madder_iq against its schematic (madder_iq.toml's
       lvs, passed in the CI run), so the drawn order holds the schematic's
       five and five.  The planted fault m1_six_four (one unit on the other
       tail, six against four, in the schematic and the layout script alike)
       is caught in the CI run by the high range's IRR row at every corner
       (16.05 to 18.38 dB) and by the low range's at four (16.27 dB at
       ss_cold), not at ff_hot, where that IRR stays 42.76 dB; its layout
       half alone (m1_six_four_layout) is caught by LVS
   * - Q2
     - A compression term on the drain voltage also moves the small-signal
       gain, because the drains carry the LO ripple at every level
     - tt, high range: about 0.5 dB off the -40 dBm gain by hand estimate, if k
       were fitted before the term
     - medium
     - k is fitted last, with the drains' term already in the model
       (The behavioural model, How the bench fits it)
     - model_gain at every corner in the CI run: -0.043 dB (ss_hot) to +0.031 dB (ff_hot), with the drains'
       coupling in the model
   * - Q3
     - The rule for the LO at the buffer was mis-worked in the quadrature
       plan, and both of its remedies break a row
     - 0.5 mA sinks allow 22 mV of LO at the buffer, not 35 mV; four 1.05 mA
       sinks take 8.9 mW against 7.7 mW (hand working)
     - medium
     - Sinks near 0.7 mA, the drains' ripple as in madder, and each
       follower's least current printed at every corner.  The sinks are 13
       units of Mrs, 0.74 mA at tt
     - madder_iq's power rows in the CI run, extracted: 7.20 mW (high
       range) and 6.58 mW (low range) at tt; the printed row op_follower,
       each follower's least current, 0.203 mA (ss_cold) to 0.420 mA.  The follower's swing measured C_L w_LO v_LO at 31.6 mV a
       side (0.36 mA at tt, iq bench), once C_L w_LO rather than twice, and
       the smaller followers pass less of the drains' 88 mV of LO than
       madder's 44 mV a side (design notes, The quadrature mixer)
   * - Q4
     - Mean less three sigma of IRR in dB fails a sound design
     - with mismatch dominant the spread of IRR in dB is about 9.7 dB, so a
       30 dB row would need the gain error's sigma under 0.43% (hand working)
     - medium
     - Rows on the gain error (0.25 dB) and phase error (2 degrees), mean
       plus and minus three sigma over 20 seeds, each seed's IRR printed
     - rows gain_error and phase_error of madder_iq in the CI run, on the
       extracted netlist: -0.111 to 0.084 dB and -0.396 to 0.283 degrees;
       each seed's IRR is printed by the mm bench, 46.7 to 67.1 dB, and
       tabled with the seed's errors in the design notes (The quadrature
       mixer, Mismatch)
   * - Q5
     - The settling rule of the quadrature plan and the new seeds do not fit
       CI's time
     - 40 seed transients of 287 ns on the quadrature extraction, about 5
       hours of one core (hand estimate)
     - high
     - The same transient plan as R22: each range and tone from its own
       operating point, settled by the two-window check alone; the seconds of
       each bench in the design notes
     - CI wall time, 689 s at commit 205671e; the seconds of each bench in the
       design notes (The transient plan).  madder_iq's benches follow the
       same plan (the iq bench: four 30 ns transients at 20 ps, each from its
       own operating point), and the iq post takes out the drift that the
       mismatch seeds leave in the IF's DC (design failure 27).  With
       madder_iq drawn and extracted CI took 1267 s (1606 s at 278a803 on
       a slower machine; R31, D3)
   * - R29
     - Each channel's gain follows its LO amplitude, so the I and Q LOs'
       amplitude balance sets the IRR as much as the mismatch does
     - the Q LO 5% larger than the I LO: Q's gain 0.039 dB per percent at tt
       on the schematic, IRR 38.8 dB
     - medium
     - The tolerance is stated in the datasheet from the transistors at every
       corner; the balance is the LO generator's to hold, or the pairs
       switched harder, with the margins (not in this design yet)
     - the iq bench's transient with the Q LO 5% larger, printed rows
       lo_amp_i and lo_amp_q at every corner in the CI run (extracted): I
       -0.0008 to +0.0006 dB per percent, Q +0.0221 (ss_cold) to +0.0412
       (ff_hot); Q misses its 0.034 stretch limit at tt, ss_hot, ff_cold
       and ff_hot and is listed in signoff/pending (lo_interface:lo_amp_q);
       the datasheet's per-corner table
   * - R30
     - Once drawn, the channels' capacitance balance sets a phase error that
       no mismatch seed shows
     - 2% between the I and Q tails would cost about 0.2 degrees (hand
       estimate from madder's extraction)
     - medium
     - The channel drawn once and placed twice, mirrored about M1's row,
       both centroids on Mref, LO lines mirror images; meas/captable.tcl
       prints each I and Q pair of nets' wiring capacitance (tcltest cases in
       tests/captable.test)
     - the capacitance table in the design notes (Wiring capacitance, I
       against Q): every channel net equal to the last digit, the tails 0.7%
       apart (110.13 against 110.95 fF); the IRR rows without mismatch in the
       CI run, 69.9 dB (ff_hot) or more in the high range and 71.4 dB
       (ss_hot) or more in the low, over the 50 dB expected
   * - R31
     - The drawn madder_iq's transient plan does not fit the specification's
       30 minutes
     - madder_iq's runs estimated at about 106 core-minutes on the
       extraction, half of them the offset's 20 seeds of 400 ns
     - high
     - The offset runs 200 ns at 40 ps and takes the settled value of one
       exponential from three window means where the decay is resolved (D4);
       the mismatch rows run their own two-transient deck (benches/iq_mm.sp)
     - CI wall time 1267 s (21.1 minutes) in the CI run; 1606 s at 278a803
       with the same code on a slower machine, within 30 minutes and 106 s
       over the 25-minute aim (1508 s at 14f9331; 1994 s at 5e9f862 before
       design failure 29's fix);
       madder_iq's runs 61 to 70 core-minutes at 14f9331, the offset at
       20 ps; each bench's seconds and order in the design notes (The
       quadrature mixer, Bench times)
   * - R32
     - madder_iq's headroom at ss_cold may not survive the extraction
     - 3.28 dB on the schematic with estimated wire loads, against 3 dB;
       madder lost 0.44 dB from schematic to extraction
     - high
     - Compared the extraction's capacitance with the estimated loads before
       the extracted runs (g 95 against 90 fF, tails 110 and 111 against
       100 fF, drains 89 and 85 against 60 fF); the headroom held, so no
       re-centring
     - headroom rows in the CI run: 3.144 dB (I) and 3.127 dB (Q) at ss_cold;
       the extracted crossings: least 3.13 dB at ss, 1.08 V, -40 C, wcs
       (design notes, Estimated loads against the extraction, Crossings)
   * - R33
     - At ff_hot the ON switch is at its triode edge on the LO crest, so an I
       to Q difference in the LO's common mode sets the IRR
     - the Q LO's common mode 20 mV above the I LO's: Q's gain -0.53 dB and
       its phase +0.72 degrees at ff_hot on the schematic, IRR 30.2 dB
     - medium
     - The tolerance is stated in the datasheet per corner; more room above
       the triode edge or a lower LO common mode comes with the margins (not
       in this design yet)
     - printed rows lo_cm_i, lo_cm_q and lo_cm_phase at every corner in the
       CI run (extracted): at ff_hot Q -0.531 dB and +0.753 degrees, I
       +0.012 dB; elsewhere Q within 0.043 dB and 0.213 degrees; Q misses
       its 0.17 dB stretch limit at ff_hot, listed in signoff/pending
       (lo_interface:lo_cm_q).  Extracted crossings: 0.53 to 0.60 dB and
       0.75 to 1.35 degrees at ff, 1.08 V, 85 C
   * - D1
     - Once drawn, a schematic-only fault patch no longer reaches the rows
     - m1_six_four patching design/madder_iq_gm.spice alone: every row
       simulates the extraction of the unpatched layout, so the fault check
       fails
     - high
     - m1_six_four changes the schematic and layout/madder_iq.tcl in one
       patch, build = "make layout" on both entries; m1_six_four_layout
       changes the layout script alone
     - madder_iq.toml's faults in the CI run: m1_six_four caught by the IRR
       rows (Q1's figures), m1_six_four_layout caught by LVS (XM1i W=180
       against 150 um)
   * - D2
     - Reusing madder's bias drawing would redraw madder
     - a bias procedure cut out of layout/madder.tcl moves madder's lines
       under its three fault patches and risks its 0.12 dB headroom margin
     - high
     - layout/draw.tcl holds only the geometry-free helpers (points,
       rectangles, vias, a generator device, labels), sourced by both
       scripts; madder_iq's bias leg is drawn in its own script
     - madder's GDS from the layout scripts of 9d795ca (unchanged since)
       against the one drawn at 8f96f2d, before the
       split: XOR empty (34 layers, no shape; a scratch KLayout script, not
       committed); madder's faults check in the CI run, all caught,
       with its three patches regenerated for the moved line numbers; madder's
       table the same to the last digit
   * - D3
     - The CI estimate pooled cores across configurations run one after
       another
     - CI about 1640 s with madder_iq's p1db corners starting after the iq
       runs (estimate)
     - medium
     - ``make check`` runs the configurations side by side (madder_layout
       with one job, the others with a quarter more jobs than cores each,
       design failure 29); madder_iq.toml's rows name the longest benches
       first; ``tclsh meas/runs.tcl order`` prints the runs on one time line
       (tcltest runs-1.5, runs-1.6)
     - CI wall time 1267 s in the CI run (1606 s at 278a803); the measured order in the design
       notes (The quadrature mixer, Bench times): both configurations'
       p1db corners start within 6 s, and madder's runs, its faults 190 s
       at the end, are the critical path
   * - D4
     - Extrapolating the offset's settled value from three window means is
       ill-conditioned when the decay is small
     - madder's offset sample 1's means -1.2872, -1.2813 and -1.2760 mV:
       0.3 uV on the middle mean moves the result from -1.229 to -1.255 mV
       or divides by zero
     - medium
     - Extrapolate only where the second difference is at least 40 times the
       windows' residue (1e-4 mV) and the ratio lies between 0 and 1;
       otherwise the two-window check; a correction over four last steps is
       an error
     - tcltest cases offset-1.1 to 3.3 (a known exponential, a run already
       settled, a tiny step, a decay that does not settle, garbled input);
       in the CI run 37 of madder_iq's 40 offset channels extrapolated and
       three took the two-window check
   * - N1
     - The noise figure is referred to M1's gate, not the 50 ohm source
     - tt: it leaves out the input network's loss and the image band's source
       noise
     - low
     - Documents name it gate-referred (datasheet, Noise)
     - none; the post is unchanged
