* bias: beta multiplier with a self-disabling start-up, and replicas for both stages and the mixer

.subckt bias vdd vss bbcm vb1 vb3 vb4 vlob
* Beta-multiplier core
* No sg13_lv device may hold two terminals at opposite rails in a steady state. While the core
* is off, pg sits at vdd and ng, vb1, vb3 and vrep near vss, so the mirror, the start-up, the
* core NMOS and its copies, the buffer's input pair and MSW are all sg13_hv.
* 48 um (6 x 8 um) at l 0.5 um, wide for a low V_SG. Mirror outputs use the same 8 um finger.
XMP1 ng pg vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6
XMP2 pg pg vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6
* MN2 is eight times MN1, which puts 111 mV across RB at typical (87 mV at slow_cold). Both
* are sg13_hv, which leaks far less than sg13_lv at V_GS = 0, so only the start-up takes the
* loop out of its zero state.
* 32 um2 at l 2 um, for a small V_T offset against the 111 mV
XMN1 ng ng vss vss sg13_hv_nmos w=16u l=2u ng=2
XMN2 pg ng sr vss sg13_hv_nmos w=128u l=2u ng=16
* 10.4 kohm rppd (w 2 um, l 80 um, 40 squares) sets I_ref, 10.7 uA at typical
XRB sr vss vss rppd w=2u l=80u
* 2 pF (36 x 36 um) holds pg to vdd, so a supply step does not start the mirror by itself
XCPG pg vdd cap_cmim w=36u l=36u

* Start-up, all sg13_hv
* Weak always-on pull-up of sn, 0.3 um at l 20 um
XMPU sn vss vdd vdd sg13_hv_pmos w=0.3u l=20u
* Half of MN1, holds sn at vss once the core runs
XMPD sn ng vss vss sg13_hv_nmos w=8u l=2u
* Pulls pg low while sn is high, which starts the mirror
XMNS pg sn vss vss sg13_hv_nmos w=1u l=0.45u

* vb1, replica of M1
* 58 x 8 um, 9.7 times MP2, for MR1's 107 uA at typical
XMPB1 vb1 pg vdd vdd sg13_hv_pmos w=464u l=0.5u ng=58
* Four of M1's own 5 um fingers at l 0.13 um, 1:12 of M1
* One finger would hold a V_T offset of 4.5 mV (sigma), which near weak inversion moves M1's
* current by 13 %. Four fingers halve it.
XMR1 xr1 vb1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* Four of M2's 10 um fingers, gate at vdd, hold MR1's drain at M1's drain voltage
* Keep it at M2's current density, because at l 0.13 um DIBL makes the M1 to MR1 ratio
* follow V_DS.
XMR2 vb1 vdd xr1 vss sg13_hv_nmos w=40u l=0.45u ng=4
* 2 pF (36 x 36 um), 87 ohm at 916 MHz against the cascode's 3 kohm gate feed
XCB1 vb1 vss cap_cmim w=36u l=36u

* vb3, replica of M3
* 33 x 8 um, 5.5 times MP2, for MR3's 67 uA at typical
XMPB3 vb3 pg vdd vdd sg13_hv_pmos w=264u l=0.5u ng=33
* Three of M3's own 10 um fingers at l 0.45 um, 1:20 of M3
XMR3 vb3 vb3 vss vss sg13_hv_nmos w=30u l=0.45u ng=3
* 2 pF (36 x 36 um), 87 ohm at 916 MHz against the driver's 8 kohm gate feed
XCB3 vb3 vss cap_cmim w=36u l=36u

* vb4, replica of M4
* MR4 hangs from vdd, where M4's source ld2 sits through L2. vb4's 10 pF to vdd is in the
* driver.
* 4 x 10 um at l 2 um, 2.5 times MN1
XMNB4 vb4 ng vss vss sg13_hv_nmos w=40u l=2u ng=4
* 4 x 6.25 um at l 0.4 um, 1:48 of M4 by width
XMR4 vb4 vb4 vdd vdd sg13_hv_pmos w=25u l=0.4u ng=4

* vlob reference
* Half of MP2, 5 % wider for its lower V_SD
XMPRL vrep pg vdd vdd sg13_hv_pmos w=25.2u l=0.5u ng=3
* Switch replica, 1.5 um at l 0.13 um, source at bbcm, so vrep is bbcm plus a switch's V_GS
XMRL vrep vrep bbcm vss sg13_lv_nmos w=1.5u l=0.13u
* Half of MN1, takes the replica's current back out of the bbcm sense node
XMNCM bbcm ng vss vss sg13_hv_nmos w=8u l=2u
* 0.15 pF (10 x 10 um), a pole near 100 MHz with the replica's 1/gm, keeps LO pick-up off the
* buffer's input
XCRL vrep vss cap_cmim w=10u l=10u
*
* vlob buffer, input stage
* The pair is sg13_hv because a and y rise to vdd while the tail is off. vlob drives the diode
* side and vrep the output side, which makes the loop through MO negative.
* Tail, half of MN1
XMAT ta ng vss vss sg13_hv_nmos w=8u l=2u
* 20 um at l 1 um, weak inversion for the least V_GS and the most tail headroom
XMA1 a vlob ta vss sg13_hv_nmos w=20u l=1u ng=2
XMA2 y vrep ta vss sg13_hv_nmos w=20u l=1u ng=2
* 4 um at l 0.5 um, wide and short for a low V_SG, which leaves the pair its V_DS
XMA3 a a vdd vdd sg13_lv_pmos w=4u l=0.5u
XMA4 y a vdd vdd sg13_lv_pmos w=4u l=0.5u
*
* vlob buffer, output stage
* Twelve times MA3. Its gm against the 18 pF on vlob (CBL and the mixer's four LO caps behind
* their feeds) sets the second pole. It sources far more than MS sinks while vlob is low, which
* charges the LO caps quickly at power-up.
XMO xo y vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
* sg13_hv series switch, gate at vss, well on its source, keeps MO's drain off vss while vlob
* is low. It holds only through a power-up, because its leakage takes xo lower over tens of
* microseconds.
XMSW vlob vss xo xo sg13_hv_pmos w=40u l=0.4u ng=4
* Three times MN1
XMS vlob ng vss vss sg13_hv_nmos w=48u l=2u ng=6
*
* Miller compensation
* 1.35 pF (30 x 30 um) with 5.2 kohm (w 1 um, l 20 um) against the right-half-plane zero
XCC y cz cap_cmim w=30u l=30u
XRZ cz vlob vss rppd w=1u l=20u
*
* vlob decoupling
* 2 pF (36 x 36 um), 87 ohm at 914 MHz, holds vlob against the LO that the four gate feeds
* return (they cancel in pairs, up to mismatch)
XCBL vlob vss cap_cmim w=36u l=36u

.ends bias
