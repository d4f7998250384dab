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
* Rule (design review R8): no sg13_lv device has two terminals at opposite rails in a steady
* state. The devices whose states span the rails are sg13_hv: the start-up (MPU, MNS) and the
* core NMOS with its copies, whose off state holds pg near vdd and the drains of the copies
* anywhere up to vdd. At fast_hot the largest voltage across an sg13_lv device here is 0.96 V.
* Currents at typical: core 2 x 10.5 uA, vb1 32 uA, vb3 21 uA, vb4 24 uA, vlob 42 uA: 0.14 mA.
* Stage idle currents at typical: M1 1.6 mA, M3 1.55 mA, M4 1.25 mA; the chip 4.5 mA.

.subckt bias vdd vss bbcm vb1 vb3 vb4 vlob
* ---- Core. l = 1 um for output resistance and matching.
XMP1 ng pg vdd vdd sg13_lv_pmos w=4u l=1u
XMP2 pg pg vdd vdd sg13_lv_pmos w=4u l=1u
* MN1/MN2 are sg13_hv: at V_GS = 0 they leak at least a thousand times less than sg13_lv devices
* (an sg13_lv MN2 leaks 7 nA at typical and 0.24 uA at fast_hot, enough to start the loop by
* itself), so the zero state is left by the start-up and not by leakage; and the thick-oxide
* reference keeps the stages' gm 0.3-0.6 dB closer to constant over the corners than an
* sg13_lv one. 1.3 uA/um keeps ng at 0.72-0.81 V, 0.27 V under vdd at slow_cold.
XMN1 ng ng vss vss sg13_hv_nmos w=8u l=1u ng=2
XMN2 pg ng sr vss sg13_hv_nmos w=32u l=1u ng=8
* RB: 7.3 kohm rppd (w 2 um, l 56 um, 28 squares) sets I_ref near 10.5 uA (77 mV across it).
XRB sr vss vss rppd w=2u l=56u
* pg held to vdd by 2 pF: supply steps do not turn the mirror on by themselves, and the zero-
* current state stays put until the start-up acts.
XCPG pg vdd cap_cmim w=36u l=36u

* ---- Start-up (all sg13_hv). MPU is a weak always-on pull-up of sn (0.03-0.12 uA over the
* corners); while the core is off, sn follows vdd and MNS pulls pg low, which turns the mirror
* on (the core starts at vdd = 0.71-0.81 V on a slow ramp). Once the core runs, MPD (a half copy
* of MN1, able to sink 5 uA) holds sn within a few mV of vss and MNS is off: the start-up then
* carries only MPU's trickle and adds nothing to the core.
XMPU sn vss vdd vdd sg13_hv_pmos w=0.3u l=20u
XMPD sn ng vss vss sg13_hv_nmos w=4u l=1u
XMNS pg sn vss vss sg13_hv_nmos w=1u l=0.45u

* ---- vb1: M1 (sg13_lv_nmos w 160 um = 16 x 10 um, l 0.13 um) idles at 1.6 mA.
* MPB1 (three times MP2) gives 32 uA.
XMPB1 vb1 pg vdd vdd sg13_lv_pmos w=12u l=1u ng=3
* Replica of M1: one 4.3 um finger, l 0.13 um. M1 / replica = 48 at typical (37 by width; the
* narrower finger carries less current per um). This line sets M1's idle current: 1.6 mA,
* 0.4 mA over the plan's 1.2 mA, bought for 1 dB of gain at slow_cold (quiescent 4.5 mA of 5).
XMR1 xr1 vb1 vss vss sg13_lv_nmos w=4.3u l=0.13u
* Replica of the cascode M2 (sg13_hv w 500 um at 3.1 uA/um, gate at vdd): 10 um at the same
* 3.2 uA/um, so the replica's drain sits at M1's drain voltage (DIBL at l 0.13 um moves the
* current 18 % per 0.2 V of V_DS) and the ratio holds as M2's V_GS moves over the corners.
XMR2 vb1 vdd xr1 vss sg13_hv_nmos w=10u l=0.45u
* 2 pF: 87 ohm at 916 MHz against the 3.6 kohm gate feed, an AC ground for M1's RF at its gate.
XCB1 vb1 vss cap_cmim w=36u l=36u

* ---- vb3: M3 (sg13_hv_nmos w 600 um = 60 x 10 um, l 0.45 um) idles at 1.55 mA.
* MPB3 (twice MP2) gives 21 uA.
XMPB3 vb3 pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2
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
* Reference: 5.4 uA (MPRL, half of MP2) into a switch replica (w 1.5 um, l 0.13 um) whose source
* is bbcm: vrep = bbcm + V_GS, 54-63 mV above the switches' threshold over the corners; at
* slow_cold vlob = 0.88 V, so the switch gates peak at 1.21 V with the LO.
XMPRL vrep pg vdd vdd sg13_lv_pmos w=2u l=1u
XMRL vrep vrep bbcm vss sg13_lv_nmos w=1.5u l=0.13u
* MNCM (half of MN1) takes the replica's current back out of bbcm: the 1 kohm sense node moves by
* under 1 mV instead of 5 mV.
XMNCM bbcm ng vss vss sg13_hv_nmos w=4u l=1u
XCRL vrep vss cap_cmim w=10u l=10u
* Buffer, first stage: 5 uA tail; NMOS pair narrow and long (high V_GS, l 2 um for offset) and a
* wide short PMOS mirror (low V_SG), so the pair keeps 0.2 V of V_DS at slow_cold with its
* inputs 0.2 V under vdd. vlob drives the diode side, vrep the output side: the loop through MO
* is negative.
XMAT ta ng vss vss sg13_hv_nmos w=4u l=1u
XMA1 a vlob ta vss sg13_lv_nmos w=1u l=2u
XMA2 y vrep ta vss sg13_lv_nmos w=1u l=2u
XMA3 a a vdd vdd sg13_lv_pmos w=4u l=0.5u
XMA4 y a vdd vdd sg13_lv_pmos w=4u l=0.5u
* Second stage: MO (twelve times MA3) sources 31 uA into vlob against MS (three times MN1). Its
* gm, about 0.5 mS, sets the second pole against the 18 pF that the gate feeds present below
* 4 MHz; MO can source far more while vlob is low, so the LO coupling caps charge fast at
* power-up.
XMO vlob y vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
XMS vlob ng vss vss sg13_hv_nmos w=24u l=1u ng=6
* Miller compensation: 0.73 pF with 5.2 kohm against the right-half-plane zero. vlob settles
* with tau 31-45 ns after a load step and 7 % overshoot after a step of bbcm.
XCC y cz cap_cmim w=22u l=22u
XRZ cz vlob vss rppd w=1u l=20u
* 2 pF at vlob: 87 ohm at 914 MHz holds vlob against the LO that the four gate feeds return
* (they cancel in pairs, up to mismatch).
XCBL vlob vss cap_cmim w=36u l=36u

* Estimated wire loads (schematic only).
Cw_pg pg vss 5f
Cw_ng ng vss 5f
Cw_y y vss 5f
.ends bias
