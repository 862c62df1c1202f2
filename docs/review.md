# Design review: findings and what covers them

Each finding of the design review of the plan (madder-downmix: design review of
the plan, findings R1 to R8) and each case of the second review of the plan, with
the run or test that covers it and its status.  Figures are schematic, from the
whole `signoff run` that the README's table of results names (every bench at every
corner); CI's run is the one that judges the rows.  The second review's cases are
entered here, below the first review's findings; the project keeps no other
review record.

| id | finding, in short | fix in the circuit | run or test that covers it | status |
|---|---|---|---|---|
| R1 | one range switch on a shared node does nothing to the differential gain | one PMOS a side at the supply end (Msp to xp, Msn to xn, gates at rng), R2 and RL of rsil (madder_load) | mix bench, step_db at every corner (row gain_step) | met at all five corners, 5.6 to 7.1 dB; the load switch now gives 0.25 dB of the step and the switched degeneration the rest (case 1 below) |
| R2 | the 10:1 mirror is not 10:1 in operation | M1 and Mref at L 0.3 um; the switched degeneration has its counterpart Rr, Msdr in the reference leg | mix bench prints i1_ratio at every corner (stretch row op_i1_ratio, high range); planted fault mref_short_l (Mref at 0.13 um) must fail the power row | i1_ratio 9.1 to 10.2 over the corners; the fault gives i1_ratio 18.1 and 9.3 mW at tt (`signoff sim signoff/madder.toml mix --corner tt` on a patched copy, 2026-12-24) and is caught by the faults check of `signoff run`.  In the low range Rr sets I1 to about 1.1 of its high-range value by design (mix bench, i1_lo_share) |
| R3 | buffer sinks at Mref's density starve the followers | buffer AC-coupled (Cap, Can, gates to vdd through Rgp, Rgn); sinks on their own leg (vbs from Mrs, a copy of Iref) | mix bench prints ifp_cm_v at every corner (stretch row op_ifp_cm); gain_high at ss_cold and ss_hot | ifp_cm 0.52 to 0.77 V; gain_high 5.9 dB at ss_cold, 5.0 dB at ss_hot |
| R4 | the offset budget left out the sinks and the area-independent length mismatch | only followers and sinks reach the IF's DC; matched halves are separate instances | offset bench, 20 seeds at tt (row offset); sigma budget in the design notes (the buffer and the offset budget) | met: sigma 0.99 mV, mean plus and minus three sigma -3.0 to +2.9 mV; hand budget 1.4 mV; sigma(L) not added by hand |
| R5 | the resistor-set bias moves -40% and +50% over corners | Rset of rsil like RL, so V_R = 5 (RL/Rset)(vdd - Vgs_ref) loses the resistor corner | gain_high and p1db_low at ss_cold; the per-corner hand table in the design notes | gain_high 5.9 dB and p1db_low -9.3 dBm at ss_cold; V_R 0.21 to 0.39 V over the corners |
| R6 | a 0.85 V LO common mode starves the tail | LO common mode 0.95 V in every bench at every corner | p1db bench prints p1db_tail_v (stretch row op_tail_p1db); p1db_low at ss_cold | tail 0.27 V at the low range's compression point at ss_cold |
| R7 | a noise bench frozen in two states is not SSB NF | LO frozen at 16 phases of one period, output noise averaged, referred through the gain measured in the same deck; labelled an estimate | noise bench (stretch row nf_ssb); tcltest noise-1.1 (mean of squares over the phases) and noise-1.2 (a known case gives 0 dB) | 9.7 dB at tt, an estimate; the 16-phase freeze is still not a periodic noise analysis (ngspice has none) |
| R8 | the p1db sweep may stall, and a missing crossing had no answer | -30 dBm reference, -20 to -6 dBm in 1 dB steps, gear with reltol 1e-4; no crossing is an error | p1db bench; tcltest p1db-1.6 (no crossing fails), p1db-1.2 (expansion before compression), p1db-2.3 (a missing step fails) | tests pass; the bench ran at all five corners without a stall |

## Second review of the plan

| case | what was run | finding | fix | status |
|---|---|---|---|---|
| 1: the low range lowers gain but buys no input compression headroom, and no row shows it | p1db bench in both ranges (it prints p1db_dbm, p1db_hi_dbm and p1db_gain_db = low less high) at every corner; a stage-by-stage copy of the deck at ss_cold | held: with the load switch alone the low range bought -0.7 dB at ss_cold (P1dB -13.0 dBm low, -12.3 dBm high).  The high range compresses in the pair (commutation) and the buffer, not in M1; a smaller load cannot help there | rng also switches a source degeneration Rs (40 ohm) into M1 and Rr into the reference leg, which runs M1 at about 1.1 of its high-range current; R2 retrimmed to 8.6 kohm; three recorded attempts (design notes, design failure 3) | fixed: the project's row p1db_headroom (at least 3 dB, every corner) is met, 3.4 dB at ss_cold to 6.1 dB at ff_hot; the step stays within its row, 7.1 dB at ff_cold |
