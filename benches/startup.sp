* startup: the bias block from a supply ramp from zero, at each corner (architecture, section 6)
*
* The bias block with the loads that the chip puts on its outputs, fed through the package:
* two bond wires to vdd, four to vss. The beta-multiplier current is read as the voltage across
* RB (v(sr) = I_ref RB, the same resistor in every analysis).
*   1. An operating point with nodesets on the running state gives the reference, v(sr)_op; it is
*      checked to be that state (v(sr) above 20 mV; the zero state gives microvolts), because a
*      failed operating point silently becomes a transient one.
*   2. One transient from zero (uic: every capacitor and node at 0 V) with two copies of the
*      circuit, one under a 1 us and one under a 100 us supply ramp; each is read as the mean of
*      v(sr) over 1 us, 4 us after its ramp has ended (the core settles within 1 us).
* Figures: ratio_fast and ratio_slow (read / reference), ratio_min, the least of the two (row
* startup); sr_*_mv the readings; drift_*_pct the change from the microsecond before, which shows
* that the reading is settled; ibias_ua the block's supply current at the operating point.

.include cells/bias.sp
.include benches/lib/board.sp

* Loads, as the cells present them (cells/mixer_iq.sp, cascode.sp, driver.sp; the top cell's
* 20 fF wire loads). Gate capacitances of the MOS are estimates.
.subckt su_load vdd vss bbcm vb1 vb3 vb4 vlob
* bbcm: the common-mode sense of the I legs, 2 x 2 kohm rppd to the baseband legs at 0.3 V
* (each leg 50 ohm and a bond wire, taken as 25 ohm for the pair): about 1 kohm Thevenin.
XRS1 bbcm bbs vss rppd w=2u l=15u
XRS2 bbcm bbs vss rppd w=2u l=15u
Rbb bbs bbv 25
Vbb bbv 0 0.3
* vlob: four 10 kohm rppd gate feeds, each gate with its 4 pF LO coupling cap to the 50 ohm LO
* leg (taken to ground) and two switch gates (0.15 pF, estimate).
XRG1 vlob gip vss rppd w=1u l=38u
XRG2 vlob gin vss rppd w=1u l=38u
XRG3 vlob gqp vss rppd w=1u l=38u
XRG4 vlob gqn vss rppd w=1u l=38u
XCL1 gip 0 cap_cmim w=52u l=52u
XCL2 gin 0 cap_cmim w=52u l=52u
XCL3 gqp 0 cap_cmim w=52u l=52u
XCL4 gqn 0 cap_cmim w=52u l=52u
Cgi1 gip vss 0.15p
Cgi2 gin vss 0.15p
Cgi3 gqp vss 0.15p
Cgi4 gqn vss 0.15p
* vb1: 3.6 kohm rppd to M1's gate, 10 pF input coupling to rf (taken to ground) and Cex1 1 pF
* plus Cgs1 (0.3 pF, estimate): 11.3 pF.
XRB1 vb1 g1 vss rppd w=1u l=13.5u
XCIN g1 0 cap_cmim w=82u l=82u
XCEX1 g1 vss cap_cmim w=26u l=26u
Cgs1 g1 vss 0.3p
* vb3: 12 kohm rppd to M3's gate, 4.5 pF coupling from ld1 (taken to ground), Cex2 0.3 pF and
* Cgs3 (1.2 pF, estimate): 6 pF.
XRB3 vb3 g3 vss rppd w=1u l=45u
XCC g3 0 cap_cmim w=55u l=55u
XCEX2 g3 vss cap_cmim w=14u l=14u
Cgs3 g3 vss 1.2p
* vb4: the driver's 10 pF decoupling to vdd and M4's gate (0.5 pF, estimate).
XCB4 vb4 vdd cap_cmim w=82u l=82u
Cgs4 vb4 vdd 0.5p
* Estimated wire loads of the top cell: 20 fF a net.
Cw_vb1 vb1 vss 20f
Cw_vb3 vb3 vss 20f
Cw_vb4 vb4 vss 20f
Cw_vlob vlob vss 20f
Cw_bbcm bbcm vss 20f
.ends su_load

* The chip's bias block in its package, from the board supply node vsup.
.subckt su_chip vsup
Xbwv1 vsup vdd arb_bondwire
Xbwv2 vsup vdd arb_bondwire
Xpvdd vdd arb_pad
Xbwg1 vss 0 arb_bondwire
Xbwg2 vss 0 arb_bondwire
Xbwg3 vss 0 arb_bondwire
Xbwg4 vss 0 arb_bondwire
Xpvss vss arb_pad
Xb vdd vss bbcm vb1 vb3 vb4 vlob bias
Xl vdd vss bbcm vb1 vb3 vb4 vlob su_load
.ends su_chip

* Two copies: the operating point takes each source's DC value (vdd); the transient, with uic,
* its ramp from zero.
Vfast vfast 0 DC {vdd} PWL(0 0 1u {vdd})
Vslow vslow 0 DC {vdd} PWL(0 0 100u {vdd})
Xfast vfast su_chip
Xslow vslow su_chip

* At slow_cold the operating point of the self-biased loop needs more than the default 100
* Newton iterations from the nodesets; with fewer, gmin and source stepping fail and the run
* falls back to the zero state (which the check below reports).
.options itl1=1000

* The running state, as a hint to the operating point (pg one PMOS V_SG below vdd, ng one
* thick-oxide NMOS V_GS above vss, sn at vss).
.nodeset v(xfast.xb.pg)={vdd-0.6} v(xfast.xb.ng)=0.75 v(xfast.xb.sn)=0
.nodeset v(xslow.xb.pg)={vdd-0.6} v(xslow.xb.ng)=0.75 v(xslow.xb.sn)=0

.control
op
let sr_op = v(xfast.xb.sr)
let sr_op_mv = 1000*sr_op
let ibias_ua = -1e6*i(vfast)
print sr_op_mv ibias_ua
* The transient makes a new plot: the reference is carried over as a variable.
set sr_ref = $&sr_op
let ratio_min = 0
if sr_op < 0.02
  echo "FAIL: the operating point did not find the running state; ratio_min is set to 0"
else
* 106 us in steps of at most 20 ns (at least 5300 points); the bias alone runs this in seconds.
  tran 10n 106u 0 20n uic
* A failed measure keeps its old value: each is set to -1 first and checked afterwards.
  let srf = -1
  let srf0 = -1
  let srs = -1
  let srs0 = -1
  meas tran srf avg v(xfast.xb.sr) from=5u to=6u
  meas tran srf0 avg v(xfast.xb.sr) from=4u to=5u
  meas tran srs avg v(xslow.xb.sr) from=105u to=106u
  meas tran srs0 avg v(xslow.xb.sr) from=104u to=105u
  if (srf < 0) | (srf0 < 0) | (srs < 0) | (srs0 < 0)
    echo "FAIL: a measure found no value; ratio_min is set to 0"
  else
    let sr_fast_mv = 1000*srf
    let sr_slow_mv = 1000*srs
    let drift_fast_pct = 100*(srf - srf0)/$sr_ref
    let drift_slow_pct = 100*(srs - srs0)/$sr_ref
    let ratio_fast = srf/$sr_ref
    let ratio_slow = srs/$sr_ref
    print sr_fast_mv sr_slow_mv drift_fast_pct drift_slow_pct
    print ratio_fast ratio_slow
    let ratio_min = ratio_fast
    if ratio_slow < ratio_fast
      let ratio_min = ratio_slow
    end
  end
end
print ratio_min
.endc
.end
