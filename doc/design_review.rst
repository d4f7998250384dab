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
     - comp and cim3 refuse a drive above 0.2 V a leg (measure tests of the drive search); the
       model bench and the Q-swap fault are not built yet (pending).
   * - R10
     - Stability was checked only at idle; class-AB doubles the average gm under drive and could
       let a 2-4 GHz oscillation pass every row.
     - med.
     - The comp bench reports the largest line from 0.1 to 5 GHz that is no m 914 +- n 2 MHz
       product, held by a project row to <= -40 dBc.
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
     - not built yet: the layout part in the pending list carries this rule.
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

Figures from ``signoff run signoff/arbtx915.toml`` in the CI run of 2026-12-19 on commit
cf89ac6, all simulations of the schematic (no block is drawn yet), at typical / slow_cold /
fast_hot unless one corner is named. Figures of the model and of extracted netlists do not
exist yet.

- R1: gain 12.1 / 9.8 / 13.2 dB (gain bench). Per stage at typical: mixer v_rf/a 0.63, cascode
  rf to ld1 +20.5 dB, ld1 to M3's gate -2.4 dB, driver ld1 to the antenna -4.4 dB. The chain
  gives 12.1 dB, not the plan's 14 dB; the open item is the driver, whose output network costs
  more than the budget's 3 dB.
- R2: slow_cold 9.8 dB, 1.8 dB over the row (the plan keeps 1.5 dB).
- R3: S22 -22.9 / -15.2 / -16.3 dB (sp bench). With 100 fF more at lout the slow_cold figure
  was -13.9 dB in an exploration run of a copy of the sp deck with the driver's first sizes
  (not a committed bench, and before the bias block's last change).
- R4: the cap corners move the MIM by +-10 %: gain at slow_cold (MIM +10 %) above.
- R5: compression -0.28 / -1.41 / +0.44 dB, signed; the measurement tests hold the exact
  expanding and compressing values.
- R6 and S2: CIM3 -45.8 / -42.1 / -47.4 dBc at 0 dBm. The 2740 MHz line is -24.8 / -26.4 /
  -22.5 dBc at rf, -24.9 / -26.6 / -22.5 dBc at M1's gate and -47.4 / -50.5 / -43.5 dBc at
  M3's gate (cim3 bench). The case's premise holds (nothing before M1 filters the line: it is
  no lower at M1's gate than at rf, against the budget's -35 dBc), but its failing conclusion
  does not: the line leaves the mixer 11-15 dB below the -11 dBc the budget assumed (soft sine
  switching), and CIM3 at slow_cold is 12 dB inside the row. No trap pin was added; the
  budget's line for M1's gate stays unmet and the cim3 bench prints it.
- R7: M1's least V_DS at the large drive 0.27 / 0.12 / 0.44 V (comp bench): under the plan's
  headroom line at slow_cold; open in signoff/pending (R7_headroom). M2 widened from 300 to
  500 um took it from 0.09 to 0.12 V; 800 um gave 0.13 V for 0.5 dB of gain.
- R8: greatest sg13_lv voltage 1.18 / 1.24 / 1.11 V, a mixer switch's gate to bulk (vlob plus
  the LO); on-chip vdd - vss peak 1.24 / 1.12 / 1.36 V (stress bench). The bias block's mirrors
  and buffer pair are sg13_hv so that the mirrors' off state spans no sg13_lv device.
- R9: comp and cim3 refuse a drive above 0.2 V a leg before simulating (tests); the model part
  is not built yet.
- R10: largest spur -78.2 / -77.3 / -75.0 dBc (comp bench, row spur).
- R11: vlob at LO start and its mean over the window differ by 0.04 / 0.01 / 0.04 % (fn bench)
  and 0.33 / 0.38 / 0.27 % at full scale (stress bench); the vlob buffer's phase margin is
  73 / 72 / 74 degrees (loop bench).
- R12: CI took 1140 s (19 minutes) on 8 cores, of which the sign-off's benches 1124 s.
- S1: not built yet (layout; signoff/pending).
