* driver: folded-cascode class-AB driver, all sg13_hv

.subckt driver in vb3 vb4 ld2 ls2 lout rfout vdd vss
* Input coupling
* 4.5 pF (55 x 55 um) from ld1, large against the gate's capacitance
XCC in g3 cap_cmim w=55u l=55u
* 8 kohm rppd (w 1 um, l 30 um), tau over 8k x 5 pF = 40 ns (CC and Cex2, more with M3's gate)
XRB3 g3 vb3 vss rppd w=1u l=30u
* 0.43 pF (17 x 17 um) gate to source, about the swing of Cgs3, and no larger because the
* detuning and ld1's input Q grow with it
* Resize it with M4, because the fold node's impedance sets M3's Miller capacitance and so
* ld1's tuning.
XCEX2 g3 ls2 cap_cmim w=17u l=17u
*
* Folded cascode
* 600 um (60 x 10 um) at l 0.45 um, biased low near threshold, gain from width not current
XM3 ld2 g3 ls2 vss sg13_hv_nmos w=600u l=0.45u ng=60
* 1200 um (120 x 10 um) at l 0.4 um, common gate, wide for a low fold-node impedance and a small
* |V_GS| at its class-B peaks. Wider loses gain to drain-to-well capacitance from lout to ld2.
* Tie the n-well to the source, because ld2 (resonated by L2 to vdd) swings above vdd.
XM4 lout vb4 ld2 ld2 sg13_hv_pmos w=1200u l=0.4u ng=120
* 10 pF (two 58 x 58 um units) to vdd, large against M4's Cgs to hold vb4 against ld2's swing
XCB4 vb4 vdd cap_cmim w=58u l=58u m=2
*
* Output match
* L3 and the two harmonic traps sit on the board. Add no MIM shunt at lout, because S22
* worsens with every femtofarad there.
* 225 ohm rppd (w 10 um, l 8.5 um), about 1.2 times the match's resistance at lout, which lets
* a real resistor set S22. lout sits at 0 V DC and carries no current.
XRL lout vss vss rppd w=10u l=8.5u
* 2 pF (36.5 x 36.5 um) in series to rfout, 0.3 pF (14 x 14 um) shunt at rfout
XC3 lout rfout cap_cmim w=36.5u l=36.5u
XC4 rfout vss cap_cmim w=14u l=14u
*
* Supply decoupling
* 10 pF (two 58 x 58 um units) with 12 ohm in series to damp the bond-wire resonance
XCD vdd dd cap_cmim w=58u l=58u m=2
* w 16.4 um at the kit's least l of 0.5 um gives 12.2 ohm with its contact ends
XRD dd vss vss rppd w=16.4u l=0.5u
.ends driver
