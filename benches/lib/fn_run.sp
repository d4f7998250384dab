* arbtx915 fn bench body: the circuit, the drive and the control block that benches/fn.sp
* (extracted leaves under the schematic top) and benches/fn_core.sp (the extracted top)
* share; each deck adds its title and what differs.
.include cells/arbtx915.sp
.include benches/lib/board.sp
.include benches/lib/drive.sp
.param a_leg = {a_0dbm}
.param t_on = 1000n
.param v_start = 0
.param t_ramp = 200n
.include benches/lib/channel.sp
.include benches/lib/frontend.sp
.save v(ant) v(arec) v(xdut.vlob) i(vsup) v(xdut.xbias.sr) v(vss)
.control
set filetype=binary
tran 40p 1700n 0 40p
meas tran vlob_lo_start_v find v(xdut.vlob) at=1000n
meas tran vlob_window_v avg v(xdut.vlob) from=1200n to=1700n
let vlob_shift_pct = 100*abs(vlob_window_v - vlob_lo_start_v)/vlob_lo_start_v
echo "vlob_shift_pct = $&vlob_shift_pct"
* the current drawn from the supply (vsup's branch current is negative)
let idd = -i(vsup)
meas tran idd_drive_a avg idd from=1200n to=1700n
let idd_drive_ma = 1000*idd_drive_a
echo "idd_drive_ma = $&idd_drive_ma"
write fn.raw v(ant) v(arec) v(xdut.xbias.sr) v(vss)
.endc
