Design failures
===============

Each failure met while designing, with its cause and its fix. Every figure is a simulation at
the corner named (typical where none is), from the bench named, of the schematic unless the row
says extracted; where no bench is named, from an exploration deck of the whole chain or of the
block alone (not committed). The second table holds the failures met while drawing the core.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First cut: conversion gain 2.3 dB at typical (whole-chain transient at 63 mV a leg), 11.7
       dB short of the plan.
     - The driver's fold node ld2 was not resonated (L2 = 10 nH against about 4 pF at the fold
       node), so M3's signal current went into its capacitance instead of through M4; M3 at
       300 um ran at gm/Id near 10 /V.
     - L2 = 25 nH, M3 widened to 600 um at the same current (gm/Id near 17 /V), L3 = 18 nH,
       R_loss 225 ohm: 12.1 dB (gain bench, typical).
   * - Bias reference current 23.6 uA instead of 10 uA, M1 at 3.3 mA.
     - The beta multiplier's devices run in moderate inversion, where the current falls slower
       than 1/RB; one output mirror was an sg13_hv PMOS driven from the sg13_lv mirror's gate.
     - RB doubled to 8.3 kohm; every output mirror sg13_lv like the core.
   * - fn at typical: vlob at LO start 0.34 V and 0.64 V at the window start (91 % apart): the
       mixer ran under-biased, LO leakage -28 dBc and image -33 dBc.
     - vlob came from a 20 uA diode replica loaded by 2 pF and, through the 10 kohm gate feeds,
       by 16 pF of LO coupling caps: microseconds to settle (design review R11).
     - A two-stage buffer (Miller compensated) copies the replica's vrep to vlob: tau 31-45 ns,
       phase margin 71 degrees (loop bench); fn at slow_cold then reads vlob 0.888 V at LO start.
   * - M1 idled at 1.57 mA instead of 1.2 mA.
     - The single-finger replica ran with its drain at V_GS, M1's fingers at 0.2-0.45 V under M2;
       at l = 0.13 um the current moves 18 % per 0.2 V of V_DS, and narrow fingers carry less.
     - A cascoded replica (an sg13_hv copy of M2 at M2's current density) and a ratio set from
       simulation.
   * - With the start-up device's gate tied to its source, the beta multiplier still started at
       typical and fast_hot.
     - Leakage of an sg13_lv MN2 (7 nA typical, 0.24 uA fast_hot) fed a loop whose gain is 4 at
       tiny currents.
     - The core NMOS and its copies are sg13_hv, which leak a thousand times less; the start-up
       fault now fails at every corner. The thick-oxide reference also holds the stages' gm
       0.3-0.6 dB closer to constant over the corners than an sg13_lv one.
   * - The vlob buffer settled in 250-400 ns with a 5 mV error at slow_cold.
     - Its NMOS input pair ran in triode (0.06 V of V_DS): a gain of 5.
     - A narrow, long input pair with a wide, short PMOS mirror; output stage at 31 uA; Cc
       0.73 pF.
   * - The startup bench's operating point fell to the zero state at slow_cold, and the sp and
       fn benches' operating points fell back to ngspice's transient operating point.
     - Gmin and source stepping of the self-biased loop failed within 100 Newton iterations.
     - itl1 = 1000 in every bench's options, and nodesets on the running state in the startup,
       loop and sp benches; the startup and loop benches check that the running state was found.
   * - Fold-node collapse in the driver: ld2 dipped to 0.21 V at -2.6 dBm out, M3 in triode.
     - M4 at 300 um and 4 uA/um: gm4 7 mS, the fold node at 133 ohm.
     - M4 1200 um at the same current (replica x4): gm4 13 mS, fold node about 65 ohm;
       compression at +2 dBm linear, typical, -0.4 dB (expansion). At 63 mV a leg ld2's low
       point rose from 0.21 to 0.53 V. At the +2 dBm-linear drive it still touches 0.2 V for a
       moment, and the class-AB expansion more than covers M3's brief triode.
   * - ld1 detuned to 943 MHz by the wider M4.
     - The lower fold impedance cut M3's Miller capacitance.
     - Cex2 from 0.29 to 0.43 pF puts ld1 back near 923 MHz.
   * - Tried and rejected: a 2 pF MIM at ld2, and M4 at 2400 um.
     - The MIM at ld2 cost 0.3 dB of gain and raised the expansion to 2.7 dB at slow_cold; the
       2400 um device's drain-to-well capacitance from lout to ld2 cost 0.5 dB of gain.
     - Neither adopted.
   * - Gain at slow_cold 8.4 dB, 0.4 dB over the row, with M1 and M3 at 1.2 and 1.3 mA idle.
     - The beta multiplier's current falls faster with temperature than the stages' gm/Id holds;
       rppd +10 % at the wcs corner.
     - M1 and M3 raised to 1.6 and 1.55 mA (quiescent 4.5 mA of 5), M2 widened to 500 um with
       L1 = 14 nH: gain 10.2 dB at slow_cold (comp bench, small-signal run). M1's extra 0.4 mA
       gave about 1 dB at slow_cold and M3's extra 0.25 mA about 0.6 dB at every corner.
   * - stress_lv 1.42-1.57 V (switch gate to bulk) in the first whole run.
     - The bench's LO sources were sines that held their phase value before t_on (-0.35 V on
       loin) and started at their crest: through the 4 pF coupling caps the gates rose 0.35 V past
       their steady peak for a feed time constant.
     - The bench's LO and baseband now sit at 0 V and at the common mode until t_on and rise over
       20 ns; stress_lv 1.24 V at slow_cold.
   * - Compression 1.6 dB at +2 dBm linear output (comp bench, typical, first cut).
     - The fold node ld2 swung from 0.2 V to 1.8 V: M3 reached triode at its current peaks.
     - The wider M4 above.
   * - Rail rule (design review R8) broken in the mirrors' off state: at the end of a 200 ns
       supply ramp at fast_hot, before the core starts, the sg13_lv PMOS XMPRL held 1.297 V
       drain to source (stress bench), 23 mV under the limit; without a start-up that state is
       steady.
     - pg sits at vdd while the core is off, so every sg13_lv PMOS mirror output with its drain
       near vss spans the rails.
     - The PMOS mirror and the buffer's input pair are sg13_hv, and an sg13_hv series device
       (gate at vss) keeps MO's drain off vss; stress_lv 1.11 V at fast_hot, and the worst sg13_lv
       device is a mixer switch (gate to bulk, operating swing). The bias cell's own sg13_lv
       devices (MR1, MRL, MA3, MA4, MO) hold at most 0.48-0.70 V over the corners with the
       start-up open after a 200 ns ramp, and 0.89 V in operation (MRL drain to bulk,
       slow_cold). The series device drops 25-40 mV in operation. RB went to 7.2 kohm for MP1's
       lower V_SD in the sg13_hv mirror (0.44 V against MP2's 0.65 V at typical), which keeps
       vb1, vb3 and vb4 within 0.5 mV of their values with the sg13_lv mirror.
   * - With the sg13_hv pair the vlob buffer's loop became too fast at fast_hot (tau 21 ns, at
       the 20 ns edge of the feed rule).
     - A weak-inversion pair has more gm for the same current (1.8 times that of the narrow,
       long pair).
     - Miller capacitor 0.73 to 1.35 pF: unity gain at 2.8-4.8 MHz, phase margin 72-74
       degrees. After a step of bbcm, vlob reaches 63 % in 33-58 ns with 6 % overshoot.
   * - The startup bench's operating point failed at slow_cold after the sg13_hv mirror, and
       fell back to the zero state.
     - Two powered copies of the self-biased loop at -40 C defeat gmin and source stepping;
       more nodesets made the matrix singular.
     - The operating point solves the 1 us copy alone (the 100 us copy's source is 0 V at DC);
       the sp bench checks that its operating point is the running state before writing any
       two-port, and the front-end benches refuse a run whose bias sits in the zero state.
   * - Tried and dropped: holding vlob at vss while the core is off.
     - With the Miller capacitor on vlob the pull-down dragged y down and put 1.0-1.1 V on MO
       and MA4; moving the capacitor slowed power-up settling at slow_cold past 1000 ns.
     - Not adopted; the series device's gate stays at vss.

Failures met while drawing and extracting the core (2026-12-20):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The supply-decoupling rppd of the cascode and the driver (w 10 um, l 0.2 um, drawn as
       "5 ohm") could not be drawn: the kit's rppd takes l >= 0.5 um.
     - The schematic used an l under the PCell's minimum; with the kit's contact ends that
       resistor simulated as 12.2 ohm, not 5 ohm.
     - w 16.4 um at l 0.5 um: 12.2 ohm at typical (the value simulated before), 7.9 ohm body and
       4.3 ohm ends by the kit's rppd parameters (the old device had 5.2 and 7 ohm); the
       comments give the 12.2 ohm.
   * - DRC MIM.g on the 82 x 82 um and 116 x 116 um MIMs.
     - One MIM may cover at most 75 x 75 um.
     - Equal units with m = N in the schematics (2 x 58 x 58 um, 4 x 58 x 58 um), the same area
       within 0.06 %.
   * - LVS: "port lacks 1 cap_cmim top plate" and DRC MIM.e, TM1.b at a MIM's TopMetal1 tab.
     - A tab that only meets the MIM's edge leaves the top plate open in the extraction; the
       PCell insets its plate by a size-dependent amount (0.02-0.41 um).
     - Tabs start 1-1.5 um inside the plate.
   * - DRC M1.d-M4.d (minimum metal area) at gate contacts and lone via-stack pads.
     - A one-cut via stack's own pads are about 0.06 um2.
     - Pads of 0.44 x 0.44 um (or 3 x 1 stacks and a Metal1 box) where a stack stands alone.
   * - The mixer's four gate nets unbalanced: gin-gqp coupled 8.5 fF against about 1 fF for the
       other pairs, and loip and loqp 1.2 fF to the cold node (extracted mixer).
     - The LO tracks' own sides ran beside each other and the LO MIMs sat close to the cold
       node's wiring.
     - vss shields beside every LO track and between the links and the baseband exits, the LO
       MIMs 6 um further out: the four gate nets within 1.2 fF of each other.
   * - The mixer's conversion bench read the LO at rf of the copy at rest at -87 dBm instead of
       its own -96 dBm (extracted mixer).
     - The two copies (baseband offset and at rest) shared one bias cell: the offset copy's
       signal reached the other through vb1 and vlob.
     - One bias cell for each copy.
   * - The top cell's first drawing: vlob open in LVS, DRC Slt.c.M3 and M1.b.
     - A stub stopped at the mixer's box edge short of its vlob line 1.5 um inside; a 50 um stub
       merged with the driver's bus past the 30 um slot rule; a stub entering a leaf by a fixed
       0.5 um left a notch against the leaf's own metal.
     - Stubs run inward until they meet the port's metal across their width, at most 25 um
       wide, and touch a leaf only where its port metal meets the edge.
   * - The extracted bias cell's operating point at slow_cold fell to ngspice's transient
       fallback and landed in the zero state (startup bench: ratio_min 0).
     - The self-biased loops and the extraction's floating nodes leave the matrix nearly
       singular at -40 C; the schematic converged only with the estimated wire capacitors.
     - Nodesets on every node of the loops (design review F4) and rshunt = 1e12 ohm in every
       configuration's options: startup at slow_cold 54.645 mV across RB, as the schematic.
   * - startup_mismatch: ratio_min down to 0.86 in the mismatch samples at typical, with every
       sample's core running.
     - The bench read its 100 us ramp on a second copy of the bias block against the first
       copy's reference; under mismatch the copies are two draws, about 5 % apart.
     - One circuit for both ramps: the ramp is altered between two transients, each read
       against the one operating point.
   * - The extracted chain simulated ten times slower than the schematic (gain bench at typical:
       8.5 min against 50 s) and read 19.8 dB of gain against 12.1 dB.
     - The kit's extraction writes one device a finger (398 MOS instead of about 40), and the
       kit's model gives a one-finger device a much smaller gate resistance: M3's input
       conductance at 916 MHz is 0.02 mS finger by finger, 0.64 mS as one 60-finger device and
       0.70 mS in the schematic (AC runs of M3 alone at typical), which unloaded ld1 (cascode
       +27.7 dB against +22.4 dB).
     - Every configuration simulates the extraction with each device's fingers merged into one
       instance (layout/merge_fingers.py; every extracted capacitor kept): gain 14.2 dB at
       typical, 59 s (doc/layout.rst).
   * - With the start-up broken (the planted fault's state) and the LO and full-scale baseband
       on, a mixer switch holds 1.49 V gate to bulk at fast_hot (1.27 V typical, 1.04 V
       slow_cold; stress bench on the schematic in a patched copy).
     - With the bias off, vlob floats and the LO through the gate feeds pumps it to 1.14 V.
     - Not mended. What pumps vlob: MO's gate y follows vlob through the Miller capacitor
       while the buffer's tail is off, so MO stays partly on and sources into vlob, which
       nothing sinks. Attempts on the schematic in a copy (2026-12-20): a 200 kohm rppd bleeder
       from vlob to vss alone gives 1.38 V at fast_hot (MO feeds it); the bleeder with an
       off-state hold on y (an sg13_hv inverter from the start-up node sn driving an sg13_hv
       pull-up) gives 1.09 V, with every operating row held, but puts 1.16 V on MO gate to
       drain once the off state has settled (MSW holds MO's drain off vss only through a
       power-up, and its leakage takes xo to 0.16-0.19 V by 40 us); the hold without the bleeder
       gave 1.12 V (partly checked). Listed in signoff/pending with the attempts.

   * - The model bench's noise run wrote no output: "no data saved for Noise analysis".
     - The deck's .save list named only node voltages, and ngspice keeps nothing of a noise
       analysis outside a .save list.
     - The small-signal deck has no .save line; it writes the total output noise and the
       kit's poly resistors' own vectors, named from the netlist's rppd instances (ngspice's
       per-device noise vectors of the PSP model repeat names, and those of r3_cmc hold spaces,
       so "write all" gives a file no reader can take).
   * - The stages' CW staircase read 2.6 to 4.4 deg of AM-PM, and 0.1 dB of gain under the .ac
       value, at its least level (typical, extracted).
     - With the 40 ps step ceiling of the chain runs, the trapezoidal rule's frequency warping,
       (w h)^2 / 12 = 0.4 % at 916 MHz, detunes the tanks wherever the signal is small enough
       for the error control to take the ceiling.
     - The CW run has a 10 ps ceiling: its least level agrees with .ac within 0.03 dB and
       0.4 deg; the model's small-signal point is the .ac gain itself.
   * - Harmonics at the antenna about -15 dBc at the large drive (first-cut review F1).
     - The output match is a high-pass L section with only C4 and the rfout bond wire after it:
       the path from lout to the antenna is 1.2 and 1.7 dB weaker at the 2nd and 3rd harmonic
       than at the carrier (linear model of the output network).
     - Two series L-C traps from lout (board side of its bond wire) to ground, resonating near
       1.83 and 2.75 GHz, with L3 retuned from 15.4 to 6.8 nH: about -46 dBc each.
   * - lout at 127 fF in all, over the 100 fF layout rule (first-cut review F7).
     - M4's full-length Metal1 drain strips run 0.62 um from its source strips (ld2) and beside
       its gate fingers (vb4) over 1200 um of device width.
     - The drain strips keep only their top 5 um of contacts and Metal1, the diffusion as
       drawn: 83.8 fF; deeper cuts (49-67 fF) cost S22 at fast_hot more for nothing gained.
   * - With the board's harmonic traps the sp bench's operating point at slow_cold failed
       Newton, gmin and source stepping and fell to the transient fallback (signoff's note in
       the CI run of 6f93270); its figures were those of the running state.
     - The self-biased loops' operating point at -40 C is marginal on the extracted cells; two
       more linear branches at lout changed the matrix enough that the nine bias hints no longer
       led Newton in (a larger ESR or the traps' elements in another order did the same).
     - Hints on the replicas' outputs vb1, vb3 and vb4 as well (benches/lib/bias_hint.sp), in
       every deck that carries the stages: the sp bench converges at once at every corner.
   * - The lo bench with 250 ns of settling in place of 300 ns moved lo_leak_dbc by 0.9 dB in
       mismatch samples 6 and 8 (-69.6 and -61.3 dBc; lo bench at typical, extracted, on
       5affbcf), though the nominal transient's residue after 250 ns is -79 dBc.
     - The nominal run has no imbalance, so its residue shows only what the settling adds. In a
       mismatch sample the leakage from the sample's own imbalance is still settling at 250 ns.
     - T_SETTLE_LO stays 300 ns. The bench was made cheaper by its step ceiling and reltol
       instead (12 ps and 5e-4, 59.2 against 87.4 CPU-minutes for the 30 samples).
   * - The driver broke two of the kit's rules that the kit's KLayout deck passed: LU.b (the
       middle 13 um of M3's N+ diffusion over 20 um from a substrate tie) and M5.f (a Metal5 tab
       0.55 um from XCD's bottom plate along 18 um, against 0.6 um). Figures in this row and the
       next are the drawing's geometry (c29a314 and a7f0079), not simulations.
     - Ties only at the ends of M3's 50 um of diffusion; the deck passes a diffusion that a tie
       reaches in part. The tab's end held its via stacks' TopMetal1 pads, which can come no
       closer to XCB4's top plate (TM1.b).
     - A third tie along the driver's bottom edge (every part of M3 within 14.1 um of a tie);
       the tab ends 0.7 um off the plate, with bare TopVia1 cuts in the TopMetal1 run.
   * - LVS of the core: vss shorted to ls2 once the driver's bottom tie was joined to its vss
       port.
     - The top placed its vss column at the centre of the port's Metal1, which the tie stretched
       across M3's 50 um, so the column's tower crossed the ls2 stub.
     - The column stands at the port's label, where it stood before.

Failures met while drawing the gate networks and re-balancing the stages (2026-12-20):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The signed-off gain (13.8 dB at typical) was not the drawn core's: with the sg13_hv
       devices as m copies and the drawn gate networks, the same bias reads 18.3 dB (gain
       bench, extracted, before the re-balance).
     - The finger merge wrote M2, M3 and M4 as one instance each, and the kit's sg13_hv cards
       add their gate-resistance offset rgo once per instance (35 ohm for M3 where its 60
       fingers read 1.2 ohm); the capacitance-only extraction kept no gate wiring at all
       (drawn-core review, case F8).
     - sg13_hv RF devices written as m copies of one finger, each RF device's drawn gate
       network in series with its gate (doc/layout.rst), and the idle currents given back.
   * - The first gate stacks read 1.2 ohm more than their cut count promised.
     - The kit's via-stack PCell draws one TopVia1 (2.2 ohm) whatever its columns and rows.
     - A 2 x 2 grid of Metal5-to-TopMetal1 vias over the Metal1-to-Metal5 array: 1.19 ohm a
       stack.
   * - M1 idled at 0.98 mA instead of 1.3 mA once drawn as 48 fingers of 5 um, with its
       replica at 7.3 um (iq bench and a current probe at typical, extracted).
     - The replica is one wider finger, and narrow fingers carry less current per um, so the
       ratio moved with M1's finger width.
     - The replica back to one 5.9 um finger, set by simulation: M1 1.28 mA.
   * - The model bench refused its CW staircase at typical ("the bias is not running", -0.6 mV
       at RB's top) once the stages had their truer gain.
     - The probe read RB's top against board ground; at full drive the on-chip vss moves by up
       to 0.1 V with the stages' return current through the ground bond wires, while the drop
       across RB stays at 76 +- 4 mV (the same run with vss saved).
     - Every bias probe reads across RB, sr against the on-chip vss.
   * - The startup and loop benches' operating points at slow_cold fell to the transient
       fallback (zero state, startup 0) after the replicas were re-sized.
     - Their hints covered the loops' nodes but not the replicas' outputs, which moved by 8-11
       mV; at -40 C Newton no longer found the running state.
     - Hints on vb1, vb3 and vb4 in those benches too, from the new running state: both converge
       at once at slow_cold, startup 1 in 20 mismatch samples there.
   * - make p1db stopped at slow_cold ("0 lies outside the points' span 0.349 to 5.23"): no
       supply current at 0 dBm and no P1dB there.
     - The sweep started 2 dB under the model's 0 dBm drive, and with the truer gain the
       class-AB stages expand by 1.9 dB at slow_cold, so its first point already gave
       +0.35 dBm.
     - The sweep starts 4 dB under.

Failures met under mismatch, at the band's edges and in the benches (2026-12-21):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - The lo bench's carrier: lo_leak_dbc, the LO line over the record's own wanted line, was
       read wherever the fixed drive put each mismatch sample's wanted line (-1.77 to +1.08
       dBm); the worst sample (10) read -44.91 dBc at +0.80 dBm.
     - Every sample runs at the typical 0 dBm drive, and mismatch moves the chain's gain. The
       LO line moves far less than the wanted line with the drive: sample 10 at its own 0 dBm
       drive reads -43.79 dBm, against -44.11 dBm at the fixed drive.
     - lo_leak_dbc is the LO line in dBm referred to a 0 dBm carrier (sample 10: -44.11 dBc),
       the old ratio printed as lo_leak_own_dbc. In samples 10, 26 and 30 it lies 0.32, 0.13
       and 0.13 dB from the LO line at each sample's own 0 dBm drive, where the old ratio lay
       1.12, 0.48 and 1.90 dB off. The LO line is not free of the drive, though: 2 dB more
       drive moved it by 1.55 dB (sample 1) and 1.59 dB (sample 10). lo bench at typical, 30
       samples, extracted, and its transient at the other drives with the same samples.
   * - The gain at the band's upper edge: 9.6 dB at 928 MHz at slow_cold against 11.6 dB at
       916 MHz (gain bench, extracted), and about 7 dB with L1 5 % high (the sp bench's chain
       gain as a stand-in); S22 -9.6 dB at fast_hot with L3 5 % low (sp bench, extracted). The
       rows judged the gain at 916 MHz alone and the board's parts at their design values.
     - With the drawn gate networks M3's gate lost the card's 35 ohm offset, which had loaded
       ld1: its loaded Q rose to 14-18, and its resonance moves by 4 % between slow_cold and
       fast_hot (889 to 928 MHz at L1 = 14 nH), so the band's upper edge lay on slow_cold's
       skirt. The output match's centre moves from about 905 to 930 MHz between the same
       corners, and L3 moves S22 by about 0.6 dB a percent at the band's edges.
     - L1 = 13.2 nH, which puts the gain's least points level: 13.3 dB at 928 MHz, slow_cold,
       and 10.2 dB there with L1 5 % high. Gain rows at 902 and 928 MHz and rows with each
       inductor at its tolerance; L3 a 2 % part (S22 -11.4 dB at fast_hot with L3 2 % low).
   * - The gain under mismatch at slow_cold: one fixed-seed sample (197) read 7.56 dB against
       the 8 dB row, 11.58 dB nominal; M1's idle current had a sigma of 13 % at slow_cold
       (operating points of 300 samples).
     - The reference had 55 mV across RB at slow_cold, and a V_T offset of its pair or its
       mirror moved that by 8 % (sigma). The replicas were one finger each, and near weak
       inversion a replica's offset moves its stage's current exponentially.
     - MN1 and MN2 at l 2 um with four times the area and MN2 eight times MN1 (87 mV across RB
       at slow_cold); MR1 four of M1's fingers, MR3 three of M3's, their mirror outputs scaled.
       M1's sigma 8.1 % at slow_cold; the gain's mean - 3 sigma over 30 samples in the row
       gain_mismatch_slow_cold.
   * - MR1 at four fingers cut M1's spread by less than the area promised: 10.1 to 7.7 % (the
       replica's own share at slow_cold) for 3.4 times the area.
     - The kit's mismatch model draws one channel-length offset an instance (2 nm sigma,
       whatever the fingers), and at l 0.13 um 2 nm moves the current by about 6 % at
       slow_cold. M1 and MR1 each carry that term whatever their width.
     - Kept at four fingers: more fingers cost mirror current and width for what is left of
       the V_T term. The share is stated in the datasheet's Bias section.

Failures met outside the benches' conditions (extracted core on the board harness, exploration
decks, not committed):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the LO and full-scale baseband running while the supply ramps up from 0 V, a mixer
       switch reaches 1.339 V gate to vss at ss, 1.32 V, -40 C, wcs passives (1 us ramp;
       1.338 V at 0.3 us, 1.336 V at 0.1 us), and 1.330 V at ff, 1.32 V, -40 C (0.1 us ramp),
       against 1.32 V.
     - vlob overshoots as the bias starts, and the LO swing sits on top of it at the switch
       gates.
     - Not mended: the IP has no enable. The datasheet's Pins table asks for the LO off until
       the bias has settled and then a rise over at least 20 ns, as the benches drive it, with
       which the same cases hold the limit at every corner.
   * - With the LO at 0.385 V a leg (10 % over 0.35 V) and steady full-scale drive, a mixer
       switch reads 1.338 V gate to bulk at ss, 1.32 V, -40 C, wcs passives, and 1.314 V at
       slow_cold (1.304 and 1.280 V at 0.35 V).
     - The switch gates sit at vlob and the LO swing adds to it, which leaves the LO's amplitude
       about 16 mV of room.
     - Not mended: the datasheet gives 0.35 V as the LO's largest level. A wider range needs
       a lower vlob, a design change.
   * - Output P1dB under +2 dBm at 1.08 V and 85 C: with ss devices and wcs passives the drive
       for +3 dBm of linear output gives 1.90 dBm, 1.10 dB compressed (ff, bcs: 2.01 dBm, 0.99
       dB).
     - Not isolated in a run. It went unseen because no sign-off corner holds the low supply
       and the heat together (slow_cold is 1.08 V at -40 C, fast_hot 1.32 V at 85 C), and the
       P1dB record and the compression rows run at those corners alone.
     - Not mended: the datasheet says its minimum and maximum hold over the three sign-off
       corners only, and the case stands in the list of open items.
