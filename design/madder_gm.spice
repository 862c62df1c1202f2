* madder_gm: common-source RF transconductor M1, a 10:1 copy of Mref.
* rf arrives from 50 ohm; Cc blocks its DC, Rb feeds vbn to the gate.
* Range: in the low range (rng at vss) Msd opens and Rs degenerates M1, so the low
* range trades gain for input compression headroom, not for gain alone; madder_bias
* switches Rr under Mref at the same time, which sets I1 in the low range.
.subckt madder_gm rf vbn rng tail vss
* Cc: 60 x 60 um cap_cmim = 5.4 pF, more than 10 Cgg (Cgg of M1 about 0.45 pF),
* so the gate sees over 90% of the rf voltage.  Bottom plate (MINUS) at rf,
* the 50 ohm side; its plate parasitic (about 3600 um2 of Metal5 over substrate) below.
XCc g rf cap_cmim w=60e-6 l=60e-6
XCcp rf vss cparasitic c=60f
* Rb: rppd 10 kohm (w 1 um, l 37 um): at least 5 kohm so it neither loads the gate at
* 1.9 GHz nor adds noise; Rb (Cc + Cgg) = 59 ns, an AC corner of 2.7 MHz.
XRb vbn g vss rppd w=1e-6 l=37e-6
* M1: ten units of Mref (w 15 um, l 0.3 um each), I1 = 10 Iref; L 0.3 um as Mref
* so DIBL does not break the ratio (design review R2).  gm/I about 10 /V at tt, 12 /V at ss_cold.
XM1 tail g s vss sg13_lv_nmos w=15e-6 l=0.3e-6 ng=4 m=10
* Rs: rsil 40 ohm (w 10 um, l 56 um), in the low range only: gm Rs about 0.9 at ss_cold,
* about 5.5 dB of the 6 dB gain step, a smaller RF current swing through the pair and a
* wider swing before M1 cuts off, which is what compresses first in the low range (at
* 18 ohm the low range bought 1.2 dB of P1dB at ss_cold, at 30 ohm 2.3 dB; design notes,
* design failure 3).  42 ohm bought more headroom but took the step to 7.2 dB at
* ff_cold, where gm is largest.  I1 Rs is about 80 mV of the tail's headroom at ss_cold.
XRs s vss vss rsil w=10e-6 l=56e-6
* Msd: shorts Rs in the high range; 500 / 0.13 um, Ron about 1 ohm (2.5% of Rs) with the
* whole supply as gate drive.  Its 0.4 pF at s is 200 ohm at 1.9 GHz, far above Rs.
XMsd s rng vss vss sg13_lv_nmos w=500e-6 l=0.13e-6 ng=50
* estimated wire loads until the block is drawn
XCw1 g vss cparasitic c=20f
XCw2 tail vss cparasitic c=30f
XCw3 s vss cparasitic c=20f
.ends madder_gm
