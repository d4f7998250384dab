arbtx915 iq: quiescent supply current, LO running, no baseband
* From the operating point, the LO on and the baseband at its 0.3 V DC; the supply current is
* averaged over 200-400 ns, after the bias feeds (tau <= 80 ns) have settled. Taken from a
* transient: a failed operating point would otherwise pass unseen (class-AB stages rectify the
* LO feed-through, which a DC solution would not show).
.include cells/arbtx915.sp
.include benches/lib/board.sp
.include benches/lib/drive.sp
.param a_leg = 0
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
.save i(vsup)
.control
tran 40p 400n 0 40p
meas tran isup_avg_a avg i(vsup) from=200n to=400n
let idd_ma = -1000*isup_avg_a
echo "idd_ma = $&idd_ma"
.endc
.end
