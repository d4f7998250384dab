Layout of the core
==================

One klayout.db script draws the core: ``layout/arbtx915.py`` (``make layout``) draws each cell
from ``layout/CELL.py`` with the kit's PCells for every device, straight wires and via stacks
(``layout/lyt.py``), one GDS a cell in ``build/layout/`` (never committed). The top cell
``layout/top.py`` draws the four leaves, reads their sizes and port labels from the drawn cells,
places them and wires them; the pads stay outside the core and the top's ports are labelled on
metal at its edge. ``doc/core.png`` is the drawn core (``doc/layout_png.py``).

.. image:: core.png

Floorplan and areas
-------------------

Signal flow left to right: the mixer (turned 90 degrees, so that rf, the baseband pins, bbcm and
vlob face the cascode and the LO pins face the core's top and bottom edges), the cascode with the
bias block above it, then the driver. Supplies run as 8 um TopMetal2 rails along the bottom
edge with a column to each leaf's supply pin; rf is 90 um of 4 um TopMetal1, ld1 runs from the
cascode's top to the core's edge with a branch to the driver's input, vb4 crosses the bias block
on TopMetal2.

Areas (``CELL.area_um2`` of the drawn cells, ``signoff run`` of each cell's configuration; the
bias and the core from the CI run of 9cb9923 (2026-12-21), the other leaves from the CI runs of
2026-12-20 and 2026-12-21, which agree):

=========  =============  ===========
cell       size (um)      area (um2)
=========  =============  ===========
mixer_iq   255.0 x 200.6        51153
cascode    212.7 x 124.6        26502
driver     248.6 x 122.1        30354
bias       153.7 x 132.2        20316
arbtx915   803.2 x 291.8       234368
=========  =============  ===========

The core is 0.234 mm2, within the plan's 0.25 mm2; the MIMs take about 0.06 mm2 of it. The bias
block overhangs the cascode's left edge, which leaves an empty strip of about 36 x 125 um under
it.

What is matched, and how
------------------------

- Mixer (the specification's common-centroid I and Q quads): one row of the sixteen half-switch
  units (24 um, 3 fingers each) of both quads, in the order S1 S5 S3 S7 S2 S6 S4 S8 and its mirror
  image, so that each switch's two halves sit symmetrically about the row's centre, with a
  one-finger dummy tied to vss at each end and a ptap1 ring around the row. rf leaves upward and
  the cold node downward at the centre. Each LO net has one Metal3 track above the row and one
  below, in mirrored order, joined by a Metal4 link at a row end: the four LO lines have equal
  lengths and cross the same nets, with vss shields beside every track. In the extraction
  (``make extracted`` in the CI run of cf4d3fa) the four gate nets lie within 1.2 fF of each
  other (60.6-61.8 fF to vss) and the four LO pins within 0.1 fF (13.8-13.9 fF); the LO at rf of
  the extracted mixer with its baseband at rest is -96.2 to -97.0 dBm over the three corners
  (mixer_iq conversion bench, same CI run; schematic runs of the same bench read -116 to
  -123 dBm, numerical noise).
- Bias: the PMOS mirror (MP1, MP2, MPB1, MPB3) as one 103-finger device of 8 um fingers with
  MP1 and MP2 at its centre (the centroids of all four within half a finger of each other; 33
  MPB3 fingers leave one alone at the right end, balanced by shifting the right-hand MPB3
  strips one step inward); the core NMOS in units of two 8 um fingers at l 2 um, MN2 x4, MN1,
  MN2 x4, common-centroid; MR1 as one four-finger device beside MRL, MR3 one three-finger
  device; the vlob buffer's input pair MA1/MA2 as one ABBA device.
- Stages: M1 (48 fingers of 5 um) under M2 (50 fingers of 10 um) sharing the d1 bus; M4 as two
  60-finger halves mirrored about one lout bus, its n-well tied to ld2 by ntap1s under one NWell
  box; M3's 50 um of diffusion between two ptap1 strips with a third along the driver's bottom
  edge, every part of it within 14.1 um of a substrate tie (LU.b: 20 um).

The simulated netlist: the extraction with its fingers merged
-------------------------------------------------------------

The kit's extraction (Magic, through ``signoff extract``) writes one device a finger: 394 MOS
for the core against 28 in the schematic. Simulated that way, the chain's transients take about
ten times as long (gain bench at typical: 8.5 min against 50 s), which the CI budget does not
hold. The kit's model also gives a one-finger sg13_hv device a far smaller gate resistance than
the same fingers as one instance: M3's input conductance at 916 MHz is 0.02 mS finger by finger,
0.64 mS as one 60-finger device and 0.70 mS in the schematic (AC runs of M3 alone at typical, an
exploration deck). Finger by finger, with no gate wiring at all, the chain read 19.8 dB of gain
at typical; the first merge took the one-instance figure, and the drawn core now takes the
fingers' own with the drawn wiring in series (below).

So every configuration names its own extracted netlist (``extracted``, the route that the
sign-off tool offers for a project's own extraction): ``make extracted`` runs the kit's
extraction of each cell (``signoff extract``) and ``layout/merge_fingers.py`` joins the parallel
fingers of each device into one instance (w summed, ng the finger count, the junction areas and
perimeters summed on their nets), as the layout-versus-schematic match does, and keeps every
extracted capacitor and every passive as extracted. The sign-off tool checks that the netlist
matches the schematic and holds Magic's capacitance.

One instance with ng = N is not the same device to the kit's sg13_hv cards, though: PSP adds
their gate-resistance offset rgo (35 ohm NMOS, 15 ohm PMOS) once per instance, where N fingers
in parallel divide it by N, so a merged 60-finger M3 read about 36 ohm of gate resistance where
its fingers read about 1.2 ohm. The merge therefore writes M2, M3 and M4 as m copies of one
finger (ng = 1, m = N, w and the junctions a finger's share), which the layout-versus-schematic
match accepts as the same device. Copies share one mismatch draw, and no mismatch row depends
on these three; the matched devices (the switches, the bias cell) stay one instance each. The
capacitance-only extraction keeps no gate wiring at all, so the merge also puts each RF
device's drawn gate network in series with its gate (next section).

Gate networks as drawn
----------------------

Each RF device's gate is fed through drawn wiring: a via stack from the gate net's TopMetal1,
a Metal1 strap or plate, the GatPoly contacts, and the poly fingers themselves. The drawing
script describes that wiring as it draws it (``layout/gatenet.py``): straps and plates as metal
runs of their drawn length and width, each via stack from its drawn cut counts, the contacts
shared out among the fingers, and each finger as a poly line with its gate load spread along
it. Sheet and cut resistances are the kit's typical ones (its parasitics file: GatPoly 7,
Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 ohm/sq; Cont 15, Via1 to Via4 9, TopVia1
2.2 ohm a cut). The network is reduced to the series resistance that an RC network shows at low
frequency: with every finger's gate charging at the same rate, R = sum(R_k I_k^2) / I^2. A
finger fed from one end reads a third of its end-to-end resistance, fed from both a twelfth.

The sg13_lv cards model no poly resistance (no rshg, no rgo), so for M1 and the switches the
resistor in the netlist is the whole drawn network, poly included. They do carry rint, the
contact between the gate's silicide and its poly over the gate area, which PSP adds as
rint / (W L) a finger (1.3e-11 ohm m2 on the NMOS card), and ngspice simulates it: M1 alone as
merged reads 0.418 ohm in series with its gate at 1 GHz, and an explicit 0.42 ohm resistor in
front of it adds exactly its own value; a switch reads 2.09 ohm (AC deck of one device at
typical with the kit's models, model). That part is counted as the card's, not written again.
The sg13_hv cards do model their fingers' poly (rshg 20 ohm/sq NMOS, 40 ohm/sq PMOS), as if
contacted at both ends (the kit's wrapper fixes ngcon = 2), and add rgo. The drawn network
counts their fingers with the card's rshg as drawn (one end), and the resistor in the netlist
is that less the card's own poly part. The layout script writes each cell's networks to
``build/layout/CELL.gates.json`` and prints them; the merge refuses a network whose device it
cannot find once in the extraction. ``tests/test_gatenet.py`` checks the reduction on
geometries with known answers (one finger from one end and from both, fingers in parallel, a
loaded strap fed from one end and from both, the kit's via figures, the cards' own parts) and
the merge on a small netlist.

Each device as drawn, computed by the layout script (``make layout``); "card" is what the
device's card adds by itself (rint, and for the sg13_hv ones rshg and rgo as m copies),
"series" the resistor written into the netlist:

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 8 12 12

   * - device
     - gate drawing
     - drawn
     - card
     - series
     - in all
   * - M1
     - 48 x 5 um fingers, one end; Metal1 plate under the ls1 bus; stack with 4 TopVia1
     - 3.91
     - 0.42
     - 3.91
     - 4.33
   * - M2
     - 50 x 10 um, one end; 2 um Metal1 strap under the ld1 bus; stack with 4 TopVia1
     - 5.32
     - 1.45
     - 4.58
     - 6.03
   * - M3
     - 60 x 10 um, one end; Metal1 plate under the ls2 bus; stack with 4 TopVia1
     - 4.63
     - 1.21
     - 4.01
     - 5.23
   * - M4
     - 2 x 60 x 10 um, one end; 0.9 um straps joined in a Metal1 plate; stack with 4 TopVia1
     - 5.24
     - 0.82
     - 4.55
     - 5.37
   * - S1-S8
     - 2 x 3 x 8 um, one end; one contact a unit, Metal2 stub to the LO track
     - 39.5-40.2
     - 2.09
     - 39.5-40.2
     - 41.6-42.3

Resistances in ohm. The card column is ``layout/gatenet.py``'s, from the drawn geometry; the
model's own gate resistance (rg in an operating point of each device alone at typical, model)
agrees within 0.01 ohm, 0.05 ohm for M4.

Of the drawn figures, the poly fingers take 1.87 (M1), 2.96 (M2), 2.47 (M3), 2.78 (M4) and 23.9
ohm (a switch), each stack 1.19 ohm, and a switch's contacts and stub 14.3 ohm. The drawing
before (a 0.3 um Metal1 strap fed from one end through a 2 x 2 stack with one TopVia1, M1 as 24
fingers of 10 um) computes to 26.6, 18.9, 22.8 and 17.0 ohm in series for M1 to M4 with the
same reduction. The kit's via-stack PCell draws one TopVia1 whatever its size, 2.2 ohm on its
own, so the gate stacks add a 2 x 2 grid of Metal5-to-TopMetal1 vias. The plates under the
ls1 and ls2 buses add a few fF between gate and source, beside Cex1 and Cex2 on the same pair.

Not counted: the LO tracks, links and feeds of the mixer (the LO net itself, shared by two
switches, about 5 ohm of 1 um Metal3 end to end), the GatPoly bar beside each Metal1 strap
(parallel to a strap of a hundredth of its resistance), and the kit's corner spread of sheet
resistance. The switches keep their first drawing, 40 ohm against the plan's 10: their gates
sit behind the 4 pF LO coupling, where 40 ohm in series with a switch pair's gates sets a pole
near 50 GHz.

The m copies of M2, M3 and M4 also divide the cards' substrate and well resistances (rbulko
and rwello, 0.002 ng / w on the sg13_hv NMOS card, 200 ohm for one 10 um finger) by the finger
count, which the schematic's one instance does not. To size that effect alone, the three
devices were written back as ng = N, m = 1 with the series resistor lowered by rgo (1 - 1/N),
so that the model reports the same gate resistance as the copies (an operating point of each
device alone). Against that netlist, the one as written reads 0.95 dB more gain, an S22 higher
by 1.1 dB at typical and 0.6 dB at fast_hot, and about half the least Rollett K:

====================  ==================  ==================
figure                as written (m = N)  ng = N, m = 1
====================  ==================  ==================
gain, typical (dB)    16.61               15.66
S22, typical (dB)     -17.71              -18.83
S22, fast_hot (dB)    -12.76              -13.38
K, typical/fast_hot   4.12 / 4.01         7.80 / 7.09
====================  ==================  ==================

Gain and sp benches, extracted (signoff sim on commit 90426b7 with the merged netlists and a
copy of them); M2 alone takes 0.58 dB of the gain, M3 and M4 together 0.39 dB.

What extraction changed
-----------------------

Extraction also replaces the schematic's pre-layout device description (``pre_layout = 1``:
larger gate overlap capacitance in the kit's model) with the drawn devices' own, and adds the
wiring. The top's wiring between the leaves (the extracted top's net capacitance less what the
leaves' own extractions put there; ``make extracted`` in the CI runs of 17b4713 and cf4d3fa)
is 16 fF at rf, 37 fF at ld1, 26 / 43 / 28 fF at vb1 / vb3 /
vb4, 7.5 fF at vlob, 9 fF at bbcm and 3 fF at lout; the benches of the sign-off configuration,
which simulate the extracted leaves under the schematic top, add it as loads
(``benches/lib/top_wires.sp``), and the core's own configuration simulates the extracted top.

lout (first-cut review F7): in the extractions of 17b4713 and cf4d3fa the driver's lout had
11 fF to ground and 127 fF in all, 82 fF of it to the fold node ld2 and 29 fF to vb4 from M4's
10 um Metal1 drain strips beside its source strips and gate fingers (the figure of 116 fF to
ld2 given here before was misread). M4's drain strips now keep only their top 5 um of contacts
and Metal1 (layout/driver.py, trim_strips; the diffusion as drawn, so the same device): lout
reads 83.8 fF in all on the extracted driver and 87.0 fF in the extracted top (48.7 fF to ld2,
19.0 fF to vb4, 13.7 fF to vss; make extracted, 2026-12-20), under the plan's 100 fF line. The
attempts and what they did to S22 are in the design review, case F7. The table below is from
before that change.

The rows before and after, typical / slow_cold / fast_hot. Before: the first cut's schematic
(CI run of 2026-12-19 on commit cf89ac6, gear integration, M1 160 um, estimated 20 fF wire
loads). After: the extracted leaves with merged fingers under the schematic top with the drawn
top's wiring (CI run of 2026-12-20 on commit 17b4713, M1 240 um). The spur row's definition
changed between the two (first-cut review F2), so its figures are not alike.

=================  ===========================  ===========================
row                schematic (cf89ac6)          extracted (17b4713)
=================  ===========================  ===========================
function (dB)      43.7 / 44.5 / 42.9           43.6 / 41.3 / 43.0
gain (dB)          12.1 / 9.8 / 13.3            14.2 / 11.5 / 15.8
compression (dB)   -0.28 / -1.41 / +0.44        -0.49 / -1.91 / +0.36
cim3 (dBc)         -45.8 / -42.1 / -47.4        -49.3 / -45.0 / -50.2
s22 (dB)           -22.9 / -15.3 / -16.3        -18.2 / -16.0 / -13.9
lo_leakage (dBc)   -50.6 (typical, 30 samples)  -48.1 (typical, 30 samples)
quiescent (mA)     4.52 (typical)               4.54 (typical)
stability_k        11.6 / 11.4 / 12.3           7.6 / 8.2 / 7.2
stability_delta    0.976 / 0.977 / 0.975        0.976 / 0.977 / 0.975
stress_lv (V)      1.18 / 1.24 / 1.11           1.17 / 1.24 / 1.11
stress_hv (V)      2.20 / 1.92 / 2.42           2.27 / 1.98 / 2.53
vlob phase margin  73.4 / 71.9 / 74.4 deg       73.4 / 71.9 / 74.5 deg
=================  ===========================  ===========================

The core's own configuration (signoff/core.toml) runs the function row on the extracted top,
wiring between the leaves included: 43.7 / 41.3 / 43.1 dB in the same CI run.

With the gate networks
----------------------

The rows on the netlists with the drawn gate networks and the stages re-balanced (M1 1.28, M3
1.33, M4 1.11 mA at typical), typical / slow_cold / fast_hot, extracted. Before: the merged
netlists without gate networks (CI run of 06a26c5). After: the CI run of 4c0e787.

=================  ===========================  ===========================
row                before (06a26c5)             after (4c0e787)
=================  ===========================  ===========================
function (dB)      43.7 / 41.2 / 43.0           44.1 / 40.1 / 43.8
gain (dB)          13.8 / 11.0 / 15.5           16.6 / 11.6 / 18.8
compression (dB)   -0.47 / -1.89 / +0.34        -0.23 / -1.89 / +0.20
cim3 (dBc)         -48.7 / -43.2 / -50.6        -48.1 / -44.1 / -50.1
s22 (dB)           -21.0 / -15.6 / -13.8        -17.7 / -14.6 / -12.8
stability_k        9.2 / 10.0 / 8.6             4.1 / 4.4 / 4.0
quiescent (mA)     4.54 / 2.87 / 6.86           3.87 / 2.38 / 5.94
stress_lv (V)      1.17 / 1.24 / 1.10           1.21 / 1.28 / 1.14
stress_hv (V)      2.27 / 1.99 / 2.53           2.39 / 2.12 / 2.65
=================  ===========================  ===========================
