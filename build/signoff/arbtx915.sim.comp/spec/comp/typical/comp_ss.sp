arbtx915 comp_ss
.include /work/main/build/signoff/arbtx915.sim.comp/spec/comp/typical/header.spice
.include /work/main/build/signoff/arbtx915.sim.comp/spec/comp/typical/cells.spice
.include /work/main/cells/arbtx915.sp
.include /work/main/benches/lib/board.sp
.param a_leg = 0.01
.param lo_amp = 0.35
.param t_on = 0
.param v_start = {vdd}
.param t_ramp = 1n
.include /work/main/benches/lib/frontend.sp
.options method=gear reltol=1e-4
.save v(ant)
.control
set filetype=binary
tran 1e-11 8e-07 0 1e-11
write comp_ss.raw v(ant)
.endc
.end
