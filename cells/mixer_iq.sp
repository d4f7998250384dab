* mixer_iq: I/Q pair of sg13_lv passive quads (architecture, section 3).
* The hot side of both quads is joined to rf and the cold side is joined and AC-grounded on
* chip, so the single-ended output needs no balun. The switch gates sit at vlob (bbcm plus one
* switch-replica V_GS, just above threshold), so with the LO's 0.33 V peak at the gate each
* switch conducts for about half a cycle with soft edges.
* RF convention: rf follows bbip while loip is high, bbin while loin is high (I quad), and the
* same with bbqp/bbqn and loqp/loqn (Q quad): RF = Re{(I + jQ) e^{j w_LO t}}.
* Each of the eight switches is its own instance (separate mismatch draws; never m= copies).
* Junction areas: the kit computes as/ad/ps/pd from w and ng when they are left at zero.

.subckt mixer_iq bbip bbin bbqp bbqn loip loin loqp loqn vlob bbcm rf vss
* Switches: w = 48 um at l = 0.13 um gives about 25 ohm on-resistance at the LO crest against the
* 50 ohm baseband legs; six 8 um fingers. Wider adds LO load and clock feed-through.
XS1 rf   gip bbip vss sg13_lv_nmos w=48u l=0.13u ng=6
XS2 rf   gin bbin vss sg13_lv_nmos w=48u l=0.13u ng=6
XS3 cold gin bbip vss sg13_lv_nmos w=48u l=0.13u ng=6
XS4 cold gip bbin vss sg13_lv_nmos w=48u l=0.13u ng=6
XS5 rf   gqp bbqp vss sg13_lv_nmos w=48u l=0.13u ng=6
XS6 rf   gqn bbqn vss sg13_lv_nmos w=48u l=0.13u ng=6
XS7 cold gqn bbqp vss sg13_lv_nmos w=48u l=0.13u ng=6
XS8 cold gqp bbqn vss sg13_lv_nmos w=48u l=0.13u ng=6

* LO coupling: 4 pF (52 x 52 um MIM) per LO pin, about 43 ohm at 914 MHz against the two
* gates' 0.15 pF: the gate keeps about 0.9 of the pad swing.
XCL1 loip gip cap_cmim w=52u l=52u
XCL2 loin gin cap_cmim w=52u l=52u
XCL3 loqp gqp cap_cmim w=52u l=52u
XCL4 loqn gqn cap_cmim w=52u l=52u
* Gate feeds from vlob: 10 kohm rppd (w 1 um, l 38 um); tau = 10k x 4.15 pF = 41 ns, inside
* the 20-80 ns bias-feed rule, and 10k >> X^2/R of the coupling path, so the LO loses little.
XRG1 gip vlob vss rppd w=1u l=38u
XRG2 gin vlob vss rppd w=1u l=38u
XRG3 gqp vlob vss rppd w=1u l=38u
XRG4 gqn vlob vss rppd w=1u l=38u

* Cold side: 20 pF (116 x 116 um of MIM) to vss, 8.7 ohm at 914 MHz: an AC ground next to the
* quads' 25 ohm switches. Drawn as four 58 x 58 um units (one MIM is at most 75 x 75 um).
XCC cold vss cap_cmim w=58u l=58u m=4

* bbcm: common-mode sense of the I legs, 2 x 2 kohm rppd (w 2 um, l 15 um). 4 kohm across the
* I pair loads the 100 ohm differential source by 0.1 dB. The bias block's switch replica hangs
* from this node and takes its current back out of it, so bbcm stays within 1 mV of the legs'
* common mode.
XRS1 bbip bbcm vss rppd w=2u l=15u
XRS2 bbin bbcm vss rppd w=2u l=15u

.ends mixer_iq
