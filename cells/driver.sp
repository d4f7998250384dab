* driver: folded-cascode class-AB driver, all sg13_hv (architecture, section 3).
* M3 (NMOS) is the input device, biased low (class-AB) from vb3; its gate-source MIM Cex2
* swamps the swing of Cgs3. M3's drain is the fold node ld2, resonated off chip by L2 to vdd.
* M4 (PMOS, common gate at vb4) carries the RF current from the fold node to lout; its n-well is
* tied to its source because ld2 swings above vdd. At lout, L3 (off chip, to ground) resonates
* the node and R_loss sets the output resistance for S22; C3 (series) and C4 (shunt at rfout)
* finish the match to the 50 ohm antenna. No MIM shunt sits at lout.

.subckt driver in vb3 vb4 ld2 ls2 lout rfout vdd vss
* Input coupling from ld1: 4.5 pF (55 x 55 um MIM), about three times the gate's 1.5 pF.
XCC in g3 cap_cmim w=55u l=55u
* Gate feed from vb3: 12 kohm rppd (w 1 um, l 45 um); tau = 12k x 6 pF = 72 ns (>= 40 ns).
XRB3 g3 vb3 vss rppd w=1u l=45u
* Cex2: 0.3 pF (14 x 14 um MIM) gate-source, about one Cgs3 swing, no more (the detuning and
* the input Q of ld1 grow with it).
XCEX2 g3 ls2 cap_cmim w=14u l=14u
* M3: w = 600 um (60 x 10 um) at l = 0.45 um; 1.3 mA idle is 2.2 uA/um, at threshold, where
* the thick-oxide device's gm/Id is near 17 /V: the driver's gain comes from width, not current.
XM3 ld2 g3 ls2 vss sg13_hv_nmos w=600u l=0.45u ng=60
* M4: w = 300 um (30 x 10 um) at l = 0.4 um, common gate; n-well at its source (ld2).
* 1.2 mA idle; passes about 15 mA class-B peaks at |V_GS| near 1.5 V. Wider only adds fold-node
* capacitance (L2 resonates it).
XM4 lout vb4 ld2 ld2 sg13_hv_pmos w=300u l=0.4u ng=30
* vb4 decoupling to vdd: 10 pF MIM.
XCB4 vb4 vdd cap_cmim w=82u l=82u
* R_loss: 225 ohm rppd (w 10 um, l 8.5 um) from lout to vss, about 1.2 times the 180 ohm that
* the match presents (design review R3), so S22 is set by a real resistance; lout is at 0 V DC,
* so it carries no DC current.
XRL lout vss vss rppd w=10u l=8.5u
* Match: C3 2 pF (36.5 x 36.5 um MIM) series lout to rfout; C4 0.3 pF (14 x 14 um) shunt at rfout.
XC3 lout rfout cap_cmim w=36.5u l=36.5u
XC4 rfout vss cap_cmim w=14u l=14u
* Supply decoupling: 10 pF MIM with 5 ohm rppd in series.
XCD vdd dd cap_cmim w=82u l=82u
XRD dd vss vss rppd w=10u l=0.2u
* Estimated wire loads (schematic only).
Cw_g3 g3 vss 10f
Cw_ld2 ld2 vss 20f
Cw_lout lout vss 20f
.ends driver
