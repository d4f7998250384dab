* arbtx915 bench drive levels, one place for every bench and measurement.
* a_0dbm: baseband leg amplitude (open-circuit peak) that gives 0 dBm at 916 MHz into the antenna
* at typical, the drive that the cim3 bench's search finds at typical on the extracted leaves
* (48.6 mV for +0.035 dBm, signoff sim of the cim3 bench on commit 9fb382e, 2026-12-21). The fn
* and lo benches use it, and the cim3 search starts from it.
.param a_0dbm = 0.0486
* a_ss: the small-signal drive, P_av = -30 dBm (a = 10 mV a leg).
.param a_ss = 0.01
* Full scale: 0.2 V a leg; no bench drives above it.
.param a_full = 0.2
* lo_amp: LO open-circuit peak a leg (V). A row's at = {lo_amp = ...} (or signoff's --at) reaches
* every deck that includes this file, because signoff repeats the parameter after the deck,
* where it wins over this line. The command benches write their own decks after signoff's
* header, so they take it from SIGNOFF_LO_AMP instead (arbtx915.benches.lo_amp). A deck may
* set its own value after the include (the idle bench: 0); an at overrides that too.
.param lo_amp = 0.35
