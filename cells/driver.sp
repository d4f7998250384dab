* driver: folded-cascode class-AB driver, all sg13_hv (architecture, section 3).
* M3 (NMOS) is the input device, biased low (class-AB) from vb3; its gate-source MIM Cex2
* swamps the swing of Cgs3. M3's drain is the fold node ld2, resonated off chip by L2 to vdd.
* M4 (PMOS, common gate at vb4) carries the RF current from the fold node to lout; its n-well is
* tied to its source because ld2 swings above vdd. At lout, L3 (off chip, to ground) resonates
* the node and R_loss sets the output resistance for S22; C3 (series) and C4 (shunt at rfout)
* finish the match to the 50 ohm antenna. No MIM shunt sits at lout. The board also puts two
* series L-C traps from lout to ground for the 2nd and 3rd harmonics (benches/lib/board.sp).

.subckt driver in vb3 vb4 ld2 ls2 lout rfout vdd vss
* Input coupling from ld1: 4.5 pF (55 x 55 um MIM), about three times the gate's 1.5 pF.
XCC in g3 cap_cmim w=55u l=55u
* Gate feed from vb3: 8 kohm rppd (w 1 um, l 30 um); tau = 8k x 6 pF = 48 ns: at least the
* 40 ns of the plan (no memory of the class-AB shift against the 1.67 us chip) and, with vb3's
* own settling, inside 80 ns at slow_cold (design review R11).
XRB3 g3 vb3 vss rppd w=1u l=30u
* Cex2: 0.43 pF (17 x 17 um MIM) gate-source, about one Cgs3 swing (Cgs3 0.57 pF at idle), no
* more (the detuning and the input Q of ld1 grow with it). It also holds the driver's share of
* ld1's tank capacitance where L1 expects it: M3's Miller capacitance fell when the fold node's
* impedance did (133 to 65 ohm), which would have tuned ld1 up to 943 MHz.
XCEX2 g3 ls2 cap_cmim w=17u l=17u
* M3: w = 600 um (60 x 10 um) at l = 0.45 um; 1.55 mA idle is 2.6 uA/um, near threshold, where
* the thick-oxide device gives gm near 18 mS (gm/Id about 13 /V, typical): the driver's gain
* comes from width, not current.
XM3 ld2 g3 ls2 vss sg13_hv_nmos w=600u l=0.45u ng=60
* M4: w = 1200 um (120 x 10 um) at l = 0.4 um, common gate; n-well at its source (ld2). 1.25 mA
* idle at 1 uA/um (vb4 from the bias cell's copy of M4, 22 um = 4 x 5.5 um fingers, 1:55 by
* width) gives gm4 near 13 mS: the fold node sits at about 65 ohm, not the 133 ohm of a 300 um
* device at 4 uA/um (gm4 7 mS), and its class-B peaks need less |V_GS|. At 63 mV a leg, typical,
* ld2's low point rose from 0.21 V (300 um) to 0.53 V; at the +2 dBm-linear drive it still
* touches 0.2 V for a moment, and the class-AB expansion more than covers M3's brief triode.
* Its Cgs joins the fold-node tank (L2 resonates it). Wider adds drain-to-well capacitance
* from lout to ld2 and loses gain (2400 um: -0.5 dB) for no gain in compression.
XM4 lout vb4 ld2 ld2 sg13_hv_pmos w=1200u l=0.4u ng=120
* vb4 decoupling to vdd: 10 pF MIM (two 58 x 58 um units, 6728 um2, under DRC MIM.g's 75 x 75 um
* each), five times M4's 2 pF of Cgs, so the fold node's swing moves M4's gate by under a sixth
* of itself; with the replica's 1/gm it settles vb4 in under 80 ns (design review R11).
XCB4 vb4 vdd cap_cmim w=58u l=58u m=2
* R_loss: 225 ohm rppd (w 10 um, l 8.5 um) from lout to vss, about 1.2 times the 190 ohm that
* the match presents (design review R3; lout reads 104 ohm in all at typical), so S22 is set by
* a real resistance; lout is at 0 V DC, so it carries no DC current.
XRL lout vss vss rppd w=10u l=8.5u
* Match: C3 2 pF (36.5 x 36.5 um MIM) series lout to rfout; C4 0.3 pF (14 x 14 um) shunt at rfout.
XC3 lout rfout cap_cmim w=36.5u l=36.5u
XC4 rfout vss cap_cmim w=14u l=14u
* Supply decoupling: 10 pF MIM (two 58 x 58 um units) with 12 ohm rppd in series. The rppd is
* w 16.4 um at the kit's minimum l of 0.5 um: 12.2 ohm with its contact ends (5.2 ohm body,
* 7 ohm ends), the value that w 10 um at l 0.2 um simulates.
XCD vdd dd cap_cmim w=58u l=58u m=2
XRD dd vss vss rppd w=16.4u l=0.5u
.ends driver
