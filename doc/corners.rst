Crossed corners
===============

The three locked corners (typical; slow_cold: ss, 1.08 V, -40 C, wcs passives; fast_hot: ff,
1.32 V, 85 C, bcs passives) cross process, supply and temperature one way only. The
specification's ranges (1.08-1.32 V, -40 to 85 C, process and passives apart) allow other
crossings; each block's short bench was run once at five of them, outside CI. The locked corners
stay as they are; the crossed corners live in ``records/crossed.toml``, which adds them to the
sign-off configuration for ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - passives
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_high
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ss_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - ff_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs

The crossed-corner runs below were made on the netlists before the drawn gate networks and
the stages' re-balance (doc/layout.rst, "Gate networks as drawn"); they have not been run again
since, so their figures are those of the earlier design.

Command (``make crossed``)::

    signoff sim records/crossed.toml gain sp startup loop iq stress comp \
        --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs --samples 0

Run of 2026-12-20 on commit ab3e244 (schematic of every block, with the benches' settings of
that commit; the comp bench carried an added probe of M1's PSP saturation voltage, which is not
committed because an extracted netlist renumbers the devices). Whole chain: gain (mixer, cascode
and driver together), comp (compression, spur, M1's least V_DS), stress; driver: sp; bias:
startup and loop; chip: iq.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - gain (>= 8 dB)
     - 10.50
     - 11.93
     - 13.00
     - 12.07
     - 11.19
   * - compression (<= 1 dB)
     - -0.01
     - 0.59
     - -0.07
     - 0.26
     - -0.91
   * - s22 (<= -10 dB)
     - -15.0
     - -16.3
     - -16.0
     - -15.9
     - -15.1
   * - stability_k (>= 1)
     - 11.1
     - 13.1
     - 12.1
     - 13.6
     - 10.0
   * - stability_delta (<= 1)
     - 0.977
     - 0.975
     - 0.975
     - 0.975
     - 0.977
   * - startup (>= 0.95)
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - vlob_phase_margin (>= 45 deg)
     - 72.6
     - 72.8
     - 74.5
     - 72.3
     - 74.4
   * - stress_lv (<= 1.32 V)
     - 1.19
     - 1.10
     - 1.17
     - 1.24
     - 1.11
   * - stress_hv (<= 3 V)
     - 1.91
     - 2.00
     - 2.43
     - 2.23
     - 2.10
   * - spur (<= -40 dBc)
     - -80.4
     - -77.9
     - -78.6
     - -79.0
     - -80.2
   * - idle current (mA; the row binds typical only)
     - 4.36
     - 5.98
     - 4.71
     - 5.11
     - 4.10
   * - M1's least V_DS at the large drive (V)
     - 0.139
     - 0.246
     - 0.442
     - 0.223
     - 0.347
   * - M1's V_DS less its saturation voltage there (V; the plan's line is +0.05 V)
     - -0.057
     - 0.040
     - 0.281
     - 0.046
     - 0.168

Run of 2026-12-20 on commit 9e07715 (the same command: the leaves' extracted netlists with merged
fingers under the schematic top with the drawn top's wiring, as every row of the sign-off
configuration runs now; M1 240 um). The stress bench at ff_hot_low stopped on that commit
("timestep too small" at 0.3 ps of its power-up); its figures there are from commit 8c8e86d,
which mended it (below).

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - gain (>= 8 dB)
     - 12.18
     - 14.38
     - 15.46
     - 14.57
     - 12.83
   * - compression (<= 1 dB)
     - -0.50
     - 0.43
     - -0.15
     - 0.14
     - -1.27
   * - s22 (<= -10 dB)
     - -15.6
     - -14.0
     - -14.1
     - -13.6
     - -15.7
   * - stability_k (>= 1)
     - 7.6
     - 8.1
     - 7.5
     - 8.9
     - 6.5
   * - stability_delta (<= 1)
     - 0.977
     - 0.975
     - 0.975
     - 0.975
     - 0.977
   * - startup (>= 0.95)
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - vlob_phase_margin (>= 45 deg)
     - 72.6
     - 72.9
     - 74.6
     - 72.3
     - 74.4
   * - stress_lv (<= 1.32 V)
     - 1.19
     - 1.10
     - 1.17
     - 1.24
     - 1.11
   * - stress_hv (<= 3 V)
     - 1.97
     - 2.07
     - 2.55
     - 2.32
     - 2.17
   * - spur (<= -40 dBc)
     - -69.7
     - -71.8
     - -74.4
     - -73.9
     - -69.5
   * - harmonics h2 / h3 (dBc, stretch <= -20)
     - -15.4 / -15.8
     - -15.6 / -16.4
     - -15.1 / -15.9
     - -15.1 / -16.1
     - -15.4 / -15.9
   * - idle current (mA; the row binds typical only)
     - 4.37
     - 6.04
     - 4.77
     - 5.13
     - 4.14
   * - M1's least V_DS at the large drive (V)
     - 0.141
     - 0.251
     - 0.449
     - 0.230
     - 0.352

What failed
-----------

No block stopped working and no binding row was missed at a crossed corner, in either run. One
bench stopped, and two figures fall outside what the locked corners show:

- The stress bench at ff_hot_low (extracted leaves): "timestep too small" 0.3 ps into its
  power-up, in the supply's bond wire. The power-up started with uic from all nodes at 0 V while
  the baseband legs sat at their 0.3 V common mode, an inconsistent state on which the
  trapezoidal rule rang (with gear the run went through but read a 9 V spike at 1.8 ps, as
  false). Mended: the power-up benches (fn, stress) now start from the operating point with the
  supply at 0 V, a consistent state; ff_hot_low then reads 1.10 / 2.07 V. The case is kept as
  the rows stress_lv_ff_low_supply and stress_hv_ff_low_supply of the sign-off configuration
  (the fast_hot corner at 1.08 V).

- Idle current: 5.98 (6.04 extracted) mA at ff_hot_low and 5.11 (5.13) mA at ss_bcs, over the
  5 mA of the quiescent row,
  which the specification binds at typical alone (4.52 mA there). The constant-gm bias makes the
  stage currents follow T/R; with bcs passives (low rppd) and a hot die both push the same way.
  It is printed at every locked corner by the stretch row quiescent_corners (first-cut review F5)
  and stated in the datasheet; listed in signoff/pending.
- Cascode headroom: at ss_hot_low M1 runs 57 mV into triode at the class-AB peaks, worse than
  slow_cold (-46 mV; the first run, M1 160 um, schematic): the hot slow devices' lower drive lifts M2's V_GS at its current peaks
  more than the warm threshold lowers it. This is the open headroom item (R7 in signoff/pending),
  whose attempts are recorded in the design review; no row fails there (compression -0.01 dB).

Five corners
------------

Every row of the sign-off configuration at the two corners that CI does not run, beside the
three that it does: slow_hot (ss, 1.08 V, 85 C, wcs passives) and fast_cold (ff, 1.32 V, -40 C,
bcs passives), in ``records/corners5.toml`` (``make corners5``; the same crossings as
ss_hot_low and ff_cold_high above, now on the extracted leaves and with every bench). The
mismatch rows (lo_leakage, function_mismatch, startup_mismatch) are the typical corner's by
their definition, so the table gives them there alone; the lo bench's nominal sample at the
two extra corners read an LO line of -77.9 dBc and a wanted-line margin of 42.8 dB at
fast_cold, -74.6 dBc and 44.2 dB at slow_hot (the same run). This record, too, predates the
drawn gate networks and the stages' re-balance and has not been run again since; the CI
corners of the current design are in the README and the datasheet.

.. five corners: generated by doc/corners5.py; do not edit by hand

From ``records/corners5/corners5.csv``: every row at five corners: the three of the sign-off run (CI, make test, of 06a26c5) and the two of make corners5 generated by arbtx915/records.py from the run of `make corners5` on commit 2747632, 2026-12-20.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - slow_cold
     - slow_hot
     - typical
     - fast_cold
     - fast_hot
   * - function_typical
     - >= 20 dB
     - not run
     - 43.91
     - 43.68
     - 42.77
     - not run
   * - function
     - >= 20 dB
     - 41.22
     - 43.91
     - 43.68
     - 42.77
     - 43.03
   * - gain
     - >= 8 dB
     - 11.02
     - 11.73
     - 13.81
     - 15.07
     - 15.45
   * - compression
     - <= 1 dB
     - -1.891
     - -0.445
     - -0.4683
     - -0.211
     - 0.3378
   * - cim3
     - <= -30 dBc
     - -43.24
     - -46.85
     - -48.66
     - -49.17
     - -50.55
   * - s22
     - <= -10 dB
     - -15.64
     - -15.51
     - -21.02
     - -13.68
     - -13.82
   * - lo_leakage
     - <= -25 dBc
     - not run
     - not run
     - -48.53
     - not run
     - not run
   * - quiescent
     - <= 5 mA
     - not run
     - 4.371
     - 4.537
     - 4.768
     - not run
   * - model_agreement
     - <= 0.5 dB
     - 0.004011
     - 0.01154
     - 0.01545
     - 0.01585
     - 0.0296
   * - evm
     - <= 8 (stretch) %
     - 0.01163
     - 0.01228
     - 0.01512
     - 0.01673
     - 0.01833
   * - stability_k
     - >= 1 
     - 9.991
     - 9.289
     - 9.196
     - 9.083
     - 8.648
   * - stability_delta
     - <= 1 
     - 0.9773
     - 0.9776
     - 0.9764
     - 0.9753
     - 0.9755
   * - startup
     - >= 0.95 
     - 1
     - 1
     - 1
     - 1
     - 1
   * - stress_lv
     - <= 1.32 V
     - 1.241
     - 1.185
     - 1.17
     - 1.161
     - 1.104
   * - stress_hv
     - <= 3 V
     - 1.986
     - 1.973
     - 2.274
     - 2.556
     - 2.531
   * - spur
     - <= -40 dBc
     - -66.64
     - -68.95
     - -68.86
     - -73.03
     - -73.54
   * - function_mismatch
     - >= 20 dB
     - not run
     - not run
     - 36.02
     - not run
     - not run
   * - startup_mismatch
     - >= 0.95 
     - not run
     - not run
     - 1
     - not run
     - not run
   * - harmonic2
     - <= -20 (stretch) dBc
     - -46.35
     - -46.46
     - -46.62
     - -46.39
     - -46.96
   * - harmonic3
     - <= -20 (stretch) dBc
     - -46.03
     - -47.02
     - -46.32
     - -46.97
     - -48.79
   * - stress_lv_ff_low_supply
     - <= 1.32 V
     - not run
     - 1.185
     - not run
     - 1.149
     - 1.097
   * - stress_hv_ff_low_supply
     - <= 3 V
     - not run
     - 1.973
     - not run
     - 2.105
     - 2.075
   * - quiescent_corners
     - <= 5 (stretch) mA
     - 2.871
     - 4.371
     - 4.537
     - 4.768
     - 6.859
   * - vlob_phase_margin
     - >= 45 deg
     - 71.91
     - 72.61
     - 73.42
     - 74.62
     - 74.46

.. end of five corners
