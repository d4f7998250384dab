* arbtx915 front-end bench circuit: sources through 50 ohm, the board harness, the chip and
* the 50 ohm antenna load. Decks include cells/arbtx915.sp, benches/lib/board.sp and this
* file, and set the parameters below before it.
*   a_leg   baseband open-circuit peak a leg (V); full scale is 0.2 V
*   lo_amp  LO open-circuit peak a leg (V), from benches/lib/drive.sp
*   t_on    LO and baseband start (s); before it the LO legs sit at 0 V and the baseband
*           legs at their 0.3 V common mode
*   v_start supply at t = 0 (0 for a power-up ramp, vdd for a bench that starts from the
*           operating point) and t_ramp the ramp to vdd (s)
* Convention (architecture, section 2): RF = Re{(I + jQ) e^{j w_LO t}}, I = a cos, Q = a sin of
* the 2 MHz tone, N legs in antiphase: the wanted line is 916 MHz and CIM3 is 908 MHz.

* The sources, the board harness and the antenna (benches/lib/sources.sp), then the chip on
* its pads.
.include sources.sp

Xdut vdd vss bbip bbin bbqp bbqn loip loin loqp loqn ld1 ld2 lout rfout ls1 ls2 arbtx915

* The drive, recorded as a node so that each run's raw file carries it.
Vrec_a arec 0 {a_leg}
