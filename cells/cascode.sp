* cascode: inductively degenerated cascode common-source stage, class-AB at low V_GS
* (architecture, section 3). M1 (sg13_lv) idles at 1.6 mA in moderate inversion, at low V_GS; its
* gate-source MIM Cex1 swamps the bias-dependent Cgs of M1, so the input capacitance, and the
* mixer's load, stay put as the class-AB gate swings. M2 (sg13_hv) has its gate at vdd and is wide
* so that its V_GS leaves M1 headroom at slow_cold. The drain ld1 goes off chip to L1, which
* resonates ld1 with C1 and the driver's input.

.subckt cascode rf vb1 ld1 ls1 vdd vss
* Input coupling: 10 pF (two 58 x 58 um MIM units, 6728 um2, under DRC MIM.g's 75 x 75 um each)
* against the 1.3 pF of Cex1 + Cgs1: 0.9 of v_rf reaches the gate; the rf node keeps the mixer's
* 0.3 V common mode.
XCIN rf g1 cap_cmim w=58u l=58u m=2
* Gate feed from vb1: 3 kohm rppd (w 1 um, l 11.2 um); tau = 3k x 11.3 pF = 34 ns, and under
* 80 ns at slow_cold with vb1's own settling (design review R11); 3 kohm >> X^2/R of the
* 35 ohm rf node, so it takes almost nothing of the signal.
XRB1 g1 vb1 vss rppd w=1u l=11.2u
* Cex1: 1 pF (26 x 26 um MIM) gate-source, about four times Cgs1, swamps its bias dependence.
XCEX1 g1 ls1 cap_cmim w=26u l=26u
* M1: w = 240 um (24 x 10 um) at l = 0.13 um: 6.7 uA/um at 1.6 mA, near weak inversion, for the
* least saturation voltage at the class-AB peaks (design review R7: 0.145 V against 0.161 V at
* 160 um, slow_cold) and 0.8 dB more gain at slow_cold; source to the ls1 pad (bond wire Ls1,
* about 1 nH).
XM1 d1 g1 ls1 vss sg13_lv_nmos w=240u l=0.13u ng=24
* M2: sg13_hv cascode, w = 500 um (50 x 10 um) at l = 0.45 um, gate at vdd: 3.1 uA/um keeps its
* V_GS low, so M1 keeps about 0.5 V of V_DS at typical and 0.12 V at the class-AB peaks of the
* slow_cold large drive (comp bench; 300 um gave 0.09 V). Its drain capacitance is part of ld1's
* tank (L1 = 14 nH resonates it).
XM2 ld1 vdd d1 vss sg13_hv_nmos w=500u l=0.45u ng=50
* C1: 0.5 pF (18 x 18 um MIM) from ld1 to vss, the tuning part of the L1/C1 match; with the
* driver's coupled input it keeps the MIM share of ld1's tank capacitance under 2/3.
XC1 ld1 vss cap_cmim w=18u l=18u
* Supply decoupling: 10 pF MIM (two 58 x 58 um units) with 12 ohm rppd in series, damping the
* bond-wire resonance. The rppd is w 16.4 um at the kit's minimum l of 0.5 um: 12.2 ohm with its
* contact ends (5.2 ohm body, 7 ohm ends), the value that w 10 um at l 0.2 um simulates.
XCD vdd dd cap_cmim w=58u l=58u m=2
XRD dd vss vss rppd w=16.4u l=0.5u
.ends cascode
