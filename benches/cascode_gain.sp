arbtx915 cascode_gain: voltage gain of the cascode stage, rf -> ld1, at 916 MHz
* Small-signal AC from the operating point. The cascode is driven at rf from a 50 ohm port
* behind the mixer's output impedance (25 ohm, from a 0.3 V source at DC: the mixer's common
* mode). ld1 carries its real load: the pad, bond wire and L1 to the supply (board harness),
* the driver with its own board parts (L2, L3, the antenna's 50 ohm), and the bias cell, which
* biases both stages. Prints gain_db = 20 log10 |v(ld1)/v(rf)|, the cascode's Gm1 Z_T.
.include cells/cascode.sp
.include cells/driver.sp
.include cells/bias.sp
.include benches/lib/board.sp

Vsup vsup 0 {vdd}

* Baseband common mode for the bias cell's bbcm input: 0.3 V through 50 ohm.
Vbbcm sbbcm 0 0.3
Rbbcm sbbcm bbcm 50

Xcas rf vb1 ld1 ls1 vdd vss cascode
Xdrv ld1 vb3 vb4 ld2 ls2 lout rfout vdd vss driver
Xbias vdd vss bbcm vb1 vb3 vb4 vlob bias
* The drawn top's wiring between the leaves (benches/lib/top_wires.sp).
.include benches/lib/top_wires.sp
Xwires rf ld1 vb1 vb3 vb4 vlob bbcm vss top_wires

* Board harness; the mixer's baseband and LO pads end in 50 ohm at rest.
Xbrd bbip_s bbin_s bbqp_s bbqn_s loip_s loin_s loqp_s loqn_s vsup ant
+ bbip bbin bbqp bbqn loip loin loqp loqn vdd vss ld1 ld2 lout rfout ls1 ls2 board
Rs1 bbip_s 0 50
Rs2 bbin_s 0 50
Rs3 bbqp_s 0 50
Rs4 bbqn_s 0 50
Rs5 loip_s 0 50
Rs6 loin_s 0 50
Rs7 loqp_s 0 50
Rs8 loqn_s 0 50
* The antenna: 50 ohm.
Rant ant 0 50

* The drive: a 50 ohm port behind the mixer's 25 ohm output, at the mixer's 0.3 V.
Vrf src 0 dc 0.3 ac 1
Rport src mix 50
Rmix mix rf 25

* The running state of every node of the self-biased loops, as a hint to the operating point
* (benches/lib/bias_hint.sp; design review F4).
.include benches/lib/bias_hint.sp
.nodeset v(xbias.pg)={hint_pg} v(xbias.ng)={hint_ng} v(xbias.sn)=0 v(xbias.sr)={hint_sr}
+ v(xbias.vrep)={hint_vlob} v(vlob)={hint_vlob} v(xbias.y)={hint_y} v(xbias.a)={hint_a} v(xbias.xo)={hint_xo}
+ v(vb1)={hint_vb1} v(vb3)={hint_vb3} v(vb4)={hint_vb4}

.control
* A failed operating point silently becomes a transient one: check that the bias runs (77 mV
* across RB at typical, microvolts in the zero state) before the figure is printed.
op
let sr_op = v(xbias.sr)
if sr_op < 0.02
  echo "FAIL: the operating point is not the bias's running state; no gain is printed"
else
  ac lin 1 916meg 916meg
  let gain_db = db(v(ld1)/v(rf))
  echo "gain_db = $&gain_db"
end
.endc

.end
