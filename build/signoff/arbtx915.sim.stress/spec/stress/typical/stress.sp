arbtx915 stress
.include /work/main/build/signoff/arbtx915.sim.stress/spec/stress/typical/header.spice
.include /work/main/build/signoff/arbtx915.sim.stress/spec/stress/typical/cells.spice
.include /work/main/cells/arbtx915.sp
.include /work/main/benches/lib/board.sp
.param a_leg = 0.2
.param lo_amp = 0.35
.param t_on = 700n
.param v_start = 0
.param t_ramp = 200n
.include /work/main/benches/lib/frontend.sp
.options method=gear reltol=1e-4
.save v(bbin) v(bbip) v(bbqn) v(bbqp) v(ld1) v(ld2) v(lout) v(ls1) v(ls2) v(vdd) v(vss) v(xdut.bbcm) v(xdut.rf) v(xdut.vb1) v(xdut.vb3) v(xdut.vb4) v(xdut.vlob) v(xdut.xbias.ng) v(xdut.xbias.pg) v(xdut.xbias.sn) v(xdut.xbias.sr) v(xdut.xcas.d1) v(xdut.xcas.g1) v(xdut.xdrv.g3) v(xdut.xmix.cold) v(xdut.xmix.gin) v(xdut.xmix.gip) v(xdut.xmix.gqn) v(xdut.xmix.gqp)
.control
set filetype=binary
tran 1e-11 1500n 0 1e-11
write stress.raw v(bbin) v(bbip) v(bbqn) v(bbqp) v(ld1) v(ld2) v(lout) v(ls1) v(ls2) v(vdd) v(vss) v(xdut.bbcm) v(xdut.rf) v(xdut.vb1) v(xdut.vb3) v(xdut.vb4) v(xdut.vlob) v(xdut.xbias.ng) v(xdut.xbias.pg) v(xdut.xbias.sn) v(xdut.xbias.sr) v(xdut.xcas.d1) v(xdut.xcas.g1) v(xdut.xdrv.g3) v(xdut.xmix.cold) v(xdut.xmix.gin) v(xdut.xmix.gip) v(xdut.xmix.gqn) v(xdut.xmix.gqp)
.endc
.end
