arbtx915 fn: the whole front end from power-up, at the 0 dBm drive
* The supply ramps from zero over 200 ns (the transient starts from the operating point with the
* supply at 0 V, where every node of the chip sits at 0 V and the baseband legs at their common
* mode: a consistent state, where uic's all-zero start was not, and the trapezoidal rule rang on
* it) with LO and baseband off; the bias settles until 1000 ns (at
* slow_cold the beta multiplier starts about 250 ns after the ramp and vlob, with the gate feeds,
* settles 250 ns later)
* (vlob is printed at LO start and as its mean over the window, one whole period of the 2 MHz
* tone, which vlob follows through bbcm by design: the two agree within 1 %, design review R11);
* then LO and baseband run, 200 ns settle and a coherent 500 ns window is written.
* The post-run measurement prints the 916 MHz line's margin over every other line from 900 to
* 932 MHz (fn.wanted_margin_db) and the output lines.
.include benches/lib/fn_run.sp
* The drawn top's wiring between the leaves (the top is simulated as its schematic here).
.include benches/lib/top_wires.sp
Xwires xdut.rf ld1 xdut.vb1 xdut.vb3 xdut.vb4 xdut.vlob xdut.bbcm vss top_wires
.end
