* bias: self-biased beta multiplier with a start-up that turns itself off, and replica branches
* for the two RF stages and the mixer (architecture, section 3).
* Core: MN2 is four times MN1 with RB in its source; the PMOS mirror MP1/MP2 forces equal
* currents, so I_ref = n V_T ln(4) / RB near weak inversion: the stage currents follow rppd and
* V_T, and the replicas' gm follows 1/RB (constant gm), not mobility.
* Replicas: vb1 is the gate of a 1:64 copy of M1, vb3 of a 1:60 copy of M3, vb4 of a 1:80 copy of
* M4 hung from vdd (M4's source, ld2, sits at vdd through L2), and vlob is bbcm plus the V_GS of
* a switch replica near threshold.
* Rule (design review R8): no sg13_lv device has two terminals at opposite rails in a steady
* state, so the start-up devices, whose states span the rails, are sg13_hv.

.subckt bias vdd vss bbcm vb1 vb3 vb4 vlob
* Core mirror, l = 1 um for output resistance and matching.
XMP1 ng pg vdd vdd sg13_lv_pmos w=4u l=1u
XMP2 pg pg vdd vdd sg13_lv_pmos w=4u l=1u
XMN1 ng ng vss vss sg13_lv_nmos w=4u l=1u
XMN2 pg ng sr vss sg13_lv_nmos w=16u l=1u ng=4
* RB: 4.2 kohm rppd (w 2 um, l 32 um) sets I_ref near 10 uA.
XRB sr vss vss rppd w=2u l=64u
* pg held to vdd by 2 pF: supply steps do not turn the mirror on by themselves, and the zero-
* current state stays put until the start-up acts.
XCPG pg vdd cap_cmim w=36u l=36u

* Start-up (sg13_hv): MPU is a weak always-on pull-up (about 0.3 uA) of sn; MNS pulls pg low while
* sn is high; once the core runs, MPD (a copy of MN1) sinks about 10 uA and pulls sn to vss, and
* MNS is off.
XMPU sn vss vdd vdd sg13_hv_pmos w=0.3u l=20u
XMPD sn ng vss vss sg13_lv_nmos w=4u l=1u
XMNS pg sn vss vss sg13_hv_nmos w=1u l=0.45u

* vb1: 20 uA (MPB1, twice MP2) into a 1:64 replica of M1 (w 2.5 um, l 0.13 um): M1 idles at 1.2 mA.
XMPB1 vb1 pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMR1 vb1 vb1 vss vss sg13_lv_nmos w=2.5u l=0.13u
XCB1 vb1 vss cap_cmim w=58u l=58u
* vb3: 22 uA (MPB3) into a 1:60 replica of M3 (w 10 um, l 0.45 um): M3 idles at 1.3 mA.
XMPB3 vb3 pg vdd vdd sg13_lv_pmos w=8.8u l=1u ng=2
XMR3 vb3 vb3 vss vss sg13_hv_nmos w=10u l=0.45u
XCB3 vb3 vss cap_cmim w=58u l=58u
* vb4: 15 uA (MNB4, a 1.5x copy of MN1) out of a 1:80 replica of M4 (w 3.75 um, l 0.4 um) from vdd.
XMNB4 vb4 ng vss vss sg13_lv_nmos w=6u l=1u
XMR4 vb4 vb4 vdd vdd sg13_hv_pmos w=3.75u l=0.4u
* vlob: 20 uA (MPBL) into a switch replica (w 2 um, l 0.13 um: 10 uA/um, at threshold) whose
* source is bbcm, so vlob = bbcm + V_GS; 2 pF holds vlob against the LO ripple of the gate feeds.
XMPBL vlob pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMRL vlob vlob bbcm vss sg13_lv_nmos w=4u l=0.13u
XCBL vlob vss cap_cmim w=36u l=36u
* Estimated wire loads (schematic only).
Cw_pg pg vss 5f
Cw_ng ng vss 5f
.ends bias
