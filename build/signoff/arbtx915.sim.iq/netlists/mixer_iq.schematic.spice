* mixer_iq
.subckt mixer_iq bbip bbin bbqp bbqn loip loin loqp loqn vlob bbcm rf vss
XS1 rf gip bbip vss sg13_lv_nmos w=48u l=0.13u ng=6
XS2 rf gin bbin vss sg13_lv_nmos w=48u l=0.13u ng=6
XS3 cold gin bbip vss sg13_lv_nmos w=48u l=0.13u ng=6
XS4 cold gip bbin vss sg13_lv_nmos w=48u l=0.13u ng=6
XS5 rf gqp bbqp vss sg13_lv_nmos w=48u l=0.13u ng=6
XS6 rf gqn bbqn vss sg13_lv_nmos w=48u l=0.13u ng=6
XS7 cold gqn bbqp vss sg13_lv_nmos w=48u l=0.13u ng=6
XS8 cold gqp bbqn vss sg13_lv_nmos w=48u l=0.13u ng=6
XCL1 loip gip cap_cmim w=52u l=52u
XCL2 loin gin cap_cmim w=52u l=52u
XCL3 loqp gqp cap_cmim w=52u l=52u
XCL4 loqn gqn cap_cmim w=52u l=52u
XRG1 gip vlob vss rppd w=1u l=38u
XRG2 gin vlob vss rppd w=1u l=38u
XRG3 gqp vlob vss rppd w=1u l=38u
XRG4 gqn vlob vss rppd w=1u l=38u
XCC cold vss cap_cmim w=116u l=116u
XRS1 bbip bbcm vss rppd w=2u l=15u
XRS2 bbin bbcm vss rppd w=2u l=15u
Cw_rf rf vss 20f
Cw_cold cold vss 20f
.ends mixer_iq
