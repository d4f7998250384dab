* arbtx915 model block run: the I/Q mixer (specification, section 7). The leaves are wired here,
* not through the top cell: the mixer's LO ports take the quadrature legs in their own order,
* so a slip in the top cell's wiring cannot reach the model's parameters (architecture,
* section 9). The mixer is driven by the bench's 50 ohm baseband and LO sources through the
* board (benches/lib/sources.sp) and loaded by its next stage, the cascode stage, with the
* cascode's own load the board's L1 branch at ld1 (the driver's input impedance hardly
* reaches the mixer through the cascode: the mixer's output phasor moved by 0.2 % with the
* driver added, extracted cells at typical, 2026-12-20). The bias cell feeds both, as in the
* top cell, and the drawn top's wiring loads are added (benches/lib/top_wires.sp).
*
* Probes: Vp1 carries the current from the mixer's output node rf into the cascode, and Iinj
* injects a small test current into rf at f_inj, a line the chain makes next to nothing of,
* for the mixer's output impedance: Z1 = v(rf)/(i_inj - i(Vp1)) at f_inj.
* Parameters set by the deck before this file: a_leg, lo_amp, t_on, v_start, t_ramp, f_lo,
* f_bb (channel), i_inj (A peak) and f_inj (Hz).

.include sources.sp

Xmix bbip bbin bbqp bbqn loip loin loqp loqn vlob bbcm rf vss mixer_iq
Vp1 rf rfc 0
Xcas rfc vb1 ld1 ls1 vdd vss cascode
Xbias vdd vss bbcm vb1 vb3 vb4 vlob bias
Xwires rf ld1 vb1 vb3 vb4 vlob bbcm vss top_wires
Iinj 0 rf SIN(0 {i_inj} {f_inj})
