Design review record
====================

Every finding of the design reviews of madder-downmix, with its failing case,
severity, the fix (or the reason for none) and the test or run that covers it.
R1 to R8 come from the review of the plan, R9 to R15 from the review of the
first circuit, R16 to R20 from the review of the plan for the layout and the
model (madder-downmix: design review of the plan, its three tables), and S1 is
case 1 of the second review of the plan.  Figures name their run.  "CI run"
means the ``signoff run`` of ``make check`` whose table stands in the README,
where every row is judged on the extracted layout; "schematic sweep" means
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
     - row gain_step at every corner; met in the CI run (5.25 to 7.32 dB)
   * - R2
     - The 10:1 mirror is not 10:1 in operation
     - tt: DIBL at M1's 0.2 V drain against Mref's 0.6 V costs 15 to 25% of I1
     - high
     - M1 and Mref at the same L of 0.3 um; Rr and Msdr copy the switched
       degeneration under Mref
     - mix bench prints i1_ratio at every corner (stretch row op_i1_ratio):
       9.30 to 10.88 in the CI run.  Planted fault mref_short_l (Mref at 0.13 um, in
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
     - row offset, 20 seeds at tt: -4.15 to +4.24 mV in the CI run (extracted),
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
     - gain_step at every corner (5.25 to 7.32 dB in the CI run); p1db_headroom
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
     - p1db bench in both ranges at every corner: 3.10 dB at ss_cold, the least, in the CI run
