arbtx915 gain: small-signal conversion gain at 916 MHz
* From the operating point, baseband at P_av = -30 dBm (10 mV a leg) and the LO; 100 ns settle and
* a coherent 500 ns window. The post-run measurement prints gain_db (916 MHz, or the wanted line
* of a row's own channel, into 50 ohm over the available power of the four baseband legs) and
* the per-stage figures of design review R1: the mixer's v_rf/a, the cascode's gain rf -> ld1,
* the driver's ld1 -> antenna. 100 ns of settling gives every gain row within 0.001 dB of 200 ns
* (all corners, band edges and L1 cases; signoff sim of this bench on 9fb382e), for 6/7 the time.
.include cells/arbtx915.sp
.include benches/lib/board.sp
.include benches/lib/drive.sp
.param a_leg = {a_ss}
.param t_on = 0
.param v_start = {vdd}
.param t_ramp = 1n
.include benches/lib/channel.sp
.include benches/lib/frontend.sp
* The drawn top's wiring between the leaves (the top is simulated as its schematic here).
.include benches/lib/top_wires.sp
Xwires xdut.rf ld1 xdut.vb1 xdut.vb3 xdut.vb4 xdut.vlob xdut.bbcm vss top_wires
* The running state of the bias loops' nodes, as a hint to the operating point
* (benches/lib/bias_hint.sp; design review F4).
.include benches/lib/bias_hint.sp
.nodeset v(xdut.xbias.pg)={hint_pg} v(xdut.xbias.ng)={hint_ng} v(xdut.xbias.sn)=0
+ v(xdut.xbias.sr)={hint_sr} v(xdut.xbias.vrep)={hint_vlob} v(xdut.vlob)={hint_vlob}
+ v(xdut.xbias.y)={hint_y} v(xdut.xbias.a)={hint_a} v(xdut.xbias.xo)={hint_xo}
+ v(xdut.vb1)={hint_vb1} v(xdut.vb3)={hint_vb3} v(xdut.vb4)={hint_vb4}
.save v(ant) v(arec) v(xdut.rf) v(ld1) v(xdut.xdrv.g3) v(lout) v(xdut.xbias.sr) v(vss) v(slip)
+ v(chan_lo) v(chan_bb)
.control
set filetype=binary
tran 40p 600n 0 40p
* the LO leg's open-circuit peak as the circuit has it (lo_amp, or a row's at)
meas tran lo_amp_v max v(slip) from=100n to=600n
write gain.raw v(ant) v(arec) v(xdut.rf) v(ld1) v(xdut.xdrv.g3) v(lout) v(xdut.xbias.sr) v(vss) v(chan_lo) v(chan_bb)
.endc
.end
