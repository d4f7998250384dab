* The bias block's bench harness: the loads that the chip puts on its outputs, and the block in
* its package. Used by the startup and loop benches; the loads mirror cells/mixer_iq.sp,
* cascode.sp and driver.sp and must follow them.

* Loads, as the cells present them (cells/mixer_iq.sp, cascode.sp, driver.sp; the top cell's
* wiring). Gate capacitances of the MOS are estimates.
.subckt su_load vdd vss bbcm vb1 vb3 vb4 vlob bbv
* bbcm: the common-mode sense of the I legs, 2 x 2 kohm rppd to the baseband legs at 0.3 V
* (each leg 50 ohm and a bond wire, taken as 25 ohm for the pair) to bbv, where the bench puts
* the 0.3 V common mode: about 1 kohm Thevenin.
XRS1 bbcm bbs vss rppd w=2u l=15u
XRS2 bbcm bbs vss rppd w=2u l=15u
Rbb bbs bbv 25
* vlob: four 10 kohm rppd gate feeds, each gate with its 4 pF LO coupling cap to the 50 ohm LO
* leg (taken to ground) and two switch gates (0.15 pF, estimate).
XRG1 vlob gip vss rppd w=1u l=38u
XRG2 vlob gin vss rppd w=1u l=38u
XRG3 vlob gqp vss rppd w=1u l=38u
XRG4 vlob gqn vss rppd w=1u l=38u
XCL1 gip 0 cap_cmim w=52u l=52u
XCL2 gin 0 cap_cmim w=52u l=52u
XCL3 gqp 0 cap_cmim w=52u l=52u
XCL4 gqn 0 cap_cmim w=52u l=52u
Cgi1 gip vss 0.15p
Cgi2 gin vss 0.15p
Cgi3 gqp vss 0.15p
Cgi4 gqn vss 0.15p
* vb1: 3 kohm rppd to M1's gate, 10 pF input coupling to rf (taken to ground) and Cex1 1 pF
* plus Cgs1 (0.3 pF, estimate): 11.3 pF.
XRB1 vb1 g1 vss rppd w=1u l=11.2u
XCIN g1 0 cap_cmim w=82u l=82u
XCEX1 g1 vss cap_cmim w=26u l=26u
Cgs1 g1 vss 0.3p
* vb3: 8 kohm rppd to M3's gate, 4.5 pF coupling from ld1 (taken to ground), Cex2 0.43 pF and
* Cgs3 (1.2 pF, estimate): 6 pF.
XRB3 vb3 g3 vss rppd w=1u l=30u
XCC g3 0 cap_cmim w=55u l=55u
XCEX2 g3 vss cap_cmim w=17u l=17u
Cgs3 g3 vss 1.2p
* vb4: the driver's 10 pF decoupling to vdd and M4's gate (2 pF, estimate, for 1200 um).
XCB4 vb4 vdd cap_cmim w=82u l=82u
Cgs4 vb4 vdd 2p
* The drawn top's wiring on the bias outputs (benches/lib/top_wires.sp, which the bench
* includes; rf and ld1 are not here).
Xwires vss vss vb1 vb3 vb4 vlob bbcm vss top_wires
.ends su_load

* The chip's bias block in its package, from the board supply node vsup.
.subckt su_chip vsup bbv
Xbwv1 vsup vdd arb_bondwire
Xbwv2 vsup vdd arb_bondwire
Xpvdd vdd arb_pad
Xbwg1 vss 0 arb_bondwire
Xbwg2 vss 0 arb_bondwire
Xbwg3 vss 0 arb_bondwire
Xbwg4 vss 0 arb_bondwire
Xpvss vss arb_pad
Xb vdd vss bbcm vb1 vb3 vb4 vlob bias
Xl vdd vss bbcm vb1 vb3 vb4 vlob bbv su_load
.ends su_chip
