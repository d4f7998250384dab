arbtx915 idle: stage idle currents from the operating point, for the mismatch spread
* The whole front end from its operating point, LO and baseband off: each stage's idle current
* is read on the DC path that carries it alone (M1 in the ls1 bond wire, M3 in ls2's, M4 in
* the bond wire from lout to L3), and the reference as the voltage across RB. Many fixed-seed
* samples of this short run give the stages' spread under mismatch.
.include cells/arbtx915.sp
.include benches/lib/board.sp
.include benches/lib/drive.sp
.param a_leg = 0
.param lo_amp = 0
.param t_on = 0
.param v_start = {vdd}
.param t_ramp = 1n
.include benches/lib/channel.sp
.include benches/lib/frontend.sp
.include benches/lib/top_wires.sp
Xwires xdut.rf ld1 xdut.vb1 xdut.vb3 xdut.vb4 xdut.vlob xdut.bbcm vss top_wires
.include benches/lib/bias_hint.sp
.nodeset v(xdut.xbias.pg)={hint_pg} v(xdut.xbias.ng)={hint_ng} v(xdut.xbias.sn)=0
+ v(xdut.xbias.sr)={hint_sr} v(xdut.xbias.vrep)={hint_vlob} v(xdut.vlob)={hint_vlob}
+ v(xdut.xbias.y)={hint_y} v(xdut.xbias.a)={hint_a} v(xdut.xbias.xo)={hint_xo}
+ v(xdut.vb1)={hint_vb1} v(xdut.vb3)={hint_vb3} v(xdut.vb4)={hint_vb4}
.control
op
let vrb_mv = 1000*(v(xdut.xbias.sr) - v(vss))
let i_m1_ma = 1000*l.xbrd.xbwls1.lbw#branch
let i_m3_ma = 1000*l.xbrd.xbwls2.lbw#branch
let i_m4_ma = 1000*l.xbrd.xbwl3.lbw#branch
let idd_ma = -1000*i(vsup)
print vrb_mv i_m1_ma i_m3_ma i_m4_ma idd_ma
.endc
.end
