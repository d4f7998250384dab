* arbtx915 model block run: the cascode stage and the driver (specification, section 7). The
* cascode stage is driven at rf through the mixer's measured output impedance (the deck adds
* the source and that impedance) and loaded by its next stage, the driver, through the probe
* Vp2 at ld1; the driver is driven by the cascode stage itself, the source it really sees, and
* loaded by the board's output network and the 50 ohm antenna. The bias cell feeds both; the
* mixer's common-mode sense bbcm, an input of the bias cell, sits at the baseband common mode.
* The drawn top's wiring loads are added (benches/lib/top_wires.sp). The baseband and LO pads
* of the board harness are left on their pads and bond wires, grounded at the source side.
*
* The deck sets bb_cm and adds: the source into rf, the antenna load Rant ant 0 50 and, for
* the driver, Vp2 ld1 ld1d 0 with Xdrv ld1d vb3 vb4 ld2 ls2 lout rfout vdd vss driver (left
* out for the cascode stage's output impedance at ld1).

Vsup vsup 0 {vdd}
Xbrd 0 0 0 0 0 0 0 0 vsup ant
+ bbip bbin bbqp bbqn loip loin loqp loqn vdd vss ld1 ld2 lout rfout ls1 ls2 board
Xcas rf vb1 ld1 ls1 vdd vss cascode
Xbias vdd vss bbcm vb1 vb3 vb4 vlob bias
Vbbcm bbcm 0 {bb_cm}
Xwires rf ld1 vb1 vb3 vb4 vlob bbcm vss top_wires
