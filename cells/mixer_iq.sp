* mixer_iq: I/Q pair of passive sg13_lv quads with a single-ended output at rf

.subckt mixer_iq bbip bbin bbqp bbqn loip loin loqp loqn vlob bbcm rf vss
* Switch quads
* rf follows bbip while loip is high and bbqp while loqp is high, which makes
* RF = Re{(I + jQ) e^{j w_LO t}}. Keep the eight switches as separate instances, not m= copies,
* so that each one gets its own mismatch draw.
* 48 um in six 8 um fingers at l 0.13 um, low on-resistance against the 50 ohm baseband legs.
* Wider adds LO load and clock feed-through.
XS1 rf   gip bbip vss sg13_lv_nmos w=48u l=0.13u ng=6
XS2 rf   gin bbin vss sg13_lv_nmos w=48u l=0.13u ng=6
XS3 cold gin bbip vss sg13_lv_nmos w=48u l=0.13u ng=6
XS4 cold gip bbin vss sg13_lv_nmos w=48u l=0.13u ng=6
XS5 rf   gqp bbqp vss sg13_lv_nmos w=48u l=0.13u ng=6
XS6 rf   gqn bbqn vss sg13_lv_nmos w=48u l=0.13u ng=6
XS7 cold gqn bbqp vss sg13_lv_nmos w=48u l=0.13u ng=6
XS8 cold gqp bbqn vss sg13_lv_nmos w=48u l=0.13u ng=6

* LO coupling
* 4 pF (52 x 52 um) per LO pin, 43 ohm at 914 MHz, large against its two switch gates
XCL1 loip gip cap_cmim w=52u l=52u
XCL2 loin gin cap_cmim w=52u l=52u
XCL3 loqp gqp cap_cmim w=52u l=52u
XCL4 loqn gqn cap_cmim w=52u l=52u
* Gate feeds from vlob
* The gates idle at vlob, just above threshold, so each switch conducts for about half an LO
* cycle with soft edges.
* 10 kohm rppd (w 1 um, l 38 um), tau 10k x 4 pF = 40 ns within the 20-80 ns feed window.
* It is far above the coupling path's X^2/R, so the LO loses little.
XRG1 gip vlob vss rppd w=1u l=38u
XRG2 gin vlob vss rppd w=1u l=38u
XRG3 gqp vlob vss rppd w=1u l=38u
XRG4 gqn vlob vss rppd w=1u l=38u

* Cold side AC ground
* The quads' cold side is grounded on chip, so the single-ended output needs no balun.
* 20 pF, 8.7 ohm at 914 MHz, as four 58 x 58 um units because one MIM is at most 75 x 75 um
XCC cold vss cap_cmim w=58u l=58u m=4

* Baseband common-mode sense
* 2 x 2 kohm rppd (w 2 um, l 15 um), light against the 100 ohm differential source.
* The bias cell's switch replica hangs from bbcm, and the bias cell takes its current back out.
XRS1 bbip bbcm vss rppd w=2u l=15u
XRS2 bbin bbcm vss rppd w=2u l=15u

.ends mixer_iq
