arbtx915 datasheet
==================

arbtx915 is a 902–928 MHz transmit front end for an IEEE 802.15.4 sensor-node radio (the
868/915 MHz BPSK PHY at 600 kchip/s) on IHP SG13G2 at 1.2 V. It upconverts the I and Q baseband
of the radio's VGAs with a pair of passive quads whose cold side is AC-grounded on chip, and
drives a 50 Ω antenna directly through a class-AB cascode stage and a folded-cascode class-AB
driver. Both stages run at low gate-source voltage with gate-source MIM capacitors that swamp
the input devices' bias-dependent Cgs; a self-biased beta multiplier with start-up biases them.
Inductors and bond wires are off chip.

Block diagram
-------------

::

  BBIP,BBIN ─┐  ┌───────────┐ rf  ┌─────────┐ ld1 ═L1═ VDD    ┌──────────┐ ld2 ═L2═ VDD
  BBQP,BBQN ─┼─▶│ mixer_iq  ├────▶│ cascode ├──────┬────────▶│  driver  ├──── lout ═L3, 2f+3f traps═ GND
  LOIP..LOQN ─┘ │ 2 quads   │     │ M1 lv   │      C1        │ M3 hv in │ C3,C4 ─▶ RFOUT ═bw═ 50 Ω
                │ cold side │     │ M2 hv   │                │ M4 hv p  │
                │ AC-ground │     │ Cex1    │ ls1═Ls1        │ Cex2     │ ls2═Ls2
                └─────┬─────┘     └────▲────┘                └────▲─────┘
                 bbcm │  vlob          │ vb1                       │ vb3, vb4
                      └──────────▶ ┌───┴───────────────────────────┴──┐
                                   │ bias: beta multiplier + start-up, │
                                   │ replicas for vb1, vb3, vb4, vlob  │
                                   └───────────────────────────────────┘
  ═ off chip: pad, bond wire, lumped inductor (Q = 30 at 916 MHz)

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - level
     - what the application connects
   * - vdd, vss
     - supply
     - 1.2 V (1.08–1.32 V)
     - supply and ground, each through bond wires (two for vdd, four for vss), board
       decoupling
   * - bbip, bbin, bbqp, bbqn
     - baseband in
     - 0.3 V common mode; full scale ±0.2 V a leg
     - the radio's I and Q VGAs, each leg a 50 Ω source; the N legs in antiphase
   * - loip, loin, loqp, loqn
     - LO in
     - 0.35 V peak a leg open circuit at most, 0°/180°/90°/270°
     - the quadrature LO, each leg through 50 Ω; AC-coupled on chip. At 10 % over 0.35 V, a
       mixer switch fails the 1.32 V sg13_lv limit at ss, 1.32 V, −40 °C. Keep the LO off while the
       supply comes up and start it once the bias has settled (1 µs after a 200 ns supply ramp
       begins, as in the benches), its amplitude rising over at least 20 ns. An LO that steps
       on at full amplitude, or that runs while the supply comes up, takes a mixer switch past
       the sg13_lv limit.
   * - ld1
     - to L1
     - vdd DC, swings to about 2·vdd
     - 13.2 nH to the supply (resonates the cascode's drain and the driver's input)
   * - ld2
     - to L2
     - vdd DC, swings to about 2·vdd
     - 14 nH to the supply (resonates the driver's fold node)
   * - lout
     - to L3 and the traps
     - 0 V DC, ±0.9 V
     - on the board side of its bond wire: 6.8 nH to ground (shunt arm of the output match) and
       two series L-C harmonic traps to ground, 8.2 nH + 0.8 pF (2nd) and 1.5 nH + 1.5 pF (3rd),
       C0G capacitors
   * - rfout
     - RF out
     - 0 V DC
     - the 50 Ω antenna, through the harmonic filter the application needs (below)
   * - ls1, ls2
     - degeneration
     - 0 V
     - one pad and one bond wire (about 1 nH) each to board ground

Convention: RF = Re{(I + jQ) e^{jω_LO t}}. With I = a·cos and Q = a·sin of the baseband tone the
wanted line is f_LO + f_BB; the available power of the four 50 Ω legs is P_av = a²/100 Ω (a:
open-circuit peak a leg); conversion gain is the 916 MHz line's power into 50 Ω over P_av.

Board parts
-----------

Three tanks take their inductance from the board: L1 resonates ld1, L2 the driver's fold node
ld2, and L3 is the shunt arm of the output match at lout. The board's parts therefore set where
the gain and the output match sit in the band.

ld1 is the narrow one. Its loaded Q is 14 to 18, and its resonance moves by about 4 % between
slow_cold and fast_hot (912, 932 and 952 MHz at slow_cold, typical and fast_hot with 13.2 nH,
from the sp bench's two-port at ld1, extracted). An inductor off by x moves it by about x/2. So
L1 is not chosen to centre typical: 13.2 nH puts the gain's least points near each other, 14.1
dB at 928 MHz at slow_cold and 13.4 dB at 902 MHz at fast_hot, where 14 nH (ld1 at 889 MHz at
slow_cold) left 9.6 dB at 928 MHz with the bias before (gain bench, extracted). The output match's centre moves from about 905 MHz
(slow_cold) to 930 MHz (fast_hot), and L3 moves S22 by about 0.6 dB a percent at the band's
edges, so L3 needs a 2 % part. At 5 %, L2 and the harmonic traps move the gain by 0.2 dB and
the worst S22 by 0.2 dB or less.

.. list-table::
   :header-rows: 1

   * - part
     - value
     - tolerance
   * - L1, ld1 to vdd
     - 13.2 nH
     - ±5 %
   * - L2, ld2 to vdd
     - 14 nH
     - ±5 %
   * - L3, lout to ground
     - 6.8 nH
     - ±2 %
   * - 2nd-harmonic trap, lout to ground
     - 8.2 nH + 0.8 pF
     - ±5 %, ±0.05 pF
   * - 3rd-harmonic trap, lout to ground
     - 1.5 nH + 1.5 pF
     - ±5 %, ±0.05 pF

Every inductor's Q at 916 MHz must lie between 25 and 40 (the benches use 30), with its
self-resonance well above 2.8 GHz; the capacitors are C0G. A higher Q narrows ld1 but raises
its peak more, so the gain's least point rises with Q. S22 at slow_cold goes the other way,
because L3's loss is part of the match's resistance there.

The least gain from 902 to 928 MHz and the worst S22 from 902 to 928 MHz over the three
corners, with one part at a time at the edge of its tolerance and at 5 % (with L2, L3, the traps
or the Q moved, the gain is run at slow_cold alone, where ld1 sits lowest):

.. list-table::
   :header-rows: 1

   * - case
     - least gain (dB)
     - where
     - worst S22 (dB)
     - where
   * - every part at its value
     - 13.4
     - fast_hot, 902 MHz
     - −12.6
     - fast_hot
   * - L1 5 % high
     - 11.3
     - slow_cold, 928 MHz
     - −12.7
     - fast_hot
   * - L1 5 % low
     - 10.8
     - fast_hot, 902 MHz
     - −12.8
     - fast_hot
   * - L2 ±5 %
     - 14.0
     - slow_cold, 928 MHz
     - −12.5
     - fast_hot
   * - L3 ±2 %
     - —
     - —
     - −11.5
     - fast_hot, L3 low
   * - L3 ±5 % (not allowed)
     - 14.0
     - slow_cold, 928 MHz
     - −9.8
     - fast_hot, L3 low
   * - trap inductors ±5 %
     - 14.1
     - slow_cold, 928 MHz
     - −12.5
     - fast_hot
   * - every inductor at Q = 25
     - 13.3
     - slow_cold, 928 MHz
     - −12.5
     - fast_hot
   * - every inductor at Q = 40
     - 15.2
     - slow_cold, 928 MHz
     - −12.2
     - slow_cold

Extracted leaves, gain and sp benches, ``make tolerance`` on 10f7885 (``records/tolerance/``; the
gain at 902 and 928 MHz is the wanted line with the LO 2 MHz below it).

Electrical characteristics
--------------------------

Conditions unless stated: the board harness of the benches (bond wires, 80 fF pads, off-chip
inductors with Q = 30), LO at 914 MHz and 0.35 V a leg, baseband at 2 MHz and 0.3 V common mode,
the 50 Ω antenna. ngspice 45 with the kit's models at each corner.

The rows and the plot from ``make p1db`` are the record of 9c32cd4, the current design.

.. datasheet table: generated by doc/datasheet.py; do not edit by hand

Figures from ``CI run (make test) of 2026-12-21 on a clean clone of commit 321ee33`` unless the source says ``make p1db`` (on commit 9c32cd4, 2026-12-21) or lo bench (its nominal sample, ``make datasheet on commit 9c32cd4, 2026-12-21``). Minimum and maximum are over the three sign-off corners (typical; slow_cold: ss, 1.08 V, −40 °C, wcs passives; fast_hot: ff, 1.32 V, 85 °C, bcs passives), not over every crossing of the supply and temperature ranges: at 1.08 V and 85 °C the output P1dB falls under the specification's +2 dBm with slow devices and lies near it with fast ones. Where a figure exists at typical alone, it stands in the typical column. Source: extracted, the transistors with the drawn leaves' extracted netlists; model, the Python system model built from block runs on those netlists.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - Supply voltage
     - —
     - 1.08
     - 1.20
     - 1.32
     - V
     - specification
   * - Temperature
     - —
     - −40
     - 27
     - 85
     - °C
     - specification
   * - Output band (wanted line)
     - measured at 916 MHz: LO 914 MHz, baseband 2 MHz
     - 902
     - 916
     - 928
     - MHz
     - specification
   * - Small-signal conversion gain
     - P_av = −30 dBm
     - 15.3
     - 16.0
     - 16.0
     - dB
     - extracted
   * - Output P1dB
     - 916 MHz line
     - 4.0
     - 4.0
     - 4.9
     - dBm
     - extracted, make p1db
   * - Output P1dB
     - 916 MHz line
     - 4.1
     - 4.1
     - 5.2
     - dBm
     - model
   * - Input P1dB (P_av)
     - —
     - −10.9
     - −10.9
     - −9.4
     - dBm
     - extracted, make p1db
   * - Gain compression (signed; negative is expansion)
     - +2 dBm linear output (typical), 0 dBm (slow, fast)
     - −0.79
     - −0.08
     - −0.08
     - dB
     - extracted
   * - Drive for 0 dBm output
     - leg amplitude, open circuit
     - 48.6
     - 48.6
     - 52.5
     - mV
     - extracted
   * - CIM3, 908 MHz
     - 0 dBm output
     - −55.8
     - −51.3
     - −46.9
     - dBc
     - extracted
   * - LO leakage, 914 MHz
     - LO line referred to a 0 dBm carrier, worst of 30 mismatch samples
     - —
     - −46.1
     - —
     - dBc
     - extracted
   * - LO leakage, 914 MHz
     - LO line referred to a 0 dBm carrier, the typical 0 dBm drive, no mismatch
     - −78.6
     - −77.0
     - −76.5
     - dBc
     - extracted, lo bench
   * - Image, 912 MHz
     - the typical 0 dBm drive, no mismatch
     - −45.3
     - −44.2
     - −42.8
     - dBc
     - extracted, lo bench
   * - 2nd harmonic at the antenna
     - compression row's drive, no filter
     - −44.0
     - −44.0
     - −43.9
     - dBc
     - extracted
   * - 3rd harmonic at the antenna
     - compression row's drive, no filter
     - −44.9
     - −43.7
     - −43.7
     - dBc
     - extracted
   * - Largest spur, 0.1–5 GHz
     - compression row's drive, baseband at DC, the LO's harmonics excluded
     - −80.0
     - −70.8
     - −69.2
     - dBc
     - extracted
   * - Output reflection S22
     - 902–928 MHz, worst
     - −17.1
     - −17.1
     - −12.6
     - dB
     - extracted
   * - Rollett K, least
     - 0.1–5 GHz
     - 3.94
     - 4.00
     - 4.11
     - —
     - extracted
   * - |Delta|, greatest
     - 0.1–5 GHz
     - 0.974
     - 0.976
     - 0.978
     - —
     - extracted
   * - Idle supply current
     - LO running, no baseband
     - 2.75
     - 4.05
     - 5.89
     - mA
     - extracted
   * - Supply current
     - 0 dBm output
     - 10.2
     - 11.2
     - 12.8
     - mA
     - extracted, cim3 bench
   * - Supply current
     - at P1dB
     - 17.5
     - 18.0
     - 21.5
     - mA
     - extracted, make p1db
   * - Efficiency (P_out over supply power)
     - 0 dBm output
     - 6.0
     - 7.5
     - 9.1
     - %
     - extracted, cim3 bench
   * - Efficiency (P_out over supply power)
     - at P1dB
     - 10.9
     - 11.7
     - 14.0
     - %
     - extracted, make p1db
   * - Output noise near the carrier (estimate)
     - .noise at the operating point
     - −146.6
     - −145.2
     - −145.2
     - dBm/Hz
     - model
   * - BPSK EVM at chip instants
     - 0 dBm average output
     - 0.016
     - 0.018
     - 0.019
     - %
     - model
   * - BPSK EVM over the waveform
     - 0 dBm average output
     - 0.85
     - 0.86
     - 1.51
     - %
     - model
   * - BPSK peak-to-average ratio
     - baseband signal
     - 1.81
     - 1.81
     - 1.81
     - dB
     - model
   * - BPSK occupied bandwidth, 99 %
     - 0 dBm average output
     - 846
     - 848
     - 851
     - kHz
     - model
   * - Margin to the PSD mask, relative
     - beyond 1.2 MHz, 100 kHz
     - 21.0
     - 27.3
     - 27.3
     - dB
     - model
   * - Margin to the PSD mask, absolute
     - beyond 1.2 MHz, 100 kHz
     - 27.7
     - 34.0
     - 34.0
     - dB
     - model
   * - Model compression less the transistors'
     - compression row's drive
     - 0.055
     - 0.055
     - 0.122
     - dB
     - model and extracted
   * - Bias start-up, least current ratio
     - 1 µs and 100 µs supply ramps
     - 1.000
     - 1.000
     - 1.000
     - —
     - extracted
   * - Greatest sg13_lv terminal voltage
     - power-up through full scale
     - 1.15
     - 1.22
     - 1.30
     - V
     - extracted
   * - Greatest sg13_hv terminal voltage
     - power-up through full scale
     - 2.18
     - 2.41
     - 2.66
     - V
     - extracted

Areas, from the drawn cells (``signoff run signoff/core.toml`` of the same run):

.. list-table::
   :header-rows: 1

   * - cell
     - area (µm²)
   * - mixer_iq
     - 51153
   * - cascode
     - 26502
   * - driver
     - 30354
   * - bias
     - 20316
   * - arbtx915 (the core)
     - 234368

.. end of datasheet table

Curves
------

Each plot is drawn by ``doc/plots.py`` from the records of ``make datasheet`` and ``make p1db``
(``records/datasheet/``, ``records/p1db/``; their files name the commit and command of the run).

.. figure:: gain_freq.png

   Small-signal conversion gain (P_av = −30 dBm) against the wanted line's frequency, the LO
   2 MHz below it, extracted, three corners (``make datasheet``, bench gainf).

.. figure:: p1db.png

   Output power and gain against the available input power: the transistors (points; extracted,
   one transient a drive) with their interpolated 1 dB point (crosses), and the model built from
   block runs at the same corner (lines) (``make p1db``).

.. figure:: bpsk_spectrum.png

   The raised-cosine BPSK signal at 0 dBm average output, power in 100 kHz against the offset
   from the carrier, with the band's transmit PSD mask beyond 1.2 MHz: the model at three corners
   (``make datasheet``, bench model), without its output noise (−145 to −151 dBm/Hz, far under
   the plot).

.. figure:: s22.png

   Output reflection at the antenna port with both stages in front of it, extracted, three
   corners (``make datasheet``, bench sp; the row s22 takes the worse of this and the driver
   alone, with a 50 ohm port at ld1 in place of the cascode stage's drive).

.. figure:: core.png

   The drawn core (doc/layout.rst).

Bias
----

One self-biased beta multiplier sets the reference current, and each stage takes its gate
voltage from a replica of its own input device: MR1 (four of M1's 5 um fingers) gives vb1, MR3
(three of M3's 10 um fingers) gives vb3, and MR4 gives vb4. The multiplier's NMOS pair runs near
weak inversion with MN2 eight times MN1, which puts about 111 mV across RB at typical (87 mV at
slow_cold, 138 mV at fast_hot) and 10.7 uA through it at typical. Each replica carries the
reference current times its mirror ratio, so a stage's idle current is the reference scaled by
the width ratio of its device to its replica (12 for M1, 20 for M3, 48 for M4).

Mismatch moves the stage currents through the reference and through each replica. Near weak
inversion a replica's threshold offset moves its stage's current exponentially, so the replicas
are whole fingers of the stage's own device, and the reference pair has the area to keep its
offset small against the voltage across RB. Each contributor's share of a stage current's
spread, as sigma over mean:

.. list-table::
   :header-rows: 1

   * - contributor
     - devices
     - M1 (%)
     - M3 (%)
     - M4 (%)
   * - reference pair
     - MN1, MN2
     - 1.7 / 1.3
     - 1.6 / 1.2
     - 3.0 / 2.4
   * - reference mirror
     - MP1, MP2
     - 5.0 / 4.0
     - 4.8 / 3.8
     - 5.9 / 4.8
   * - reference resistor
     - RB
     - 0.2 / 0.2
     - 0.2 / 0.2
     - 0.2 / 0.2
   * - mirror output
     - MPB1, MPB3, MNB4
     - 1.4 / 1.3
     - 1.4 / 1.3
     - 1.0 / 0.8
   * - replica
     - MR1, MR3, MR4
     - 6.0 / 4.9
     - 3.6 / 3.3
     - 2.5 / 2.2
   * - the stage's own device
     - M1, M3, M4
     - 4.3 / 3.8
     - 2.5 / 2.7
     - 1.8 / 1.8
   * - all devices
     -
     - 8.1 / 6.8
     - 6.9 / 6.2
     - 7.0 / 6.0

slow_cold / typical; each line from 300 fixed-seed samples with only its devices mismatched
(idle bench, operating point of the whole front end, schematic cells, whose operating point the
extraction does not change), the last line from the rows idle_spread_m1, _m3 and _m4 (200
samples, extracted, CI run of 9cb9923 on a clean clone, 2026-12-21).

The reference mirror MP1/MP2 is the largest term of the reference: its threshold offset enters
the loop of the beta multiplier with a gain of about 1.8 (1 mV at MP1's gate moves the voltage
across RB by 1.8 mV at slow_cold). M1 and its replica carry a term that area does not reduce,
because the kit's mismatch model gives each instance one draw of channel-length offset (2 nm
sigma), and at l 0.13 um 2 nm moves a device's current by about 6 % at slow_cold. Before this
bias (a 7.2 kohm reference at 55 mV across RB at slow_cold with MN2 four times MN1, and
one-finger replicas), M1's spread was 13.0 % at slow_cold and the reference alone 8 %.

The gain follows M1's and M3's currents, so its spread at slow_cold is the row
gain_mismatch_slow_cold: a mean of 15.36 dB with a sigma of 0.44 dB over 30 samples, so
mean - 3 sigma is 14.04 dB against the 8 dB row (gain bench, extracted, the same CI run), where
the bias before read about 1.4 dB of sigma (an estimate from 300 samples' operating points). The same reference also narrows the corner spread. With more
voltage across RB the stage currents fall less at slow_cold (M1 0.89 against 0.79 mA) and rise
slightly less at fast_hot (1.99 against 2.08 mA), so the idle current reads 2.75 / 4.05 / 5.89
mA at slow_cold / typical / fast_hot against 2.38 / 3.87 / 5.94 mA before (idle bench,
extracted). With L1 retuned (Board parts) the gain reads 15.41 / 15.95 / 15.34 dB at slow_cold / typical /
fast_hot, against 11.58 / 16.61 / 18.76 dB before (gain bench, extracted; CI runs of 9cb9923
and 4c0e787).

Supply current
--------------

The constant-gm bias makes the idle current follow T/R of the poly resistors: about 2.8 mA at
slow_cold, 4.0 mA at typical and 5.9 mA at fast_hot (the table above), and 4.7 mA at typical
for mean + 3 sigma under mismatch (the row quiescent_mismatch). Under drive both stages
conduct class-B current pulses, so the supply current grows with the output: the table gives
it at 0 dBm and at P1dB with the efficiency (output power over vdd times the supply current of
the whole chip). Only the idle current at typical is a row (at most 5 mA).

Harmonics and the filter an application needs
----------------------------------------------

The output match is a high-pass L section (series C3 on chip, shunt L3 off chip); alone it
passes the class-AB stages' current pulses, about −15 dBc of the 2nd and 3rd harmonic at the
antenna (first-cut review F1). The application circuit therefore carries two series L-C traps
from lout (board side of its bond wire) to ground, which short lout near 1.83 GHz and
2.75 GHz; they are capacitive at 916 MHz, so L3 is 6.8 nH. With them the 2nd and 3rd harmonics
at the compression row's drive read about −43 to −45 dBc at the three corners (the table
above), and, before the gate networks and the re-balance, about −40 dBc for the band's lowest channel (wanted line 902 MHz) and −35.5 dBc
with both trap capacitors 0.05 pF low (comp bench at typical on the extracted leaves, in a
copy of the project, before lout's drawing was trimmed; 2026-12-20). The traps do nothing for the
4th and higher harmonics (3.66 GHz and up), which the high-pass match passes. They are far
stronger than the 2nd and 3rd and are not given here. The traps cost about 0.4 dB of gain. Parts: C0G capacitors and
inductors whose self-resonance lies well above 2.8 GHz; the board's pad capacitance and the
parts' own parasitics move the notches and must be checked on the application's board. An
application that must meet a stricter spurious limit than the traps give adds a low-pass
filter between rfout and the antenna. Its rejection from 1.83 GHz up to the highest harmonic
that the application's limit covers must be at least each harmonic's level less its limit.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the output
noise is an estimate: a .noise run of the cascode stage, the driver, the bias and the board at
their operating point, with the mixer stood in for by the thermal noise of its measured output
resistance (about 48 Ω) at rf, and the antenna taken as a noiseless load. The kit's poly
resistors make noise in that run (1.3-1.4 % of the total at the three corners, model bench in
the CI run named above the table; the bench fails if they are silent). The LO's switching, which folds noise from the baseband side and the LO harmonics, is
not in it.

The model and its limits
------------------------

``arbtx915/model.py`` is a memoryless complex-envelope chain::

    e1 = k_i·I + j·k_q·Q + L       mixer: its Thevenin voltage at rf
    e2 = e1 · G_cas(|e1|)          cascode stage: AM-AM and AM-PM
    e3 = e2 · G_drv(|e2|)          driver: AM-AM and AM-PM, e3 on the 50 Ω antenna

Its parameters come from block runs at the same corner on the extracted leaves, each block driven
through the source impedance it sees and loaded by its next stage (``arbtx915/modelbench.py``):
the mixer, driven by the bench's sources and loaded by the cascode stage, gives k_i, k_q, L and
its output impedance; the cascode stage, driven through that impedance and loaded by the
driver, and the driver, driven by the cascode stage, give their AM-AM and AM-PM from a staircase
of CW levels. The model's compression agrees with the transistors' within about 0.15 dB at
each corner (row model_agreement, at most 0.5 dB). What it leaves out:

- the mixer's own compression: the model takes the mixer as linear. Measured once with the mixer
  run's deck at larger drives (extracted cells of the CI run of cf4d3fa, typical, 2026-12-20, a
  run by hand, not a bench): −0.08 dB at a = 80 mV (above the compression row's drive) and −0.59 dB
  at full scale (200 mV), so the model's P1dB reads 0.1-0.2 dB high (``make p1db``);
- memory: the tanks' bandwidth (tens of MHz) and the bias feeds' time constants (20–80 ns) are
  fast against the 1.67 µs chip, but a memoryless chain has no intersymbol interference, so the
  raised-cosine signal's chip instants all see one envelope and one complex gain: the EVM at the
  chip instants is set by the noise and the LO leakage alone. The waveform EVM (the same fit over
  every sample) shows the AM-AM and AM-PM between the chips;
- CIM3 and harmonics: the stages act on the envelope's magnitude, and the I and Q paths'
  separate distortion in the mixer is not in it, so a constant-envelope tone makes no CIM3 in the
  model; harmonics are outside a complex-envelope model;
- frequency: the model holds at the wanted line; the mixer's output impedance is taken at one
  frequency (f_LO + 3 f_BB) and applied as a series R and C;
- the mixer's harmonics at rf (the 3·LO − BB line) do not reach the stages in the CW block runs;
- noise: the estimate above.

.. list-table:: Runs behind the characteristics
   :header-rows: 1

   * - source
     - run
   * - extracted, model
     - ``make test`` (CI) as named above the table
   * - make p1db
     - ``records/p1db/`` (its files name the commit)
   * - make datasheet
     - ``records/datasheet/`` (its files name the commit)
