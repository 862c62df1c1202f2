* madder_load: rsil loads with the IF filter capacitors, and the range switch.
* High range (rng at vdd): Msp/Msn off, each side sees RL.  Low range (rng at vss):
* each PMOS connects R2 from its own side to vdd, so each side sees RL || (R2 + Ron)
* (design review R1: one switch a side at the supply end, never one shared node).
.subckt madder_load vdd rng outp outn vss
* RL: rsil w 2 um, l 72 um, about 254 ohm at tt: V_R = I1 RL/2 is 0.30 V at tt and
* 0.21 V at ss_cold (op bench); the same material and width as Rset (R5).
XRLp vdd outp vss rsil w=2e-6 l=72e-6
XRLn vdd outn vss rsil w=2e-6 l=72e-6
* Cf: 1.0 pF (26 x 26 um cap_cmim); with the pair's drains and the buffer input
* about 1.3 pF a side: IF pole 500 MHz at tt, 345 MHz at ss_hot (op bench).
* Bottom plate (MINUS) at vdd, the quiet side; its parasitic is then shorted.
XCfp outp vdd cap_cmim w=26e-6 l=26e-6
XCfn outn vdd cap_cmim w=26e-6 l=26e-6
* R2: about 8.6 kohm (rsil w 0.5 um, l 620 um: a sixteenth of the plate area that
* w 2 um would hang on outp and outn): RL || (R2 + Ron) = RL / 1.03, a 0.25 dB step;
* the rest of the 6 dB step comes from M1's degeneration (madder_gm), which also buys
* the low range its compression headroom.  R2 is the step's fine trim: it holds the step
* under 7.5 dB at ff_cold, where M1's larger gm makes the degeneration's share largest.
XR2p outp xp vss rsil w=0.5e-6 l=620e-6
XR2n outn xn vss rsil w=0.5e-6 l=620e-6
* Msp, Msn: the range switch, a matched PMOS pair at the supply end, gates at rng;
* the whole supply drives them on, Ron about 25 ohm at ss_cold (under 1% of R2, within the 5% budget);
* their junction capacitance sits behind R2, away from the IF node.
XMsp xp rng vdd vdd sg13_lv_pmos w=64e-6 l=0.13e-6 ng=8
XMsn xn rng vdd vdd sg13_lv_pmos w=64e-6 l=0.13e-6 ng=8
* estimated wire loads until the block is drawn
XCw1 outp vss cparasitic c=30f
XCw2 outn vss cparasitic c=30f
XCw3 xp vss cparasitic c=10f
XCw4 xn vss cparasitic c=10f
XCw5 rng vss cparasitic c=10f
.ends madder_load
