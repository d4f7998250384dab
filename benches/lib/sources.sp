* arbtx915 bench sources and harness: the supply ramp, the baseband and LO sources through
* 50 ohm, the board harness (benches/lib/board.sp) and the 50 ohm antenna; the chip is the
* including file's. benches/lib/frontend.sp puts the top cell on these pads; the model's
* mixer run (benches/lib/mixer_run.sp) wires the leaves itself. The parameters a_leg, lo_amp,
* t_on, v_start and t_ramp are described in benches/lib/frontend.sp.
*
* f_lo and f_bb come from benches/lib/channel.sp, which the deck includes before this file
* (a deck may set f_bb = 0 instead: the baseband then sits at a DC offset, I = a, Q = 0).
.param bb_cm = 0.3

Vsup vsup 0 PWL(0 {v_start} {t_ramp} {vdd})

* LO and baseband: off (LO legs at 0 V, baseband legs at the 0.3 V common mode) until t_on, then
* their amplitude rises linearly over t_rise = 20 ns (18 LO cycles, short against the 300 ns of
* settling) to a_leg and lo_amp: a sine switched on at its crest would be a step, which through
* the LO coupling caps pushes the switch gates lo_amp past their steady peak for a feed time
* constant. t' = time - t_on; env(t') the ramp from 0 to 1.
.param t_rise = 20n
.func arb_env(x) {min(1, max(0, x/t_rise))}

* Baseband legs: 0.3 V common mode, 50 ohm each. I = a cos, Q = a sin.
Bbip sbip 0 V = {bb_cm} + {a_leg}*arb_env(time-{t_on})*cos(2*pi*{f_bb}*(time-{t_on}))
Bbin sbin 0 V = {bb_cm} - {a_leg}*arb_env(time-{t_on})*cos(2*pi*{f_bb}*(time-{t_on}))
Bbqp sbqp 0 V = {bb_cm} + {a_leg}*arb_env(time-{t_on})*sin(2*pi*{f_bb}*(time-{t_on}))
Bbqn sbqn 0 V = {bb_cm} - {a_leg}*arb_env(time-{t_on})*sin(2*pi*{f_bb}*(time-{t_on}))
Rbip sbip bbip_s 50
Rbin sbin bbin_s 50
Rbqp sbqp bbqp_s 50
Rbqn sbqn bbqn_s 50

* LO legs: quadrature sine, 50 ohm each, AC-coupled on chip. loip = cos, loin = -cos,
* loqp = -sin, loqn = sin.
Blip slip 0 V = {lo_amp}*arb_env(time-{t_on})*cos(2*pi*{f_lo}*(time-{t_on}))
Blin slin 0 V = -{lo_amp}*arb_env(time-{t_on})*cos(2*pi*{f_lo}*(time-{t_on}))
Blqp slqp 0 V = -{lo_amp}*arb_env(time-{t_on})*sin(2*pi*{f_lo}*(time-{t_on}))
Blqn slqn 0 V = {lo_amp}*arb_env(time-{t_on})*sin(2*pi*{f_lo}*(time-{t_on}))
Rlip slip loip_s 50
Rlin slin loin_s 50
Rlqp slqp loqp_s 50
Rlqn slqn loqn_s 50

Xbrd bbip_s bbin_s bbqp_s bbqn_s loip_s loin_s loqp_s loqn_s vsup ant
+ bbip bbin bbqp bbqn loip loin loqp loqn vdd vss ld1 ld2 lout rfout ls1 ls2 board

* Antenna: 50 ohm.
Rant ant 0 50
