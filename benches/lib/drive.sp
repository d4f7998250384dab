* arbtx915 bench drive levels, one place for every bench and measurement.
* a_0dbm: baseband leg amplitude (open-circuit peak) that gives about 0 dBm at 916 MHz into
* the antenna at typical: P_av = a^2 / 100 ohm = -12 dBm for a conversion gain near 12 dB
* (schematic, gain bench at typical). The fn and lo benches use it.
.param a_0dbm = 0.079
* a_ss: the small-signal drive, P_av = -30 dBm (a = 10 mV a leg).
.param a_ss = 0.01
* Full scale: 0.2 V a leg; no bench drives above it.
.param a_full = 0.2
