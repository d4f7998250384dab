mixer_iq conv: conversion of the I/Q quads at a baseband DC offset, and their LO at rf at rest
* Two copies of mixer_iq, each with its real neighbours: the rf output loads a cascode (its input
* coupling, gate feed and M1/M2, ld1 fed from vdd through pad, bond wire and L1 = 14 nH, ls1
* through pad and bond wire to ground), and a bias cell (schematic) of its own takes the copy's
* bbcm and gives its vlob and the cascode's vb1. One bias cell for both copies carried the first
* copy's 914 MHz line into the second through vb1 and vlob (the copy at rest then read -87 dBm
* at typical against its own leak of -96 dBm). Every LO and baseband leg is a source through
* 50 ohm, the board's bond wire and pad (benches/lib/board.sp).
*   Xmix: I legs at a DC offset, bbip = 0.3 + a, bbin = 0.3 - a (a = 50 mV), Q legs at 0.3 V:
*         rf carries a 914 MHz line of v_rf = conversion x a.
*   Xmix0: all four legs at 0.3 V: the 914 MHz line at its rf is the LO's own leak through the
*         layout and the switches (LO balance).
* LO: 914 MHz, lo_amp open-circuit peak a leg (benches/lib/drive.sp), loip = cos, loin = -cos,
* loqp = -sin, loqn = sin (as in the front-end benches), its amplitude ramped over 20 ns from
* t_on = 2 ns so that the coupling caps take no step. The line is read on 16 whole LO periods
* (17.5 ns) from 100 ns: the integrals of v(rf) against cos and sin over the window, with the
* window's own mean removed.
* Settling: on the extracted cell at typical, 16-period windows starting from 60 to 250 ns gave
* vrf_over_a 0.62155 to 0.62193 (0.04 % from 100 ns on) and lo_at_rf_dbm -96.37 to -96.27, so
* the gate feeds (tau 41 ns), the cascode's input feed (34 ns) and the L1 tank have settled by
* 100 ns. The short run keeps the three corners on the extracted netlist (50 finger devices a
* copy, dummies included) near 3 CPU-minutes.

.include cells/mixer_iq.sp
.include cells/cascode.sp
.include cells/bias.sp
.include benches/lib/board.sp
.include benches/lib/drive.sp

.param a_off = 0.05
.param bb_cm = 0.3
.param f_lo = 914e6
.param t_on = 2n
.param t_rise = 20n
.func env(x) {min(1, max(0, x/t_rise))}

* Supply and ground ideal at the cells (the mixer draws no supply current; the cascode and bias
* cells decouple their own).
Vdd vdd 0 {vdd}

* ---- bias (schematic), one a copy; the running state as a hint to the operating point (pg one
* PMOS V_SG under vdd, ng one thick-oxide V_GS above vss, sn at vss), as in the sp bench. vb3
* and vb4, the driver's replica outputs, are left open: the driver is not in this bench.
Xbias vdd 0 bbcm vb1 vb3 vb4 vlob bias
Xbias0 vdd 0 bbcm0 vb10 vb30 vb40 vlob0 bias
* The running state of every node of both bias cells' loops, as a hint to the operating point
* (benches/lib/bias_hint.sp; design review F4).
.include benches/lib/bias_hint.sp
.nodeset v(xbias.pg)={hint_pg} v(xbias.ng)={hint_ng} v(xbias.sn)=0 v(xbias.sr)={hint_sr}
+ v(xbias.vrep)={hint_vlob} v(vlob)={hint_vlob} v(xbias.y)={hint_y} v(xbias.a)={hint_a} v(xbias.xo)={hint_xo}
+ v(vb1)={hint_vb1} v(vb3)={hint_vb3} v(vb4)={hint_vb4}
.nodeset v(xbias0.pg)={hint_pg} v(xbias0.ng)={hint_ng} v(xbias0.sn)=0 v(xbias0.sr)={hint_sr}
+ v(xbias0.vrep)={hint_vlob} v(vlob0)={hint_vlob} v(xbias0.y)={hint_y} v(xbias0.a)={hint_a} v(xbias0.xo)={hint_xo}
+ v(vb10)={hint_vb1} v(vb30)={hint_vb3} v(vb40)={hint_vb4}

* ---- LO: four phases, each copy through its own 50 ohm, bond wire and pad.
Blip slip 0 V = {lo_amp}*env(time-{t_on})*cos(2*pi*{f_lo}*(time-{t_on}))
Blin slin 0 V = -{lo_amp}*env(time-{t_on})*cos(2*pi*{f_lo}*(time-{t_on}))
Blqp slqp 0 V = -{lo_amp}*env(time-{t_on})*sin(2*pi*{f_lo}*(time-{t_on}))
Blqn slqn 0 V = {lo_amp}*env(time-{t_on})*sin(2*pi*{f_lo}*(time-{t_on}))

* ---- copy 1: I legs at +-a.
Vbip1 sbip1 0 {bb_cm + a_off}
Vbin1 sbin1 0 {bb_cm - a_off}
Vbq1 sbq1 0 {bb_cm}
Rbip1 sbip1 bbip1_s 50
Rbin1 sbin1 bbin1_s 50
Rbqp1 sbq1 bbqp1_s 50
Rbqn1 sbq1 bbqn1_s 50
Rlip1 slip loip1_s 50
Rlin1 slin loin1_s 50
Rlqp1 slqp loqp1_s 50
Rlqn1 slqn loqn1_s 50
Xw11 bbip1_s bbip1 arb_bondwire
Xw12 bbin1_s bbin1 arb_bondwire
Xw13 bbqp1_s bbqp1 arb_bondwire
Xw14 bbqn1_s bbqn1 arb_bondwire
Xw15 loip1_s loip1 arb_bondwire
Xw16 loin1_s loin1 arb_bondwire
Xw17 loqp1_s loqp1 arb_bondwire
Xw18 loqn1_s loqn1 arb_bondwire
Xp11 bbip1 arb_pad
Xp12 bbin1 arb_pad
Xp13 bbqp1 arb_pad
Xp14 bbqn1 arb_pad
Xp15 loip1 arb_pad
Xp16 loin1 arb_pad
Xp17 loqp1 arb_pad
Xp18 loqn1 arb_pad
Xmix bbip1 bbin1 bbqp1 bbqn1 loip1 loin1 loqp1 loqn1 vlob bbcm rf1 0 mixer_iq
Xcas1 rf1 vb1 ld1a ls1a vdd 0 cascode
Xpd1 ld1a arb_pad
Xwd1 ld1a nl1a arb_bondwire
XL1a nl1a vdd arb_ind lnh={l1_nh}
Xps1 ls1a arb_pad
Xws1 ls1a 0 arb_bondwire

* ---- copy 2: baseband at rest.
Vbb0 sbb0 0 {bb_cm}
Rbip0 sbb0 bbip0_s 50
Rbin0 sbb0 bbin0_s 50
Rbqp0 sbb0 bbqp0_s 50
Rbqn0 sbb0 bbqn0_s 50
Rlip0 slip loip0_s 50
Rlin0 slin loin0_s 50
Rlqp0 slqp loqp0_s 50
Rlqn0 slqn loqn0_s 50
Xw01 bbip0_s bbip0 arb_bondwire
Xw02 bbin0_s bbin0 arb_bondwire
Xw03 bbqp0_s bbqp0 arb_bondwire
Xw04 bbqn0_s bbqn0 arb_bondwire
Xw05 loip0_s loip0 arb_bondwire
Xw06 loin0_s loin0 arb_bondwire
Xw07 loqp0_s loqp0 arb_bondwire
Xw08 loqn0_s loqn0 arb_bondwire
Xp01 bbip0 arb_pad
Xp02 bbin0 arb_pad
Xp03 bbqp0 arb_pad
Xp04 bbqn0 arb_pad
Xp05 loip0 arb_pad
Xp06 loin0 arb_pad
Xp07 loqp0 arb_pad
Xp08 loqn0 arb_pad
Xmix0 bbip0 bbin0 bbqp0 bbqn0 loip0 loin0 loqp0 loqn0 vlob0 bbcm0 rf0 0 mixer_iq
Xcas0 rf0 vb10 ld1b ls1b vdd 0 cascode
Xpd0 ld1b arb_pad
Xwd0 ld1b nl1b arb_bondwire
XL1b nl1b vdd arb_ind lnh={l1_nh}
Xps0 ls1b arb_pad
Xws0 ls1b 0 arb_bondwire

* ---- the 914 MHz line: v(rf) against cos and sin of the LO (measurement only).
Bc1 c1 0 V = v(rf1)*cos(2*pi*{f_lo}*time)
Bs1 s1 0 V = v(rf1)*sin(2*pi*{f_lo}*time)
Bc0 c0 0 V = v(rf0)*cos(2*pi*{f_lo}*time)
Bs0 s0 0 V = v(rf0)*sin(2*pi*{f_lo}*time)
Bcr cr 0 V = cos(2*pi*{f_lo}*time)
Bsr sr 0 V = sin(2*pi*{f_lo}*time)

.save v(rf1) v(rf0) v(c1) v(s1) v(c0) v(s0) v(cr) v(sr) v(vlob) v(vlob0)

.control
* The window: 16 whole LO periods from 100 ns (the .params above are not seen here).
let a_off = 0.05
let f_lo = 914e6
let t_win = 100e-9
let tw = 16/f_lo
let t_end = t_win + tw
tran 10p $&t_end 0 20p
meas tran m1 avg v(rf1) from=$&t_win to=$&t_end
meas tran m0 avg v(rf0) from=$&t_win to=$&t_end
meas tran ic1 integ v(c1) from=$&t_win to=$&t_end
meas tran is1 integ v(s1) from=$&t_win to=$&t_end
meas tran ic0 integ v(c0) from=$&t_win to=$&t_end
meas tran is0 integ v(s0) from=$&t_win to=$&t_end
meas tran icr integ v(cr) from=$&t_win to=$&t_end
meas tran isr integ v(sr) from=$&t_win to=$&t_end
meas tran vlob_v avg v(vlob) from=$&t_win to=$&t_end
meas tran vlob0_v avg v(vlob0) from=$&t_win to=$&t_end
* Phasors over the window (peak volts), with the window's mean taken out on the same time grid.
let pc1 = 2*(ic1 - m1*icr)/tw
let ps1 = 2*(is1 - m1*isr)/tw
let pc0 = 2*(ic0 - m0*icr)/tw
let ps0 = 2*(is0 - m0*isr)/tw
let v1 = sqrt(pc1^2 + ps1^2)
let v0 = sqrt(pc0^2 + ps0^2)
let vrf_over_a = v1/a_off
* The operating point of the two self-biased bias cells can fail (at slow_cold ngspice falls
* back to a transient operating point); the figure stands only if both cells are in their
* running state, vlob 0.74 to 0.88 V over the corners, not the zero state (vlob near vss) nor
* the broken start-up's (vlob toward vdd). Otherwise the row reads 0 and fails.
let bias_ok = (vlob_v gt 0.6) and (vlob_v lt 1.0) and (vlob0_v gt 0.6) and (vlob0_v lt 1.0)
if bias_ok eq 0
  echo "FAIL: a bias cell is not in its running state (vlob $&vlob_v V, $&vlob0_v V)"
  let vrf_over_a = 0
end
* The first copy's line less the LO leak of the copy at rest: the conversion alone.
let vrf_net_over_a = sqrt((pc1 - pc0)^2 + (ps1 - ps0)^2)/a_off
let lo_at_rf_dbm = 10*log10(v0^2/(2*50)/1e-3)
echo "vrf_over_a = $&vrf_over_a"
echo "vrf_net_over_a = $&vrf_net_over_a"
echo "lo_at_rf_dbm = $&lo_at_rf_dbm"
echo "vlob_v = $&vlob_v"
echo "vlob0_v = $&vlob0_v"
.endc

.end
