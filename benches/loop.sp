arbtx915 loop: stability of the vlob buffer, the bias block's one feedback amplifier
* The buffer copies vrep (bbcm plus a switch replica's V_GS) to vlob in unity feedback. An AC
* source on the baseband common mode moves vrep; the closed-loop ratio H = v(vlob)/v(vrep) of a
* unity-feedback buffer is A/(1 + A), so the loop gain is A = H/(1 - H), with the gate feeds, the
* LO coupling caps and the Miller network all in place. The bench prints the loop's unity-gain
* frequency and its phase margin (row vlob_phase_margin), and the closed-loop peaking.
* The operating point is checked to be the running state (v(sr) above 20 mV), as in the startup
* bench.
.include cells/bias.sp
.include benches/lib/board.sp
.include benches/lib/bias_load.sp
.include benches/lib/top_wires.sp

Vsup vsup 0 {vdd}
Vbb bbv 0 DC 0.3 AC 1
Xc vsup bbv su_chip

.options itl1=1000
* The running state of every node of the self-biased loops, as a hint to the operating point
* (benches/lib/bias_hint.sp; design review F4).
.include benches/lib/bias_hint.sp
.nodeset v(xc.xb.pg)={hint_pg} v(xc.xb.ng)={hint_ng} v(xc.xb.sn)=0 v(xc.xb.sr)={hint_sr}
+ v(xc.xb.vrep)={hint_vlob} v(xc.vlob)={hint_vlob} v(xc.xb.y)={hint_y} v(xc.xb.a)={hint_a} v(xc.xb.xo)={hint_xo}
+ v(xc.vb1)={hint_vb1} v(xc.vb3)={hint_vb3} v(xc.vb4)={hint_vb4}

.control
op
let sr_op = v(xc.xb.sr)
if sr_op < 0.02
  echo "FAIL: the operating point did not find the running state"
  let vlob_phase_margin_deg = -999
  echo "vlob_phase_margin_deg = $&vlob_phase_margin_deg"
else
  ac dec 50 1e3 1e9
  let h = v(xc.vlob)/v(xc.xb.vrep)
  let a = h/(1 - h)
  let amag = mag(a)
  let aph = 180*cph(a)/pi
  let hdb = db(h)
  meas ac ugf_hz when amag=1 fall=1
  meas ac ph_at_ugf find aph when amag=1 fall=1
  meas ac peak_db max hdb
  let vlob_ugf_mhz = ugf_hz/1e6
  let vlob_phase_margin_deg = 180 + ph_at_ugf
  let vlob_peaking_db = peak_db
  echo "vlob_ugf_mhz = $&vlob_ugf_mhz"
  echo "vlob_phase_margin_deg = $&vlob_phase_margin_deg"
  echo "vlob_peaking_db = $&vlob_peaking_db"
end
.endc
.end
