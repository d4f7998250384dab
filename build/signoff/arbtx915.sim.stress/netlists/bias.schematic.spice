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
