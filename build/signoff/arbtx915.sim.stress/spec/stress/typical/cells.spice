* The cells of bench stress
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

* cascode
.subckt cascode rf vb1 ld1 ls1 vdd vss
XCIN rf g1 cap_cmim w=82u l=82u
XRB1 g1 vb1 vss rppd w=1u l=13.5u
XCEX1 g1 ls1 cap_cmim w=26u l=26u
XM1 d1 g1 ls1 vss sg13_lv_nmos w=160u l=0.13u ng=16
XM2 ld1 vdd d1 vss sg13_hv_nmos w=300u l=0.45u ng=30
XC1 ld1 vss cap_cmim w=18u l=18u
XCD vdd dd cap_cmim w=82u l=82u
XRD dd vss vss rppd w=10u l=0.2u
Cw_g1 g1 vss 10f
Cw_d1 d1 vss 15f
Cw_ld1 ld1 vss 20f
.ends cascode

* driver
.subckt driver in vb3 vb4 ld2 ls2 lout rfout vdd vss
XCC in g3 cap_cmim w=55u l=55u
XRB3 g3 vb3 vss rppd w=1u l=45u
XCEX2 g3 ls2 cap_cmim w=14u l=14u
XM3 ld2 g3 ls2 vss sg13_hv_nmos w=600u l=0.45u ng=60
XM4 lout vb4 ld2 ld2 sg13_hv_pmos w=300u l=0.4u ng=30
XCB4 vb4 vdd cap_cmim w=82u l=82u
XRL lout vss vss rppd w=10u l=8.5u
XC3 lout rfout cap_cmim w=36.5u l=36.5u
XC4 rfout vss cap_cmim w=14u l=14u
XCD vdd dd cap_cmim w=82u l=82u
XRD dd vss vss rppd w=10u l=0.2u
Cw_g3 g3 vss 10f
Cw_ld2 ld2 vss 20f
Cw_lout lout vss 20f
.ends driver

* bias
.subckt bias vdd vss bbcm vb1 vb3 vb4 vlob
XMP1 ng pg vdd vdd sg13_lv_pmos w=4u l=1u
XMP2 pg pg vdd vdd sg13_lv_pmos w=4u l=1u
XMN1 ng ng vss vss sg13_lv_nmos w=4u l=1u
XMN2 pg ng sr vss sg13_lv_nmos w=16u l=1u ng=4
XRB sr vss vss rppd w=2u l=64u
XCPG pg vdd cap_cmim w=36u l=36u
XMPU sn vss vdd vdd sg13_hv_pmos w=0.3u l=20u
XMPD sn ng vss vss sg13_lv_nmos w=4u l=1u
XMNS pg sn vss vss sg13_hv_nmos w=1u l=0.45u
XMPB1 vb1 pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMR1 vb1 vb1 vss vss sg13_lv_nmos w=2.5u l=0.13u
XCB1 vb1 vss cap_cmim w=58u l=58u
XMPB3 vb3 pg vdd vdd sg13_lv_pmos w=8.8u l=1u ng=2
XMR3 vb3 vb3 vss vss sg13_hv_nmos w=10u l=0.45u
XCB3 vb3 vss cap_cmim w=58u l=58u
XMNB4 vb4 ng vss vss sg13_lv_nmos w=6u l=1u
XMR4 vb4 vb4 vdd vdd sg13_hv_pmos w=3.75u l=0.4u
XMPBL vlob pg vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMRL vlob vlob bbcm vss sg13_lv_nmos w=4u l=0.13u
XCBL vlob vss cap_cmim w=36u l=36u
Cw_pg pg vss 5f
Cw_ng ng vss 5f
.ends bias
