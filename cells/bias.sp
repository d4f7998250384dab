* bias: self-biased beta multiplier with a start-up that turns itself off, and replica branches
* for the two RF stages and the mixer (architecture, section 3).
* Core: MN2 is four times MN1 with RB in its source; the PMOS mirror MP1/MP2 forces equal
* currents, so I_ref = n V_T ln(4) / RB near weak inversion and gm(MN1) RB stays constant: the
* stage currents follow rppd and temperature, not mobility. Over the corners M1's gm moves
* -1.2 / +1.7 dB (slow_cold / fast_hot against typical) and M3's -1.6 / +1.2 dB, of which
* about 0.8 dB each way is rppd's own +-10 %.
* Replicas: vb1 is the gate of a cascoded copy of M1 (held at M1's V_DS under M2), vb3 the gate
* of a one-finger copy of M3, vb4 the gate of a copy of M4 hung from vdd (M4's source, ld2, sits
* at vdd through L2). vlob is bbcm plus the V_GS of a switch replica, copied to the mixer's gate
* feeds by a two-stage buffer, so that the LO coupling caps charge from a low impedance (design
* review R11), and the replica's current is taken back out of the bbcm sense node.
* Rule (design review R8): no sg13_lv device has two terminals, bulk included, at opposite rails
* in a steady state. While the core is off (during power-up, or for good if the start-up fails)
* pg sits at vdd and ng, vb1, vb3, vrep near vss, so every device between pg and those nodes
* spans the rails: the whole PMOS mirror (MP1, MP2, MPB1, MPB3, MPRL) is sg13_hv, as are the
* start-up, the core NMOS with its copies, the buffer's input pair (its drains rise to vdd
* when the tail is off) and the series device MSW under MO. The sg13_lv devices left (MR1, MRL,
* MA3, MA4, MO) have no terminal pair that reaches both rails: with the start-up open, the
* largest voltage across one of them from a 200 ns ramp is 0.48-0.70 V over the corners, and
* in operation 0.89 V (MRL drain to bulk, slow_cold).
* Currents at typical: core 2 x 10.5 uA, vb1 32 uA, vb3 21 uA, vb4 24 uA, vlob 42 uA: 0.14 mA.
* Stage idle currents at typical: M1 1.6 mA, M3 1.55 mA, M4 1.25 mA; the chip 4.5 mA.

.subckt bias vdd vss bbcm vb1 vb3 vb4 vlob
* ---- Core. The PMOS mirror is sg13_hv (rule above), wide for a low V_SG: 48 um (6 x 8 um),
* l 0.5 um, at 0.22 uA/um puts pg 0.76 V under vdd at slow_cold (0.32 V; MN2 keeps 0.27 V of
* V_DS) and 0.55 V under it at fast_hot. Every mirror output below is a whole number of these
* 8 um fingers.
XMP1 ng pg vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6
XMP2 pg pg vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6
* MN1/MN2 are sg13_hv: at V_GS = 0 they leak at least a thousand times less than sg13_lv devices
* (an sg13_lv MN2 leaks 7 nA at typical and 0.24 uA at fast_hot, enough to start the loop by
* itself), so the zero state is left by the start-up and not by leakage; and the thick-oxide
* reference keeps the stages' gm 0.3-0.6 dB closer to constant over the corners than an
* sg13_lv one. 1.3 uA/um keeps ng at 0.72-0.81 V, 0.27 V under vdd at slow_cold.
XMN1 ng ng vss vss sg13_hv_nmos w=8u l=1u ng=2
XMN2 pg ng sr vss sg13_hv_nmos w=32u l=1u ng=8
* RB: 7.2 kohm rppd (w 2 um, l 55.5 um, 27.75 squares) sets I_ref near 10.5 uA (76 mV across
* it); trimmed against MP1's lower V_SD (0.44 V against MP2's 0.65 V at typical), which keeps
* vb1, vb3 and vb4 within 0.5 mV of their values with an sg13_lv mirror.
XRB sr vss vss rppd w=2u l=55.5u
* pg held to vdd by 2 pF: supply steps do not turn the mirror on by themselves, and the zero-
* current state stays put until the start-up acts.
XCPG pg vdd cap_cmim w=36u l=36u

* ---- Start-up (all sg13_hv). MPU is a weak always-on pull-up of sn (0.03-0.12 uA over the
* corners); while the core is off, sn follows vdd and MNS pulls pg low, which turns the mirror
* on (the core starts at vdd = 0.67-0.80 V on a slow ramp). Once the core runs, MPD (a half copy
* of MN1, able to sink 5 uA) holds sn within a few mV of vss and MNS is off: the start-up then
* carries only MPU's trickle and adds nothing to the core.
XMPU sn vss vdd vdd sg13_hv_pmos w=0.3u l=20u
XMPD sn ng vss vss sg13_hv_nmos w=4u l=1u
XMNS pg sn vss vss sg13_hv_nmos w=1u l=0.45u

* ---- vb1: M1 (sg13_lv_nmos w 240 um = 24 x 10 um, l 0.13 um) idles at 1.6 mA.
* MPB1 (three times MP2) gives 32 uA.
XMPB1 vb1 pg vdd vdd sg13_hv_pmos w=144u l=0.5u ng=18
* Replica of M1: one 5.9 um finger, l 0.13 um. M1 / replica = 50 at typical (41 by width; the
* narrower finger carries less current per um). This line sets M1's idle current: 1.6 mA,
* 0.4 mA over the plan's 1.2 mA, bought for 1 dB of gain at slow_cold (quiescent 4.5 mA of 5).
XMR1 xr1 vb1 vss vss sg13_lv_nmos w=5.9u l=0.13u
* Replica of the cascode M2 (sg13_hv w 500 um at 3.1 uA/um, gate at vdd): 10 um at the same
* 3.2 uA/um, so the replica's drain sits at M1's drain voltage (DIBL at l 0.13 um moves the
* current 18 % per 0.2 V of V_DS) and the ratio holds as M2's V_GS moves over the corners.
XMR2 vb1 vdd xr1 vss sg13_hv_nmos w=10u l=0.45u
* 2 pF: 87 ohm at 916 MHz against the 3.6 kohm gate feed, an AC ground for M1's RF at its gate.
XCB1 vb1 vss cap_cmim w=36u l=36u

* ---- vb3: M3 (sg13_hv_nmos w 600 um = 60 x 10 um, l 0.45 um) idles at 1.55 mA.
* MPB3 (twice MP2) gives 21 uA.
XMPB3 vb3 pg vdd vdd sg13_hv_pmos w=96u l=0.5u ng=12
* Replica of M3: one 9.1 um finger. M3 / replica = 74 at typical (66 by width; M3's drain at
* vdd adds the rest through DIBL). This line sets M3's idle current: 1.55 mA (plan 1.3 mA;
* the extra 0.25 mA buys about 0.6 dB of gain at every corner).
XMR3 vb3 vb3 vss vss sg13_hv_nmos w=9.1u l=0.45u
* 2 pF: an AC ground for the RF leaking back through the 12 kohm gate feed.
XCB3 vb3 vss cap_cmim w=36u l=36u

* ---- vb4: M4 (sg13_hv_pmos w 1200 um = 120 x 10 um, l 0.4 um, source at ld2 = vdd) idles at 1.25 mA.
* MNB4 (2.5 times MN1) sinks 24 uA; at slow_cold vb4 sits 0.13 V above vss, at the edge of
* MNB4's saturation voltage (0.13 V): M4 there is 0.6 of its typical current, M3 0.64.
XMNB4 vb4 ng vss vss sg13_hv_nmos w=20u l=1u ng=4
* Replica of M4 (1200 um, 120 x 10 um): four 5.5 um fingers from vdd, 1:55 by width. This line
* sets M4's idle current (1.25 mA at typical). vb4's decoupling (10 pF to vdd) is in the driver.
XMR4 vb4 vb4 vdd vdd sg13_hv_pmos w=22u l=0.4u ng=4

* ---- vlob: switch gates just above threshold. The switches are sg13_lv_nmos w 48 um (6 x 8 um),
* l 0.13 um; their gates are fed from vlob through 10 kohm each, AC-coupled by 4 pF.
* Reference: 5.4 uA (MPRL, half of MP2, widened 5 % for its lower V_SD: 0.4 V at typical) into
* a switch replica (w 1.5 um, l 0.13 um) whose source is bbcm: vrep = bbcm + V_GS, 54-63 mV
* above the switches' threshold over the corners; at slow_cold vlob = 0.88 V, so the switch
* gates peak at 1.21 V with the LO.
XMPRL vrep pg vdd vdd sg13_hv_pmos w=25.2u l=0.5u ng=3
XMRL vrep vrep bbcm vss sg13_lv_nmos w=1.5u l=0.13u
* MNCM (half of MN1) takes the replica's current back out of bbcm: the 1 kohm sense node moves by
* under 1 mV instead of 5 mV.
XMNCM bbcm ng vss vss sg13_hv_nmos w=4u l=1u
* 0.15 pF (10 x 10 um MIM) at vrep: with the replica's 1/gm (about 10 kohm) a pole near
* 100 MHz keeps LO and RF pick-up off the buffer's input, well above the loop's 3-5 MHz.
XCRL vrep vss cap_cmim w=10u l=10u
* Buffer, first stage: 5 uA tail. The NMOS pair is sg13_hv: with the tail off, a and y rise to
* vdd. It runs in weak inversion (20 um, 0.1 uA/um) for the least V_GS, which leaves the tail
* 0.14-0.17 V over the corners; with the wide short PMOS mirror (low V_SG) the pair keeps 0.46 V
* of V_DS at slow_cold. vlob drives the diode side, vrep the output side: the loop through MO is
* negative.
XMAT ta ng vss vss sg13_hv_nmos w=4u l=1u
XMA1 a vlob ta vss sg13_hv_nmos w=20u l=1u ng=2
XMA2 y vrep ta vss sg13_hv_nmos w=20u l=1u ng=2
XMA3 a a vdd vdd sg13_lv_pmos w=4u l=0.5u
XMA4 y a vdd vdd sg13_lv_pmos w=4u l=0.5u
* Second stage: MO (twelve times MA3) sources 31 uA into vlob against MS (three times MN1). Its
* gm, about 0.5 mS, sets the second pole against the 18 pF that the gate feeds present below
* 4 MHz; MO can source far more while vlob is low, so the LO coupling caps charge fast at
* power-up.
XMO xo y vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
* MSW: sg13_hv series device between MO and vlob, gate at vss, well on its source. In
* operation it is a switch (25-40 mV at 31 uA over the corners; MO keeps 0.18 V of V_SD at
* slow_cold). While MO is off and vlob is low, it stops conducting, but for its subthreshold
* leakage, once xo falls near its threshold, which holds MO's drain away from vss through a
* power-up; over tens of microseconds the leakage takes xo lower (0.16-0.19 V at 40 us with
* vlob held at vss by a bleeder, schematic in a copy; no such state arises in this cell).
XMSW vlob vss xo xo sg13_hv_pmos w=40u l=0.4u ng=4
XMS vlob ng vss vss sg13_hv_nmos w=24u l=1u ng=6
* Miller compensation: 1.35 pF (the weak-inversion pair has 1.8 times the gm of a narrow long
* one) with 5.2 kohm against the right-half-plane zero: unity gain at 2.8-4.8 MHz, 72-74 degrees
* of phase margin. After a step of bbcm vlob reaches 63 % in 33-58 ns with 6 % overshoot.
XCC y cz cap_cmim w=30u l=30u
XRZ cz vlob vss rppd w=1u l=20u
* 2 pF at vlob: 87 ohm at 914 MHz holds vlob against the LO that the four gate feeds return
* (they cancel in pairs, up to mismatch).
XCBL vlob vss cap_cmim w=36u l=36u

.ends bias
