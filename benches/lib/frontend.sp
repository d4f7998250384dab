* arbtx915 front-end bench circuit: sources through 50 ohm, the board harness, the chip and
* the 50 ohm antenna load. Decks include cells/arbtx915.sp, benches/lib/board.sp and this
* file, and set the parameters below before it.
*   a_leg   baseband open-circuit peak a leg (V); full scale is 0.2 V
*   lo_amp  LO open-circuit peak a leg (V), 0.35 V in every bench
*   t_on    LO and baseband start (s); before it they sit at their DC levels
*   v_start supply at t = 0 (0 for a power-up ramp, vdd for a bench that starts from the
*           operating point) and t_ramp the ramp to vdd (s)
* Convention (architecture, section 2): RF = Re{(I + jQ) e^{j w_LO t}}, I = a cos, Q = a sin of
* the 2 MHz tone, N legs in antiphase: the wanted line is 916 MHz and CIM3 is 908 MHz.
* LO: loip = cos, loin = -cos, loqp = -sin, loqn = sin (SIN phases 90, 270, 180, 0 degrees).

.param f_lo = 914e6
.param f_bb = 2e6
.param bb_cm = 0.3

Vsup vsup 0 PWL(0 {v_start} {t_ramp} {vdd})

* Baseband legs: 0.3 V common mode, 50 ohm each.
Vbip sbip 0 SIN({bb_cm} {a_leg} {f_bb} {t_on} 0 90)
Vbin sbin 0 SIN({bb_cm} {a_leg} {f_bb} {t_on} 0 270)
Vbqp sbqp 0 SIN({bb_cm} {a_leg} {f_bb} {t_on} 0 0)
Vbqn sbqn 0 SIN({bb_cm} {a_leg} {f_bb} {t_on} 0 180)
Rbip sbip bbip_s 50
Rbin sbin bbin_s 50
Rbqp sbqp bbqp_s 50
Rbqn sbqn bbqn_s 50

* LO legs: quadrature sine, 50 ohm each, AC-coupled on chip.
Vlip slip 0 SIN(0 {lo_amp} {f_lo} {t_on} 0 90)
Vlin slin 0 SIN(0 {lo_amp} {f_lo} {t_on} 0 270)
Vlqp slqp 0 SIN(0 {lo_amp} {f_lo} {t_on} 0 180)
Vlqn slqn 0 SIN(0 {lo_amp} {f_lo} {t_on} 0 0)
Rlip slip loip_s 50
Rlin slin loin_s 50
Rlqp slqp loqp_s 50
Rlqn slqn loqn_s 50

Xbrd bbip_s bbin_s bbqp_s bbqn_s loip_s loin_s loqp_s loqn_s vsup ant
+ bbip bbin bbqp bbqn loip loin loqp loqn vdd vss ld1 ld2 lout rfout ls1 ls2 board

Xdut vdd vss bbip bbin bbqp bbqn loip loin loqp loqn ld1 ld2 lout rfout ls1 ls2 arbtx915

* Antenna: 50 ohm.
Rant ant 0 50

* The drive, recorded as a node so that each run's raw file carries it.
Vrec_a arec 0 {a_leg}
