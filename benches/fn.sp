arbtx915 fn: the whole front end from power-up, at the 0 dBm drive
* The supply ramps from zero over 200 ns (a transient from zero with uic: every node and
* capacitor starts at 0 V) with LO and baseband off; the bias settles until 1000 ns (at
* slow_cold the beta multiplier starts about 250 ns after the ramp and vlob, with the gate feeds,
* settles 250 ns later)
* (vlob is printed at LO start and as its mean over the window, one whole period of the 2 MHz
* tone, which vlob follows through bbcm by design: the two agree within 1 %, design review R11);
* then LO and baseband run, 200 ns settle and a coherent 500 ns window is written.
* The post-run measurement prints the 916 MHz line's margin over every other line from 900 to
* 932 MHz (fn.wanted_margin_db) and the output lines.
.include cells/arbtx915.sp
.include benches/lib/board.sp
.include benches/lib/drive.sp
.param a_leg = {a_0dbm}
.param lo_amp = 0.35
.param t_on = 1000n
.param v_start = 0
.param t_ramp = 200n
.include benches/lib/channel.sp
.include benches/lib/frontend.sp
.save v(ant) v(arec) v(xdut.vlob) i(vsup) v(xdut.xbias.sr)
.control
set filetype=binary
tran 40p 1700n 0 40p uic
meas tran vlob_lo_start_v find v(xdut.vlob) at=1000n
meas tran vlob_window_v avg v(xdut.vlob) from=1200n to=1700n
let vlob_shift_pct = 100*abs(vlob_window_v - vlob_lo_start_v)/vlob_lo_start_v
echo "vlob_shift_pct = $&vlob_shift_pct"
meas tran idd_drive_a avg i(vsup) from=1200n to=1700n
let idd_drive_ma = -1000*idd_drive_a
echo "idd_drive_ma = $&idd_drive_ma"
write fn.raw v(ant) v(arec) v(xdut.xbias.sr)
.endc
.end
