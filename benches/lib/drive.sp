* arbtx915 bench drive levels, one place for every bench and measurement.
* a_0dbm: baseband leg amplitude (open-circuit peak) that gives 0 dBm at 916 MHz into the antenna
* at typical: 61.2 mV (P_av = -14.3 dBm), the drive that the cim3 bench's search finds at typical
* on the extracted leaves with the board's harmonic traps (61.23 mV for +0.02 dBm; signoff sim of
* the cim3 bench, 2026-12-20); the small-signal gain there is 13.8 dB and the class-AB stages
* expand by 0.5 dB. The fn and lo benches use it, and the cim3 search starts from it.
.param a_0dbm = 0.0612
* a_ss: the small-signal drive, P_av = -30 dBm (a = 10 mV a leg).
.param a_ss = 0.01
* Full scale: 0.2 V a leg; no bench drives above it.
.param a_full = 0.2
