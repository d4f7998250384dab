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

The first run below is of the current design (the bias redrawn for mismatch, L1 13.2 nH); the
two after it were made before the drawn gate networks and the stages' re-balance and are kept
for the cases they found.

Run of 2026-12-21 on commit 10f7885 (``make crossed JOBS=3``: the leaves' extracted netlists with
merged fingers and their drawn gate networks under the schematic top with the drawn top's
wiring). Every row of the sign-off configuration that these benches print was judged; the
table gives the binding ones. No block stopped working and no row was missed except the idle
current at ff_hot_low (below). The band-edge rows with L1 5 % low read 9.16 dB at ss_bcs (902
MHz), the least of any case; the S22 rows with the board's parts at their tolerance read -11.33
dB or better.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - gain (>= 8 dB)
     - 15.48
     - 14.01
     - 15.84
     - 13.63
     - 15.89
   * - gain at 902 MHz (>= 8 dB)
     - 14.66
     - 12.02
     - 13.94
     - 11.67
     - 16.23
   * - gain at 928 MHz (>= 8 dB)
     - 14.57
     - 15.65
     - 17.25
     - 15.35
     - 14.46
   * - compression (<= 1 dB)
     - -0.09
     - -0.00
     - -0.52
     - -0.64
     - -0.67
   * - s22 (<= -10 dB)
     - -13.5
     - -12.6
     - -12.6
     - -12.4
     - -13.7
   * - stability_k (>= 1)
     - 3.7
     - 4.4
     - 4.2
     - 4.5
     - 3.5
   * - stability_delta (<= 1)
     - 0.978
     - 0.975
     - 0.974
     - 0.974
     - 0.978
   * - startup (>= 0.95)
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - vlob_phase_margin (>= 45 deg)
     - 73.0
     - 72.8
     - 75.0
     - 72.8
     - 74.6
   * - stress_lv (<= 1.32 V)
     - 1.220
     - 1.130
     - 1.224
     - 1.278
     - 1.151
   * - stress_hv (<= 3 V)
     - 2.09
     - 2.15
     - 2.76
     - 2.40
     - 2.34
   * - spur (<= -40 dBc)
     - -71.4
     - -81.2
     - -79.1
     - -85.1
     - -72.3
   * - harmonics h2 / h3 (dBc, stretch <= -20)
     - -43.8 / -44.5
     - -43.7 / -44.3
     - -43.9 / -44.3
     - -43.9 / -44.2
     - -43.8 / -44.5
   * - idle current (mA; the row binds typical only)
     - 3.91
     - 5.31
     - 4.28
     - 4.62
     - 3.66
   * - M1's least V_DS at the large drive (V)
     - 0.185
     - 0.275
     - 0.475
     - 0.251
     - 0.391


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

No block stopped working and no binding row was missed at a crossed corner, in any of the three
runs. One bench stopped, and two figures fall outside what the locked corners show:

- The stress bench at ff_hot_low (extracted leaves): "timestep too small" 0.3 ps into its
  power-up, in the supply's bond wire. The power-up started with uic from all nodes at 0 V while
  the baseband legs sat at their 0.3 V common mode, an inconsistent state on which the
  trapezoidal rule rang (with gear the run went through but read a 9 V spike at 1.8 ps, as
  false). Mended: the power-up benches (fn, stress) now start from the operating point with the
  supply at 0 V, a consistent state; ff_hot_low then reads 1.10 / 2.07 V. The case is kept as
  the rows stress_lv_ff_low_supply and stress_hv_ff_low_supply of the sign-off configuration
  (the fast_hot corner at 1.08 V).

- Idle current: 5.31 mA at ff_hot_low on the current design (5.98, 6.04 extracted, before the
  bias was redrawn), and 5.11 (5.13) mA at ss_bcs before (4.62 mA now), over the 5 mA of the
  quiescent row,
  which the specification binds at typical alone (4.05 mA there now, 4.52 mA then). The constant-gm bias makes the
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
two extra corners read an LO line of -78.2 dBc and a wanted-line margin of 42.9 dB at
fast_cold, -76.4 dBc and 45.1 dB at slow_hot (the same run, LO line referred to a 0 dBm
carrier). Every row is met at both extra corners.

.. five corners: generated by doc/corners5.py; do not edit by hand

From ``records/corners5/corners5.csv``: every row at five corners: the three of the sign-off run the CI run (make test) of 9cb9923 on a clean clone, 2026-12-21 and the two of make corners5 generated by arbtx915/records.py from the run of `make corners5` on commit 9c32cd4, 2026-12-21.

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
     - 44.99
     - 44.24
     - 42.94
     - not run
   * - function
     - >= 20 dB
     - 42.41
     - 44.99
     - 44.24
     - 42.94
     - 42.92
   * - gain
     - >= 8 dB
     - 15.41
     - 15.48
     - 15.95
     - 15.84
     - 15.34
   * - compression
     - <= 1 dB
     - -0.7934
     - -0.08643
     - -0.08028
     - -0.5208
     - -0.2972
   * - cim3
     - <= -30 dBc
     - -46.94
     - -50.47
     - -51.26
     - -53.1
     - -55.84
   * - s22
     - <= -10 dB
     - -13.57
     - -13.53
     - -17.11
     - -12.55
     - -12.62
   * - lo_leakage
     - <= -25 dBc
     - not run
     - not run
     - -46.14
     - not run
     - not run
   * - quiescent
     - <= 5 mA
     - not run
     - 3.907
     - 4.048
     - 4.281
     - not run
   * - model_agreement
     - <= 0.5 dB
     - 0.1218
     - 0.03051
     - 0.05514
     - 0.01946
     - 0.1164
   * - evm
     - <= 8 (stretch) %
     - 0.01622
     - 0.01857
     - 0.01836
     - 0.01795
     - 0.01866
   * - stability_k
     - >= 1 
     - 3.939
     - 3.726
     - 4.003
     - 4.165
     - 4.11
   * - stability_delta
     - <= 1 
     - 0.9776
     - 0.9779
     - 0.9763
     - 0.9742
     - 0.9743
   * - startup
     - >= 0.95 
     - 1
     - 1
     - 1
     - 1
     - 1
   * - stress_lv
     - <= 1.32 V
     - 1.302
     - 1.22
     - 1.216
     - 1.224
     - 1.147
   * - stress_hv
     - <= 3 V
     - 2.178
     - 2.094
     - 2.408
     - 2.757
     - 2.659
   * - spur
     - <= -40 dBc
     - -69.16
     - -71.36
     - -70.79
     - -79.11
     - -79.97
   * - function_mismatch
     - >= 20 dB
     - not run
     - not run
     - 36.95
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
     - -43.99
     - -43.82
     - -43.95
     - -43.85
     - -43.91
   * - harmonic3
     - <= -20 (stretch) dBc
     - -44.09
     - -44.54
     - -43.72
     - -44.35
     - -44.87
   * - stress_lv_ff_low_supply
     - <= 1.32 V
     - not run
     - 1.22
     - not run
     - 1.205
     - 1.13
   * - stress_hv_ff_low_supply
     - <= 3 V
     - not run
     - 2.094
     - not run
     - 2.227
     - 2.149
   * - quiescent_corners
     - <= 5 (stretch) mA
     - 2.753
     - 3.907
     - 4.048
     - 4.281
     - 5.887
   * - vlob_phase_margin
     - >= 45 deg
     - 73.52
     - 72.98
     - 73.74
     - 75
     - 73.91
   * - gain_mismatch_slow_cold
     - >= 8 dB
     - not run
     - not run
     - not run
     - not run
     - not run
   * - idle_spread_m1
     - <= 0.1 
     - not run
     - not run
     - not run
     - not run
     - not run
   * - idle_spread_m3
     - <= 0.1 
     - not run
     - not run
     - not run
     - not run
     - not run
   * - idle_spread_m4
     - <= 0.1 
     - not run
     - not run
     - not run
     - not run
     - not run
   * - quiescent_mismatch
     - <= 5 (stretch) mA
     - not run
     - not run
     - not run
     - not run
     - not run
   * - gain_902
     - >= 8 dB
     - 15.11
     - 14.66
     - 14.05
     - 13.94
     - 13.41
   * - gain_928
     - >= 8 dB
     - 14.15
     - 14.57
     - 16.74
     - 17.25
     - 16.91
   * - gain_928_l1_high
     - >= 8 dB
     - 11.28
     - 11.81
     - not run
     - 18.38
     - not run
   * - gain_902_l1_low
     - >= 8 dB
     - 11.87
     - 11.28
     - 10.89
     - 11.29
     - 10.84
   * - s22_l1_tolerance
     - <= -10 dB
     - -14.39
     - -14.14
     - not run
     - -12.64
     - -12.67
   * - s22_l2_tolerance
     - <= -10 dB
     - -13.38
     - -13.29
     - not run
     - -12.45
     - -12.54
   * - s22_l3_tolerance
     - <= -10 dB
     - -12.48
     - -12.51
     - not run
     - -11.38
     - -11.46
   * - s22_trap2_tolerance
     - <= -10 dB
     - -13.41
     - -13.38
     - not run
     - -12.39
     - -12.46
   * - s22_trap3_tolerance
     - <= -10 dB
     - -13.5
     - -13.46
     - not run
     - -12.47
     - -12.54

.. end of five corners
