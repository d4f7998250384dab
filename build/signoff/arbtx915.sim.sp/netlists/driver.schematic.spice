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
