* startup: the bias block from a supply ramp from zero, at each corner (architecture, section 6)
*
* The bias block with the loads that the chip puts on its outputs, fed through the package:
* two bond wires to vdd, four to vss. The beta-multiplier current is read as the voltage across
* RB (v(sr) = I_ref RB, the same resistor in every analysis).
*   1. An operating point with nodesets on the running state gives the reference, v(sr)_op; it
*      is checked to be that state (v(sr) above 20 mV; the zero state gives microvolts), because
*      a failed operating point silently becomes a transient one.
*   2. Two transients from zero (uic: every capacitor and node at 0 V) of the same circuit, one
*      under a 1 us and one under a 100 us supply ramp (the ramp is altered between them); each
*      is read as the mean of v(sr) over 1 us, 4 us after its ramp has ended (the core settles
*      within 1 us). One circuit for both ramps: under mismatch a second copy would be another
*      draw, with a reference of its own.
* Figures: ratio_fast and ratio_slow (read / reference), ratio_min, the least of the two (row
* startup); sr_*_mv the readings; drift_*_pct the change from the microsecond before, which shows
* that the reading is settled; ibias_ua the block's supply current at the operating point.

.include cells/bias.sp
.include benches/lib/board.sp
.include benches/lib/bias_load.sp
.include benches/lib/top_wires.sp

* The supply: vdd at DC for the operating point, the 1 us ramp from zero for the first transient.
Vsup vsup 0 DC {vdd} PWL(0 0 1u {vdd})
Vbb bbv 0 0.3
Xc vsup bbv su_chip

* At slow_cold the operating point of the self-biased loop needs more than the default 100
* Newton iterations from the nodesets; with fewer, gmin and source stepping fail and the run
* falls back to the zero state (which the check below reports).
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
let sr_op_mv = 1000*sr_op
let ibias_ua = -1e6*i(vsup)
print sr_op_mv ibias_ua
* Each transient makes a new plot: values are carried over as variables.
set sr_ref = $&sr_op
let vdd_dc = @vsup[dc]
set vdd_v = $&vdd_dc
let ratio_min = 0
set ratio_min_v = 0
if sr_op lt 0.02
  echo "FAIL: the operating point did not find the running state; ratio_min is set to 0"
else
* 6 us and 106 us in steps of at most 20 ns; the bias alone runs these in seconds.
* A failed measure keeps its old value: each is set to -1 first and checked afterwards.
  tran 10n 6u 0 20n uic
  let srf = -1
  let srf0 = -1
  meas tran srf avg v(xc.xb.sr) from=5u to=6u
  meas tran srf0 avg v(xc.xb.sr) from=4u to=5u
  set srf_v = $&srf
  set srf0_v = $&srf0
  alter @vsup[pwl] = [ 0 0 100e-6 $vdd_v ]
  tran 10n 106u 0 20n uic
  let srs = -1
  let srs0 = -1
  meas tran srs avg v(xc.xb.sr) from=105u to=106u
  meas tran srs0 avg v(xc.xb.sr) from=104u to=105u
  if ($srf_v lt 0) | ($srf0_v lt 0) | (srs lt 0) | (srs0 lt 0)
    echo "FAIL: a measure found no value; ratio_min is set to 0"
  else
    let sr_fast_mv = 1000*$srf_v
    let sr_slow_mv = 1000*srs
    let drift_fast_pct = 100*($srf_v - $srf0_v)/$sr_ref
    let drift_slow_pct = 100*(srs - srs0)/$sr_ref
    let ratio_fast = $srf_v/$sr_ref
    let ratio_slow = srs/$sr_ref
    print sr_fast_mv sr_slow_mv drift_fast_pct drift_slow_pct
    print ratio_fast ratio_slow
    let ratio_min = ratio_fast
    if ratio_slow lt ratio_fast
      let ratio_min = ratio_slow
    end
  end
end
print ratio_min
.endc
.end
