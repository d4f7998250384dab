* arbtx915 bias hints: the running state of the self-biased loops' nodes, for the benches'
* .nodeset lines (the prefix of each node is the bench's own). A failed operating point falls
* back to ngspice's transient one, which can land in the loops' zero state, and with the
* extracted cells at slow_cold the hints on pg, ng and sn alone were not enough (design review
* F4). Values: the operating points of the idle bench on the extracted cells at slow_cold,
* typical and fast_hot (2026-12-21), as straight lines in the supply through the three corners
* (1.08, 1.2, 1.32 V); they are hints, and a crossed corner needs none to be exact.
.param hint_pg = {vdd - 0.652 + 0.899*(vdd - 1.2)}
.param hint_ng = {0.748 - 0.453*(vdd - 1.2)}
.param hint_sr = {0.1113 + 0.210*(vdd - 1.2)}
.param hint_vlob = {0.809 - 0.596*(vdd - 1.2)}
.param hint_y = {vdd - 0.431 + 0.516*(vdd - 1.2)}
.param hint_a = {vdd - 0.423 + 0.508*(vdd - 1.2)}
.param hint_xo = {hint_vlob + 0.03}
* The replicas' outputs to the stages, hints too: with the board's harmonic traps the sp bench's
* operating point at slow_cold fell to the transient fallback with the nine hints above alone,
* and the startup and loop benches' did after the replicas were re-sized. Values: the running
* state of the idle bench on the extracted cells (vb1 0.569 / 0.486 / 0.414 V, vb3 0.796 / 0.720 /
* 0.648 V, vb4 0.259 / 0.468 / 0.674 V at slow_cold / typical / fast_hot).
.param hint_vb1 = {0.486 - 0.646*(vdd - 1.2)}
.param hint_vb3 = {0.720 - 0.617*(vdd - 1.2)}
.param hint_vb4 = {0.468 + 1.731*(vdd - 1.2)}
