arbtx915 comp_large
.include /work/main/build/signoff/arbtx915.sim.comp/spec/comp/typical/header.spice
.include /work/main/build/signoff/arbtx915.sim.comp/spec/comp/typical/cells.spice
.include /work/main/cells/arbtx915.sp
.include /work/main/benches/lib/board.sp
.param a_leg = 0.0983948381
.param lo_amp = 0.35
.param t_on = 0
.param v_start = {vdd}
.param t_ramp = 1n
.include /work/main/benches/lib/frontend.sp
.options method=gear reltol=1e-4
.save v(ant) v(xdut.xcas.d1) v(ls1)
.control
set filetype=binary
tran 1e-11 8e-07 0 1e-11
write comp_large.raw v(ant) v(xdut.xcas.d1) v(ls1)
.endc
.end
