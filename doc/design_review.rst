Design review of the plan
=========================

Before any circuit was designed, the plan (the architecture and its budgets) was read by three
independent reviews that had only the specification and the plan. Each hunted one kind of
failure: ordinary operation (O), limits, errors and mode changes (L), budgets (B). They worked by
reading and hand arithmetic, so every number below is an estimate until the named run confirms
it. A second reading of the plan (S) added two cases later. The plan was fixed for each finding;
no requirement was eased.

Severity: high, med(ium), low. "Covered by" names the bench (``signoff sim
signoff/arbtx915.toml BENCH``) or test that shows the case; where a case is not closed yet, the
open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 5 30 21

   * - #
     - Failing case
     - Sev.
     - Fix in the plan
     - Covered by
   * - R1
     - The gain lines summed to 11.5 dB, not the 14 dB stated; at 11.5 dB the drive for 0 dBm
       is 84 mV a leg (106 mV at a 10 dB corner), CIM3 is 6-10 dB worse than budgeted, the LO
       budget gives -28.5 dBc and the corner allowance falls below 8 dB.
     - high
     - Gain restated per stage so that it adds up (-11 + 17.5 + 8 - 0.5 = 14 dB); idle current
       moved to where gain is short; drives re-derived (63 / 79 / 92 mV).
     - gain bench at all three corners, which prints the mixer's v_rf/a, the cascode's gain
       rf to ld1 and the driver's gain ld1 to the antenna beside gain_db.
   * - R2
     - No corner roll-up of the gain: rppd +10 %, ld1 detuning and a 10 ns gate feed together
       put slow_cold at 6.9 dB.
     - med.
     - Corner roll-up line (slow_cold 10.7 dB, keep 1.5 dB over 8 dB); driver gate feed
       tau >= 40 ns; feed R >> X^2/R_source.
     - gain bench at slow_cold and fast_hot.
   * - R3
     - S22 with R_loss = 1.5 R_T and a MIM shunt at lout: -8.2 to -9.9 dB at slow_cold with
       MIM and rppd +10 % and extraction; lout's loaded Q seen from the port is 7.5.
     - high
     - R_loss about 1.0-1.2 R_T (or shunt feedback), loaded Q at lout <= 2, no MIM shunt at
       lout; S22 budget <= -12 dB at slow_cold with 100 fF more at lout.
     - sp bench at every corner (s22_max_db of the driver alone and of both stages).
   * - R4
     - The L1/C1 interstage cannot reach loaded Q <= 3: the driver's degenerated input has a
       series Q of 6-12, so either 7-10 dB is burnt in a shunt or +-10 % MIM detunes ld1 by
       0.7-1.5 dB.
     - high
     - ld1 runs at loaded Q 6-8 with at most 2/3 of its capacitance MIM; detuning budgeted at
       1.5 dB.
     - gain bench at the corners (cap corners move the MIM by +-10 %).
   * - R5
     - Class-AB gain expansion makes the compression figure negative, and a figure that meets a
       lone maximum only by being negative would be refused.
     - high
     - compression_db = G_ss - G_large, signed; negative is expansion; the comp bench lists it as
       printed.
     - measurement tests with a known expanding and a known compressing curve (exact values);
       comp bench at the three corners.
   * - R6
     - CIM3 ignored the 3 LO - BB line at 2740 MHz (-11 dBc at rf), which the class-AB stages
       fold onto 908 MHz with the wanted line's second harmonic: -27 to -34 dBc at slow_cold.
     - high
     - Three-term CIM3 budget; the 2740 MHz line held to <= -35 dBc at each class-AB gate by
       filtering before M1 and M3; targets -34 dBc typical, -31 dBc worst corner.
     - cim3 bench at the three corners, which prints the 2740 MHz line at rf and at M3's gate.
   * - R7
     - Cascode headroom at slow_cold: with M2's gate at 1.08 V and its V_T near 0.8 V at
       -40 C, M1 keeps 0.06-0.19 V of V_DS at class-AB peaks against 0.13-0.16 V of V_DSsat.
     - high
     - vdd - V_GS2(peak) >= V_DSsat1(peak) + 50 mV at slow_cold; M1 near weak inversion; M2
       wide, its ld1 capacitance counted in Z_T; Cex2 no larger than swamping needs.
     - comp bench at slow_cold, which prints M1's least V_DS (m1_vds_min_v).
   * - R8
     - At fast_hot the rail is 1.32 V, the sg13_lv limit itself: an lv device spanning the rails
       in a steady state reads 1.32 V plus bond-wire bounce.
     - high
     - No sg13_lv device has two terminals at opposite rails in a steady state; such devices are
       sg13_hv or get a series device.
     - stress bench at every corner: every terminal pair of every MOS, the worst device and
       pair, and the on-chip vdd - vss peak.
   * - R9
     - A drive computed from a collapsed gain (the planted Q swap) asks for volts a leg and
       crashes the simulator, or gives a coin-toss error; the same unguarded drive sat in comp
       and cim3.
     - med.
     - The model bench sets its large drive from the model's small-signal gain; no bench drives
       above full scale (it exits non-zero saying so); a collapsed wanted line prints the
       small-signal gap.
     - comp, cim3 and the model bench refuse a drive above 0.2 V a leg (measure tests of the
       drive search); the planted fault model_q_swap (loqp and loqn swapped in the top cell)
       fails model_agreement at every corner with the gap printed and no simulator error.
   * - R10
     - Stability was checked only at idle; class-AB doubles the average gm under drive and could
       let a 2-4 GHz oscillation pass every row.
     - med.
     - The comp bench reports the largest line from 0.1 to 5 GHz that is no harmonic of the LO,
       at the large drive with the baseband at a DC offset (first-cut review F2), held by a
       project row to <= -40 dBc.
     - comp bench, row spur, at the three corners.
   * - R11
     - vlob carries the LO coupling caps; from a trickle replica it needs microseconds after
       power-up, so fn and stress would measure an under-biased mixer.
     - med.
     - vlob from a low impedance within the 20-80 ns rule; fn and stress wait for the bias with
       LO and baseband off; fn prints vlob at LO start and window start (within 1 %).
     - fn bench (vlob_shift_pct) and stress bench at every corner.
   * - R12
     - CI time: 170-220 CPU-minutes, 21-28 minutes on 8 cores, no margin on the 30-minute aim.
     - low
     - A CPU budget per bench; no bench grows past it without a reason.
     - CI log time (printed at the end of the CI run).
   * - S1
     - Only the four leaves go to sign-off, so the drawn top's wiring between them (a crossed LO
       pair, a short between leaves, the wires at rf, ld1 and lout) would never be checked.
     - high
     - The top cell arbtx915 is drawn and listed to sign-off as an analog block of its own, with
       DRC and LVS, and the extracted rows run on its extracted netlist.
     - signoff/core.toml: DRC and LVS of the five drawn cells, the function row on the extracted
       top at the three corners.
   * - S2
     - Nothing before M1 filters the 2740 MHz line by the 24 dB that the CIM3 budget needs (one
       RC pole gives under 9.5 dB); at slow_cold M1's cubic term and the mixer's term add to
       about -26.5 dBc.
     - high
     - A series trap at rf for 2740 MHz (a pin with about 2 nH including its bond wire and an
       on-chip MIM), its loss and detuning in the budgets.
     - cim3 bench at slow_cold (line2740_rf_dbc, line2740_g3_dbc, cim3_dbc).

Results of the covering runs
----------------------------

Figures from ``signoff run signoff/arbtx915.toml`` in the CI run (``make test`` on a clean
clone) of 2026-12-20 on commit 17b4713, at typical / slow_cold / fast_hot unless one corner is
named. Since that commit every row runs on the extracted leaves (the kit's extraction with each
device's fingers merged, under the schematic top with the drawn top's wiring as loads;
doc/layout.rst); the figures of the first cut, on the schematic, are in the CI run of
2026-12-19 on commit cf89ac6 and in doc/layout.rst beside these. The model's figures (R9), the
harmonics (F1) and the figures after the board's harmonic traps and lout's trimmed drawing are
from the CI runs (``make test`` on a clean clone) of 2026-12-20 on commits 5366dbb and 06a26c5,
whose figures agree to the last digit; the traps
took 0.4 dB of gain: 13.8 / 11.0 / 15.5 dB, compression -0.47 / -1.89 / +0.34 dB, CIM3 -48.6
/ -43.2 / -50.5 dBc, S22 -21.0 / -15.6 / -13.8 dB, LO leakage -48.5 dBc worst of 30 samples.

- R1: gain 14.2 / 11.5 / 15.8 dB (gain bench), against the plan's 14 dB at typical. Per stage at
  typical: mixer v_rf/a 0.63, cascode rf to ld1 +22.5 dB, ld1 to M3's gate -2.5 dB, driver ld1
  to the antenna -4.2 dB. On the first cut's schematic the chain gave 12.1 dB: extraction
  replaces the pre-layout device description, and M3's lower gate overlap capacitance unloads
  ld1 (doc/layout.rst).
- R2: slow_cold 11.5 dB, 3.5 dB over the row (the plan keeps 1.5 dB).
- R3: S22 -18.2 / -16.0 / -13.9 dB (sp bench, extracted driver and cascode).
- R4: the cap corners move the MIM by +-10 %: gain at slow_cold (MIM +10 %) above.
- R5: compression -0.49 / -1.91 / +0.36 dB, signed; the measurement tests hold the exact
  expanding and compressing values.
- R6 and S2: CIM3 -49.3 / -45.0 / -50.2 dBc at 0 dBm. The 2740 MHz line is -24.7 / -26.2 /
  -22.4 dBc at rf, -24.7 / -26.4 / -22.3 dBc at M1's gate and -48.5 / -50.3 / -45.1 dBc at
  M3's gate (cim3 bench). The case's premise holds (nothing before M1 filters the line), but its
  failing conclusion does not: CIM3 at slow_cold is 15 dB inside the row. No trap pin was added.
- R7: M1's least V_DS at the large drive 0.28 / 0.12 / 0.45 V (comp bench): under the plan's
  headroom line at slow_cold; open in signoff/pending (R7_headroom) after three attempts. Each
  on the schematic at slow_cold (comp bench, and for the third an added probe of M1's PSP
  saturation voltage, vdss, not committed because an extracted netlist renames the devices):
  (1) M2 from 300 to 500 um: least V_DS 0.09 to 0.12 V, kept; (2) M2 at 800 um: 0.13 V for
  0.5 dB of gain, not kept; (3) M1 from 160 to 240 um at the same current (its replica from 4.3 to
  5.9 um): saturation voltage at the peak 0.161 to 0.145 V, V_DS 0.116 to 0.114 V, so M1 runs
  31 mV into triode at the peaks instead of 46 mV, with 0.8 dB more gain at slow_cold; kept.
  The plan's line needs V_DS 81 mV higher still; the lever left is M2's gate above vdd, which the
  supply does not give. No row fails there: the class-AB expansion holds compression at
  -1.9 dB at slow_cold.
- R8: greatest sg13_lv voltage 1.17 / 1.24 / 1.11 V, a mixer switch's gate to bulk (vlob plus
  the LO) (stress bench). With the start-up broken (the planted fault's state), 1.49 V at
  fast_hot: signoff/pending (vlob_off_state), with three recorded attempts, the best 1.09 V on
  the schematic (an off-state hold on the vlob buffer's output device with a bleeder), not
  drawn yet.
- R9: comp, cim3 and the model bench refuse a drive above 0.2 V a leg before simulating
  (tests). The model bench sets its large drive from the model's small-signal gain (80.7 /
  88.2 / 53.7 mV a leg for +2 / 0 / 0 dBm linear). On the clean design the model's compression
  there is -0.46 / -1.89 / +0.31 dB against the transistors' -0.47 / -1.90 / +0.34 dB, an error
  of 0.015 / 0.004 / 0.030 dB (row model_agreement, at most 0.5 dB), with the small-signal gains
  0.05 / 0.07 / -0.04 dB apart. With the planted Q swap the chain's 916 MHz line falls 44.9 /
  46.0 / 43.5 dB under the image and the bench prints the small-signal gap, 44.9 / 45.9 /
  43.7 dB, as the error, with no simulator error (the fault's runs in the CI runs of 5366dbb
  and 06a26c5).
- R10: largest spur -69.4 / -67.2 / -77.2 dBc at the large drive with the baseband at a DC
  offset (comp bench, row spur; F2 below).
- R11: vlob at LO start and its mean over the window differ by 0.02 / 0.31 / 0.02 % (fn bench
  on the extracted core, core configuration); the vlob buffer's phase margin is 73 / 72 / 74
  degrees (loop bench). The stages' gate feeds keep to the same rule. M1's gate sees 3 kohm
  against 11 pF of MIM and M3's gate 8 kohm against 5 pF, so their time constants are at least
  33 and 40 ns before the devices' own capacitance is added. With the replicas' own settling,
  vb1, vb3 and vb4 settled within 80 ns at slow_cold on the schematic of 823f56f (exploration
  decks, not committed, not run again since); no row covers them.
- R12: the budget was cut before the core was drawn (runs on the first cut's schematic, at
  typical, 2026-12-20): trapezoidal integration instead of gear (at reltol 1e-4 gear's steps were
  set by its error control, 7-8 ps, not by the 10 ps ceiling, and a looser gear moved CIM3 by
  1.5 dB), 200 ns of settling instead of 300 ns (300 ns kept for the LO leakage), the power-up
  benches' 10 ps ceiling lifted while nothing moves. Each figure against the CI run of cf89ac6:
  function 43.68 to 43.69 dB, gain 12.08 to 12.09 dB, compression -0.284 to -0.267 dB, CIM3
  -45.78 to -45.77 dBc, S22, K and ``|Delta|`` equal to 4 digits, quiescent 4.516 mA both,
  stress 1.176 / 2.197 V to 1.177 / 2.198 V, phase margin 73.35 to 73.35 degrees; the LO line's
  floor without mismatch -85.0 dBc (gear, 300 ns) and -86.5 dBc (trapezoidal, 300 ns; -72.6 dBc
  after 200 ns). CPU time a run at typical: fn 108 s, comp 176 s, stress 158 s, gain 50 s, cim3
  178 s, iq 40 s (the run folders of the clean-clone CI of 04e9218, on a loaded machine: 340,
  420, 460, 140 and 560 s a corner, iq under 40 s). The CI run of
  17b4713, with the drawn core's checks, the new rows and the faults: 1110 s on 8 cores,
  114 CPU-minutes (user and system time of all its processes), within the 150 CPU-minutes
  that a 2-core machine finishes in about 75 minutes. The model bench adds a mixer run, the
  stages' .ac, .noise and CW runs and two transients of the chain at each corner (about
  3.8 CPU-minutes a corner, the three corners run alone at once), and its fault a mixer run
  and one chain transient a corner. Three CI runs of the landing's benches: 6f93270 (three
  bias hints fewer) 1392 s on 8 cores and 118.7 CPU-minutes, with a record running beside it;
  5366dbb 1394 s and 142.9 CPU-minutes; 06a26c5 (only the records' tooling and a test added)
  1517 s and 133.4 CPU-minutes, with one simulation beside it. The figure moves by a fifth
  between runs on this machine; the highest keeps 7 minutes of the budget in hand. With the
  drawn gate networks and the re-balance (and the lo bench's step control, about 28
  CPU-minutes cheaper on its own), the CI run of 92cae31 took 1750 s and 173.2 CPU-minutes
  with nothing beside it, and that of 6514cee (docs only beside it) 1928 s and 185.0: over the
  150 budget and, in the second run, over the 180 ceiling (signoff/pending). The
  comp and cim3 benches at typical take 8.6 CPU-minutes together (timed alone on 6cb1232);
  without the gate networks the same two took 11.8, as the drive search needed more steps, so
  the networks themselves cost no step size.
- S1: the core configuration (signoff/core.toml): DRC and LVS of the five cells pass, and the
  function row on the extracted top reads 43.7 / 41.3 / 43.1 dB.

Review of the first cut
-----------------------

One independent review read the first cut's netlists, benches and results and ran the benches
and exploration decks in a copy, and the measurement code on synthetic records. Each case was
seen in a run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 5 30 21

   * - #
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - F1
     - 2nd and 3rd harmonics at the antenna at about -15.5 dBc at the large drive: the class-AB
       current pulses meet a high-pass match with nothing low-pass after it. No row saw them.
     - high
     - Both printed at the large drive at every corner as stretch project rows (<= -20 dBc).
       The application circuit gets two series L-C traps from lout to ground (board side of its
       bond wire; 8.2 nH + 0.8 pF, 1.5 nH + 1.5 pF) with L3 retuned to 6.8 nH; the datasheet
       gives the parts. An on-chip trap is later work.
     - comp bench (h2_dbc, h3_dbc), rows harmonic2 and harmonic3 (stretch), three corners.
   * - F2
     - The spur row was blind near the carrier: it passed over every bin within +-30 MHz of each
       LO harmonic, so a -10 dBc line at 921 or 2749 MHz read about -42 dBc.
     - med.
     - Spurs are judged on a record where only the LO's harmonics are legitimate: the same large
       drive with the baseband at a DC offset (the same envelope), a window of 100 LO periods;
       any other line counts, between bins too.
     - tests with synthetic records (a -10 dBc line at 921, 2749, 1500 and 4500 MHz is read
       within 4 dB; the carrier's harmonics are passed over); comp bench, row spur.
   * - F3
     - The spectrum measurements checked only that the lines they read sit on bins; a strong
       line off the window's grid (the LO feed-through when the LO and baseband do not fit the
       window) moved compression by 0.6-3.3 dB and CIM3 by up to 4 dB with no error.
     - med.
     - Every spectrum is taken only for a record whose tones (the LO and the baseband, so all
       their products) the window holds a whole number of periods of; otherwise it is refused.
     - test: LO 915 MHz with a 1 MHz baseband (wanted line on a bin, LO between bins) is
       refused, and the same record read without the check is off by more than 0.2 dB.
   * - F4
     - The sp bench's operating point at slow_cold converged only through ngspice's transient
       fallback.
     - med.
     - Nodesets on every node of the self-biased loops (pg, ng, sn, sr, vrep, vlob and the vlob
       buffer's a, y, xo), and rshunt = 1e12 ohm for the extracted bias cell.
     - sp, startup and loop benches at every corner, with no fallback note.
   * - F5
     - Idle current 2.9 / 4.5 / 6.7 mA (slow_cold / typical / fast_hot): the constant-gm bias
       makes it follow T/R; only the typical row binds it.
     - low
     - Printed at every corner (stretch project row quiescent_corners).
     - iq bench at every corner; the crossed corners in doc/corners.rst.
   * - F6
     - The LO and baseband frequencies were written in three files.
     - low
     - One file, benches/lib/channel.sp, read by the decks (through frontend.sp) and by the
       measurements (arbtx915.benches.channel); the model bench writes both into the model's
       parameter file, and the record benches move the channel by one argument.
     - tests: the channel comes from the one file; no front-end deck sets a frequency.
   * - F7
     - S22 at slow_cold falls with capacitance added at lout: -13.8 / -12.3 / -10.9 dB at
       +100 / +200 / +300 fF.
     - med.
     - A layout rule: lout's drawn capacitance under 100 fF, reported from the extraction;
       M4's drain strips cut back to their top 5 um of contacts to meet it.
     - the driver's and the top's extractions (doc/layout.rst); sp bench on the extracted
       driver, rows s22 in signoff/arbtx915.toml and signoff/driver.toml.

Results of the first cut's cases, from the same CI run of 17b4713 (extracted leaves) unless
another run is named:

- F1: before the traps, 2nd harmonic -15.5 / -15.3 / -15.7 dBc and 3rd -15.4 / -15.0 /
  -17.0 dBc at the antenna at the compression row's drive (CI run of 17b4713). A linear model
  of the output network (M4's drain current into lout, R_loss, lout's capacitance, the pads,
  C3, C4, both bond wires, L3, the antenna) showed the path from lout to the antenna only 1.2
  and 1.7 dB weaker at the 2nd and 3rd harmonic than at the carrier. Of the ways judged
  there, a larger C4 with the 1 nH rfout bond wire gives 3-5 dB of low-pass for part of the
  match, and L3 replaced by an L-C pair about 4 dB; shunt traps at lout, resonating with its
  bond wire, divert the harmonic currents before C3: about 31 dB more suppression by the
  model, kept across the band's harmonics and +-0.05 pF of part tolerance. With them (and
  lout's trimmed drawing, F7) the harmonics read -46.6 / -46.3 dBc at typical and -47.0 /
  -48.8 dBc at fast_hot (comp bench on the extracted leaves, 2026-12-20); the CI run of the
  landing gives every corner (rows harmonic2 and harmonic3). The traps cost about 0.4 dB of
  gain.
- F2: the synthetic -10 dBc lines at 921, 2749, 1500 and 4500 MHz read between -14 and -9.5 dBc
  (tests); on the chain the largest line that is no LO harmonic reads -69.4 / -67.2 / -77.2 dBc,
  in the window's bins beside the carrier (904.9 and 923.1 MHz).
- F3: tests refuse a record with a 915 MHz LO and a 1 MHz baseband (the wanted line on a bin,
  the LO between bins) and show the wanted line read off by more than 0.2 dB without the check.
- F4: no bench of any configuration falls back to ngspice's transient operating point (the
  sign-off runs' notes); before the hints on every loop node, the sp, gain, iq, comp, cim3,
  cascode and mixer benches did at slow_cold on the extracted cells.
- F5: idle current 2.87 / 4.54 / 6.86 mA (iq bench; the stretch row quiescent_corners is unmet
  at fast_hot and listed), 4.10-5.98 mA at the crossed corners (doc/corners.rst). The beta
  multiplier's reference follows V_T/R_B: V_T rises 3300 ppm/K while rppd moves 170 ppm/K; the
  kit's rsil rises 3100 ppm/K (rhigh falls 2300 ppm/K, the wrong way). Two attempts on the
  schematic in a copy of the project (2026-12-20), typical / slow_cold / fast_hot: (1) R_B as
  rsil, w 1 um, l 1250 um: iq 3.58 / 2.91 / 4.76 mA, gain 10.5 / 10.8 / 10.7 dB, every row
  run held, but an operating-point run put ff, 1.32 V, -40 C at 5.40 mA (the temperature term
  over-corrected); (2) R_B as rppd (2.5 kohm) in series with rsil (6.4 kohm): iq 3.46 / 2.60 /
  4.79 mA (4.66 mA at ff, 1.32 V, -40 C), gain 10.1 / 9.7 / 10.7 dB against 12.8 / 10.6 dB
  unchanged on the schematic, CIM3 -41.7 / -41.2 / -43.1 dBc, start-up 1 at every corner and
  in 20 mismatch samples at typical (at slow_cold one mismatch sample's operating point fell
  to the zero state before its ramp, a bench hint that the new node lacks). Neither is taken:
  what remains at fast_hot is the process term (fast devices with low resistors, about 1.38
  times typical), so 5 mA there caps typical near 3.5 mA, about 2.5 dB of gain and 4 dB of
  CIM3 for a stretch row, with the bias cell to draw again (915 um of rsil).
- F6: benches/lib/channel.sp; tests that the decks set no frequency of their own and that a
  missing or zero frequency fails.
- AM-PM (checked and holding in the same review, for the model to carry): the model's tables
  carry it, from the stages' CW staircase on the extracted cells at typical: the cascode stage
  -1.0 deg and the driver +13.9 deg at the large drive, against small signal; -13.6 and +6.9
  deg at full scale (model bench; the model_params.json of its run).
- F7: lout had 11 fF to ground and 127 fF in all on the extracted driver: 82 fF to ld2 and
  29 fF to vb4 from M4's 10 um Metal1 drain strips, each 0.62 um from two full-length source
  strips and beside the gate fingers. Three drawings cut the strips back, the diffusion left
  as drawn (the same device; DRC clean and LVS matched each time; signoff run of the driver's
  configuration and the sp bench at slow_cold and fast_hot, extracted, in a copy of the
  project, 2026-12-20): (1) the drain strips keep their top 3 um of contacts: 66.9 fF, S22 at
  fast_hot -13.55 dB against -13.91 dB; (2) the source strips also keep only their bottom
  3 um: 49.3 fF, the same S22; (3) the drain strips keep their top 5 um (14 of 29 contacts):
  83.8 fF, S22 at fast_hot -13.65 dB. Drawing (3) is kept, the least cut that meets the rule:
  lout now reads 83.8 fF on the extracted driver and 87.0 fF in the extracted top (48.7 fF to
  ld2, 19.0 fF to vb4, 13.7 fF to vss; make extracted, 2026-12-20). The case's premise held
  only in part: at slow_cold S22 moved by under 0.1 dB for 60-78 fF taken off (the match's
  best point sits near 908 MHz there, where S22 is flat), and at fast_hot, where the best
  point is already above the band, each fF taken off moves it further up. The drain current
  now runs the rest of each finger in the silicided diffusion, about 0.15 ohm in all at an
  estimated 7 ohm/sq against lout's 100 ohm; the capacitance-only extraction does not see it.


Review of the drawn core
------------------------

One independent review read the drawn core's netlists, layout scripts, benches and results, and
ran benches and exploration decks in a copy. Each case was seen in a run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 5 30 21

   * - #
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - F8
     - The simulated gate resistance was not the drawn one: the finger merge wrote each device
       as one instance, so the sg13_hv cards added rgo once (M3 about 36 ohm where its fingers
       read 1.2), the sg13_lv cards add none, and the capacitance-only extraction dropped the
       drawn gate wiring (15-22 ohm by hand). With the devices as copies and those estimates
       the gain at typical read about 15.7 dB against the signed-off 13.8 dB.
     - high
     - sg13_hv RF devices written as m copies of one finger; every RF device's drawn gate
       network computed by the layout script and put in series with its gate; M1 to M4 drawn
       with plates or wide straps and stacks with four TopVia1, M1 as 48 fingers of 5 um; the
       idle currents given back (M1 1.3, M3 1.3, M4 1.1 mA) and the 0 dBm drive re-searched.
     - tests/test_gatenet.py; doc/layout.rst (each device's network); every row of the sign-off
       configuration on the netlists with the networks; cim3 bench (supply current and
       efficiency at 0 dBm).
   * - F9
     - An open antenna takes M4 to 3.08 V drain to source at fast_hot and full scale, over the
       sg13_hv limit; no bench loads the output with anything but 50 ohm.
     - med.
     - Not built yet (the architecture, section 11.2).
     - open: signoff/pending
   * - F10
     - The pins have no ESD protection, and the 80 fF pad is an estimate.
     - med.
     - Not built yet (the architecture, section 11.3).
     - open: signoff/pending

Results of F8, extracted, typical / slow_cold / fast_hot, from the CI run of 4c0e787 against
the CI run of 06a26c5 (the same figures as 5affbcf's) before the change:

- The networks as drawn, computed by the layout script: M1 3.9, M2 4.6, M3 4.0, M4 4.5 ohm in
  series with the gate (26.6, 18.9, 22.8 and 17.0 ohm for the drawing before, by the same
  reduction), the switches 39.5-40.2 ohm (doc/layout.rst).
- With only the devices written as copies and the networks added, at the old idle currents,
  the gain at typical read 18.3 dB (gain bench, before M1 was redrawn) and the least K 3.7
  (sp bench), against 13.8 dB and 9.2: more than the review's 15.7 dB estimate, as the review
  counted 15-22 ohm of network where the redrawn gates have 4-5.
- After the re-balance (M1 1.28, M3 1.33, M4 1.11 mA at typical): gain 16.6 / 11.6 / 18.8 dB
  (13.8 / 11.0 / 15.5 before), K at least 4.12 / 4.37 / 4.01 (9.2 / 10.0 / 8.6), |Delta| at most
  0.977, S22 -17.7 / -14.6 / -12.8 dB (-21.0 / -15.6 / -13.8), CIM3 -48.1 / -44.1 / -50.1 dBc,
  the largest spur -65.4 / -67.1 / -70.9 dBc, quiescent 3.87 mA at typical (4.54) and 2.38 /
  5.94 mA at slow_cold / fast_hot (2.87 / 6.86). The worst of the 30 LO samples reads -44.9 dBc
  (-48.5 dBc before): the LO line rises with the gain while the wanted line stays at 0 dBm.
- At 0 dBm (cim3 bench, the drive found by its search: 43.8 / 63.1 / 37.6 mV a leg): supply
  current 11.1 / 10.0 / 12.8 mA and efficiency 7.6 / 9.4 / 6.0 %, against 12.1 mA and 6.9 % at
  typical before (make p1db on 2747632).
- The device stress rose with the gain at full scale: stress_lv 1.282 V at slow_cold (1.241 V
  before; a mixer switch's gate to bulk, the same with the switches' networks set to zero in a
  copy), stress_hv 2.65 V at fast_hot (2.53 V; ld1 to the bulk of the cascode M2).

Review of the gate networks and the re-balance
----------------------------------------------

One independent review read the netlists, the gate-network computation and the results of the
gate networks' landing, and ran the gain, sp, stress and operating-point decks in a copy with
the kit's mismatch sections and fixed seeds. The case was seen in a run and rerun on its own.

.. list-table::
   :header-rows: 1
   :widths: 4 40 5 30 21

   * - #
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - F11
     - The gain row fails under mismatch at slow_cold: seed 197 read 7.56 dB against 8 dB
       (11.58 dB nominal). The stage currents followed a reference with 55 mV across RB, which
       the reference pair's mismatch moved by 8 %, and one-finger replicas added their own: M1's
       idle current had a sigma of 13 %. The gain row runs without mismatch, so the sign-off did
       not see it.
     - high
     - The beta multiplier's pair at four times the area with MN2 eight times MN1 (87 mV across
       RB at slow_cold, 111 mV at typical); replicas of four of M1's and three of M3's own
       fingers, their mirror outputs scaled; the bias cell redrawn.
     - rows gain_mismatch_slow_cold (mean - 3 sigma of 30 samples), idle_spread_m1, _m3, _m4
       (200 samples at typical and slow_cold), quiescent_mismatch (stretch); the datasheet's
       Bias section gives each contributor's share.

Smaller errors found in the same review, and what was done:

- doc/layout.rst gave the quiescent figures of one table in the wrong corner order; reordered.
- The lo bench held the typical 0 dBm drive, so mismatch put its samples' wanted line from
  -1.77 to +1.08 dBm. lo_leak_dbc is now the LO line in dBm referred to a 0 dBm carrier, with
  each sample's wanted_dbm and the old ratio (lo_leak_own_dbc) beside it. The LO line itself
  moves with the drive (1.6 dB for 2 dB, doc/failures.rst), so the new figure lies within 0.3 dB
  of a run at each sample's own 0 dBm drive, where the old ratio lay up to 1.9 dB off.
- The sg13_lv cards' rint (M1 0.42 ohm, a switch 2.09 ohm) is simulated by ngspice, so it is
  counted as the card's part of each network and not written again (doc/layout.rst).
- The sg13_hv devices written as m copies also divide their substrate and well resistances by
  the finger count; against ng = N with the same gate resistance they read 0.95 dB more gain at
  typical and about half the least K (doc/layout.rst). Left as written: the copies carry the
  drawn gate resistance, which the ng = N card cannot.
- The LO amplitude now stands in one place (benches/lib/drive.sp), as the channel does
  (benches/lib/channel.sp); a row's at reaches the decks, the command benches and the posts.
- The switches' gate network (40 ohm, no measured cost) is no longer an open item.
- layout/driver.py took eight helpers from layout/cascode.py; they are in layout/lyt.py now,
  every drawing identical (XOR of every layer of every cell).

Results of F11, extracted, from the CI run of 9cb9923 on a clean clone (2026-12-21) unless a line
names its own run:

- The reference: 111 / 87 / 138 mV across RB at typical / slow_cold / fast_hot (76 / 55 / 99 mV
  before); its share of M1's spread at slow_cold 5.3 % (8.4 % before), of which the mirror
  MP1/MP2 takes 5.0 % (the datasheet's Bias section gives every contributor).
- The stage currents' sigma over mean at slow_cold: M1 8.1 %, M3 6.9 %, M4 7.0 % (rows
  idle_spread_m1, _m3, _m4, 200 samples), against 13.0, 10.0 and 11.7 % before (300 samples'
  operating points, schematic, which the extraction does not change). The least M1 current of
  300 samples at slow_cold is 0.674 mA against 0.483 mA before (idle bench, 2026-12-21).
- The gain at slow_cold over 30 samples: mean 15.36 dB, sigma 0.44 dB, mean - 3 sigma 14.04 dB
  (row gain_mismatch_slow_cold). With the old board L1 of 14 nH, in a copy before L1 was
  retuned, the same row read 11.13 dB (mean 12.55 dB).
- The idle current: 2.75 / 4.05 / 5.89 mA at slow_cold / typical / fast_hot (2.38 / 3.87 / 5.94
  mA before), 4.68 mA at typical for mean + 3 sigma under mismatch; the bias block itself draws
  0.25 mA at typical (about 0.15 mA before), most of it in the replicas MR1 and MR3.
- With L1 at 13.2 nH (the band's edges, below) the gain reads 15.41 / 15.95 / 15.34 dB at
  slow_cold / typical / fast_hot, against 11.58 / 16.61 / 18.76 dB before.
- The bias cell grew from 116.6 x 132.2 to 153.7 x 132.2 um, the core from 0.224 to 0.234 mm2.

The other binding rows under mismatch: S22 reads -12.50 dB at mean + 3 sigma at fast_hot and K
at least 3.57 in every sample (rows s22_mismatch and stability_k_mismatch, 30 samples of the sp
bench at fast_hot and slow_cold, CI run of 321ee33); CIM3 at slow_cold reads -45.5 dBc and the compression at
typical +0.13 dB at mean + 3 sigma of ten samples each (make mismatch on ecd8819,
``records/mismatch/``, outside CI for their drive searches). The LO leakage and the function are
the locked mismatch rows. Not held yet: the sg13_lv stress at slow_cold, where one of ten
samples reads 1.3224 V against 1.32 V (a mixer switch's gate to bulk, vlob plus the LO swing;
vlob spreads with a sigma of 11.6 mV from its one-finger switch replica), listed in
signoff/pending with the LO amplitude range that the operating envelope states.

Cases met outside the benches, and their rows:

- The gain at the band's edges and with the board's parts at their tolerance: with L1 at 14 nH
  the gain at 928 MHz at slow_cold read 9.6 dB and about 7 dB with L1 5 % high, and S22 at
  fast_hot read -9.6 dB with L3 5 % low (doc/failures.rst). L1 is 13.2 nH now and L3 a 2 % part;
  rows gain_902, gain_928 (every corner), gain_928_l1_high, gain_902_l1_low and S22 with each
  board inductor at its tolerance (s22_*_tolerance): least gain 13.41 dB at the band's edges,
  10.84 dB with L1 5 % off, worst S22 -11.46 dB with L3 2 % low. make tolerance records every
  inductor at 2 and 5 % and their Q from 20 to 50 (the datasheet's Board parts).
- The LO's turn-on, its largest amplitude and the P1dB at 1.08 V, 85 C lie outside the
  benches' conditions (Design failures, last table). The datasheet's Pins table and the line
  above its table state them. No row covers them yet.
