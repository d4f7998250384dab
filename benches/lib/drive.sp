* arbtx915 bench drive levels, one place for every bench and measurement.
* a_0dbm: baseband leg amplitude (open-circuit peak) that gives 0 dBm at 916 MHz into the antenna
* at typical: 73 mV (P_av = -12.7 dBm), the drive that the cim3 bench's search finds at typical
* (schematic, signoff run of the configuration); the small-signal gain there is 12.4 dB and the
* class-AB stages expand by 0.4 dB. The fn and lo benches use it.
.param a_0dbm = 0.073
* a_ss: the small-signal drive, P_av = -30 dBm (a = 10 mV a leg).
.param a_ss = 0.01
* Full scale: 0.2 V a leg; no bench drives above it.
.param a_full = 0.2
