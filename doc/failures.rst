Design failures
===============

Each failure met while designing, with its cause and its fix. Figures are schematic
simulations at the corner named, from the bench named.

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
     - See the bias block's entry below.
   * - Compression 1.6 dB at +2 dBm linear output (comp bench, typical).
     - The fold node ld2 swings from 0.2 V to 1.8 V: M3 reaches triode at its current peaks.
     - Open (driver); see signoff/pending.
