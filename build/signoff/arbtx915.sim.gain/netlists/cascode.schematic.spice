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
