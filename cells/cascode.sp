* cascode: inductively degenerated cascode stage, class-AB at low V_GS

.subckt cascode rf vb1 ld1 ls1 vdd vss
* Input coupling
* 10 pF (two 58 x 58 um units), large against Cex1 plus Cgs1
XCIN rf g1 cap_cmim w=58u l=58u m=2
* 3 kohm rppd (w 1 um, l 11.2 um), tau over 3k x 11 pF = 33 ns, far above the rf node's X^2/R
XRB1 g1 vb1 vss rppd w=1u l=11.2u
* 1 pF (26 x 26 um) gate to source, large against Cgs1
* It swamps the bias dependence of Cgs1, so the input capacitance and the mixer's load hold
* still while the class-AB gate swings.
XCEX1 g1 ls1 cap_cmim w=26u l=26u
*
* Cascode pair
* 240 um (48 x 5 um) at l 0.13 um, near weak inversion for the least saturation voltage at the
* class-AB peaks, source to the ls1 pad (bond-wire degeneration)
* Short fingers because the sg13_lv card has no gate resistance of its own: the poly is drawn
* and counted in the gate network.
XM1 d1 g1 ls1 vss sg13_lv_nmos w=240u l=0.13u ng=48
* sg13_hv, 500 um (50 x 10 um) at l 0.45 um, gate at vdd, wide for a low V_GS
* M1's headroom at slow_cold rests on M2's V_GS. Its drain capacitance is part of ld1's tank.
XM2 ld1 vdd d1 vss sg13_hv_nmos w=500u l=0.45u ng=50
*
* ld1 tuning
* 0.5 pF (18 x 18 um), small to keep MIM under 2/3 of ld1's tank capacitance (L1 off chip)
XC1 ld1 vss cap_cmim w=18u l=18u
*
* Supply decoupling
* 10 pF (two 58 x 58 um units) with 12 ohm in series to damp the bond-wire resonance
XCD vdd dd cap_cmim w=58u l=58u m=2
* w 16.4 um at the kit's least l of 0.5 um gives 12.2 ohm with its contact ends
XRD dd vss vss rppd w=16.4u l=0.5u
.ends cascode
