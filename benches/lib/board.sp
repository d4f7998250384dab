* arbtx915 board harness: the off-chip parts and the package, one subcircuit that every
* bench instantiates (architecture, section 4). Sources and the 50 ohm antenna load are the
* benches'; everything between them and the chip's pads is here.
*
* Every inductor, bond wire included, is a lumped L with series R = 2*pi*916 MHz*L/30 (Q = 30 at
* the carrier; Q rises above it, which makes the stability check harder). Pad capacitance is an
* estimate (80 fF to ground) until the drawn core is extracted: the kit's bond-pad model is an
* empty placeholder.
*
* Ports, source side: bb*_s and lo*_s are the 50 ohm sources' ends, vsup the board supply,
* ant the antenna (50 ohm load) node. Chip side: the pads of the top cell arbtx915.
* Board ground is node 0.

* Off-chip inductors (design values; their reasons beside them).
* L1 resonates ld1 (cascode drain, C1, the driver's coupled input). ld1's loaded Q is 14-18 and
* its resonance moves by 4 % from slow_cold to fast_hot, so L1 puts the gain's least points level
* (928 MHz at slow_cold, 902 MHz at every corner) rather than centring typical: 13.2 nH resonates
* ld1 at 912, 932 and 952 MHz at slow_cold, typical and fast_hot (sp bench, extracted). 14 nH
* left 9.6 dB at 928 MHz, slow_cold, and about 7 dB with a 5 % high part.
.param l1_nh = 13.2
* L2 resonates the driver's fold node ld2.
.param l2_nh = 14
* L3 shunt arm of the high-pass L match that lifts 50 ohm to about 180 ohm at lout; a 2 % part,
* as S22 moves by about 0.6 dB a percent of L3 at the band's edges (fast_hot, sp bench). The two
* harmonic traps beside it are capacitive at 916 MHz (-j170 and -j107 ohm), so L3 is 6.8 nH, not
* 15.4 nH: with its bond wire the shunt at lout is +j102 ohm at the carrier (+j94 before), which
* keeps lout near 100 ohm in all (97 + j0 against 101 + j8 ohm, linear network estimate).
.param l3_nh = 6.8
* Harmonic traps at lout (board side of its bond wire), series L-C to ground: each resonates
* with the lout bond wire near a harmonic of the carrier, so lout is shorted there and the
* class-AB stages' current pulses do not reach the antenna through the high-pass match.
* Small L with large C: the notch is wide (1804-1856 and 2706-2784 MHz, the harmonics of the
* 902-928 MHz band) and a +-0.05 pF part tolerance moves it by 3.1 % (2nd) and 1.7 % (3rd).
*   2nd harmonic: 8.2 nH + 0.8 pF (series resonance with the 1 nH bond wire: 1.86 GHz)
*   3rd harmonic: 1.5 nH + 1.5 pF (with the bond wire alone: 2.60 GHz; with L3 and the 2nd
*   trap inductive beside it, the null at lout falls at about 2.76 GHz, the 2nd at 1.84 GHz)
.param lt2_nh = 8.2
.param ct2_pf = 0.8
.param lt3_nh = 1.5
.param ct3_pf = 1.5
* Series resistance of an off-chip C0G capacitor (ESR) at these frequencies.
.param resr = 0.2
* Bond-wire series resistance for Q = 30 at 916 MHz, per nH.
.param rq_per_nh = '2*3.14159265*916e6*1e-9/30'

* Part tolerance: each off-chip inductor's deviation from its design value, and the off-chip
* inductors' Q at 916 MHz. A row's at = {l1_dev = [-0.05, 0.05]} runs L1 at +-5 %. The at
* values reach the plain decks, as signoff repeats them after the deck; the command benches
* write their own decks after signoff's header, where these lines win, so they run nominal.
.param l1_dev = 0
.param l2_dev = 0
.param l3_dev = 0
.param lt2_dev = 0
.param lt3_dev = 0
.param q_ind = 30
.param rq_ind_per_nh = '2*3.14159265*916e6*1e-9/q_ind'

* Bond wire: 1 nH, Q = 30.
.subckt arb_bondwire a b
Lbw a m 1n
Rbw m b {rq_per_nh}
.ends arb_bondwire

* Pad: 80 fF to board ground (estimate).
.subckt arb_pad p
Cpad p 0 80f
.ends arb_pad

* Off-chip inductor with Q = q_ind at 916 MHz.
.subckt arb_ind a b lnh=10
Lx a m {lnh*1n}
Rx m b {lnh*rq_ind_per_nh}
.ends arb_ind

.subckt board bbip_s bbin_s bbqp_s bbqn_s loip_s loin_s loqp_s loqn_s vsup ant
+ bbip bbin bbqp bbqn loip loin loqp loqn vdd vss ld1 ld2 lout rfout ls1 ls2

* Supply: board decoupling 100 nF with 0.1 ohm at the supply, two bond wires to the vdd pad.
Cdec vsup ndec 100n
Rdec ndec 0 0.1
Xbwv1 vsup vdd arb_bondwire
Xbwv2 vsup vdd arb_bondwire
Xpvdd vdd arb_pad
* Ground: four bond wires from the vss pad to board ground.
Xbwg1 vss 0 arb_bondwire
Xbwg2 vss 0 arb_bondwire
Xbwg3 vss 0 arb_bondwire
Xbwg4 vss 0 arb_bondwire
Xpvss vss arb_pad

* Baseband and LO inputs: bond wire and pad each.
Xbw1 bbip_s bbip arb_bondwire
Xbw2 bbin_s bbin arb_bondwire
Xbw3 bbqp_s bbqp arb_bondwire
Xbw4 bbqn_s bbqn arb_bondwire
Xbw5 loip_s loip arb_bondwire
Xbw6 loin_s loin arb_bondwire
Xbw7 loqp_s loqp arb_bondwire
Xbw8 loqn_s loqn arb_bondwire
Xp1 bbip arb_pad
Xp2 bbin arb_pad
Xp3 bbqp arb_pad
Xp4 bbqn arb_pad
Xp5 loip arb_pad
Xp6 loin arb_pad
Xp7 loqp arb_pad
Xp8 loqn arb_pad

* ld1: pad, bond wire, L1 to the board supply.
Xpld1 ld1 arb_pad
Xbwl1 ld1 nl1 arb_bondwire
XL1 nl1 vsup arb_ind lnh={l1_nh*(1+l1_dev)}
* ld2 (fold node): pad, bond wire, L2 to the board supply.
Xpld2 ld2 arb_pad
Xbwl2 ld2 nl2 arb_bondwire
XL2 nl2 vsup arb_ind lnh={l2_nh*(1+l2_dev)}
* lout: pad, bond wire, L3 to board ground.
Xplo lout arb_pad
Xbwl3 lout nl3 arb_bondwire
XL3 nl3 0 arb_ind lnh={l3_nh*(1+l3_dev)}
* Traps for the 2nd and 3rd harmonics at lout (their values above).
XLT2 nl3 nt2 arb_ind lnh={lt2_nh*(1+lt2_dev)}
CT2 nt2 nt2r {ct2_pf*1p}
RT2 nt2r 0 {resr}
XLT3 nl3 nt3 arb_ind lnh={lt3_nh*(1+lt3_dev)}
CT3 nt3 nt3r {ct3_pf*1p}
RT3 nt3r 0 {resr}
* rfout: pad, bond wire to the antenna.
Xprf rfout arb_pad
Xbwrf rfout ant arb_bondwire
* Degeneration: one pad and one bond wire (about 1 nH) each to board ground.
Xpls1 ls1 arb_pad
Xbwls1 ls1 0 arb_bondwire
Xpls2 ls2 arb_pad
Xbwls2 ls2 0 arb_bondwire
.ends board
