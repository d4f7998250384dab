* arbtx915 sp bench: driver alone and both stages, two-port S-parameters
* S-parameters of the driver alone and of both stages (cascode + driver)
* (architecture, section 6). Two two-ports, written as Touchstone into the run folder:
*   chain.s2p   port 1 at the cascode's input rf, port 2 at the antenna node
*   driver.s2p  port 1 at the driver's input ld1 (cascode output and L1 present, the cascode's
*               input terminated in 50 ohm), port 2 at the antenna node
* Both from the operating point with the real bias cell and the board harness, 0.1 to 5 GHz in
* 2 MHz steps (902, 916 and 928 MHz are points). The post script reads S22 over 902-928 MHz,
* K and |Delta| over 0.1-5 GHz, and the chain's |S21| at 902, 916 and 928 MHz. Port 1 reaches
* rf or ld1 through a pair of bench selector resistors (1 mohm on, 1 Gohm off) that the control
* block swaps between the two runs.

.include cells/cascode.sp
.include cells/driver.sp
.include cells/bias.sp
.include benches/lib/board.sp

Vsup vsup 0 {vdd}

* Baseband common mode for the bias cell's bbcm input (the mixer's sense network is absent):
* 0.3 V through 50 ohm, as the baseband legs.
Vbbcm sbbcm 0 0.3
Rbbcm sbbcm bbcm 50

Xcas rf vb1 ld1 ls1 vdd vss cascode
Xdrv ld1 vb3 vb4 ld2 ls2 lout rfout vdd vss driver
Xbias vdd vss bbcm vb1 vb3 vb4 vlob bias
* The drawn top's wiring between the leaves (benches/lib/top_wires.sp).
.include benches/lib/top_wires.sp
Xwires rf ld1 vb1 vb3 vb4 vlob bbcm vss top_wires

* Board harness; its baseband and LO sides end in 50 ohm (sources at rest).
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

* Port 1 (50 ohm) behind a DC block, reaching rf (chain) or ld1 (driver) through the selectors.
V1 p1s 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1s p1 1u
Rsel_rf p1 rf 1m
Rsel_ld1 p1 ld1 1G
* The cascode's input, terminated in 50 ohm behind a DC block while port 1 sits at ld1.
Rterm_rf rf tr 1G
Cterm_rf tr 0 1u
* Port 2: the 50 ohm antenna (the rfout bond wire is in the board harness; ant is at 0 V DC).
V2 ant 0 dc 0 ac 0 portnum 2 z0 50

* The running state of every node of the self-biased loops, as a hint to the operating point
* (benches/lib/bias_hint.sp; design review F4).
.include benches/lib/bias_hint.sp
.nodeset v(xbias.pg)={hint_pg} v(xbias.ng)={hint_ng} v(xbias.sn)=0 v(xbias.sr)={hint_sr}
+ v(xbias.vrep)={hint_vlob} v(vlob)={hint_vlob} v(xbias.y)={hint_y} v(xbias.a)={hint_a} v(xbias.xo)={hint_xo}
+ v(vb1)={hint_vb1} v(vb3)={hint_vb3} v(vb4)={hint_vb4}

.csparam Rbase=50

.control
set wr_singlescale
* A failed operating point silently becomes a transient one (at slow_cold it does, and lands
* on the running state): check that the bias runs (77 mV across RB at typical, microvolts in
* the zero state) before any two-port is written; without the files the post-run measurement
* fails.
op
let sr_op = v(xbias.sr)
if sr_op < 0.02
  echo "FAIL: the operating point is not the bias's running state; no two-port is written"
else
  sp lin 2451 100meg 5g
  wrs2p chain.s2p
  alter Rsel_rf 1G
  alter Rsel_ld1 1m
  alter Rterm_rf 50
  sp lin 2451 100meg 5g
  wrs2p driver.s2p
  echo "sp: chain.s2p and driver.s2p written"
end
.endc

.end
