* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param pout_lin_dbm=2.0
.include cells.spice
.subckt arbtx915 vdd vss bbip bbin bbqp bbqn loip loin loqp loqn ld1 ld2 lout rfout ls1 ls2
Xmix bbip bbin bbqp bbqn loip loin loqp loqn vlob bbcm rf vss mixer_iq
Xcas rf vb1 ld1 ls1 vdd vss cascode
Xdrv ld1 vb3 vb4 ld2 ls2 lout rfout vdd vss driver
Xbias vdd vss bbcm vb1 vb3 vb4 vlob bias
Cw_rf rf vss 20f
Cw_ld1 ld1 vss 20f
Cw_vb1 vb1 vss 20f
Cw_vb3 vb3 vss 20f
Cw_vb4 vb4 vss 20f
Cw_vlob vlob vss 20f
Cw_bbcm bbcm vss 20f
.ends arbtx915
.param l1_nh = 15
.param l2_nh = 25
.param l3_nh = 18
.param rq_per_nh = '2*3.14159265*916e6*1e-9/30'
.subckt arb_bondwire a b
Lbw a m 1n
Rbw m b {rq_per_nh}
.ends arb_bondwire
.subckt arb_pad p
Cpad p 0 80f
.ends arb_pad
.subckt arb_ind a b lnh=10
Lx a m {lnh*1n}
Rx m b {lnh*rq_per_nh}
.ends arb_ind
.subckt board bbip_s bbin_s bbqp_s bbqn_s loip_s loin_s loqp_s loqn_s vsup ant  bbip bbin bbqp bbqn loip loin loqp loqn vdd vss ld1 ld2 lout rfout ls1 ls2
Cdec vsup ndec 100n
Rdec ndec 0 0.1
Xbwv1 vsup vdd arb_bondwire
Xbwv2 vsup vdd arb_bondwire
Xpvdd vdd arb_pad
Xbwg1 vss 0 arb_bondwire
Xbwg2 vss 0 arb_bondwire
Xbwg3 vss 0 arb_bondwire
Xbwg4 vss 0 arb_bondwire
Xpvss vss arb_pad
Xbw1 bbip_s bbip arb_bondwire
Xbw2 bbin_s bbin arb_bondwire
Xbw3 bbqp_s bbqp arb_bondwire
Xbw4 bbqn_s bbqn arb_bondwire
Xbw5 loip_s loip arb_bondwire
Xbw6 loin_s loin arb_bondwire
Xbw7 loqp_s loqp arb_bondwire
Xbw8 loqn_s loqn arb_bondwire
Xp1 bbip arb_pad
Xp2 bbin arb_pad
Xp3 bbqp arb_pad
Xp4 bbqn arb_pad
Xp5 loip arb_pad
Xp6 loin arb_pad
Xp7 loqp arb_pad
Xp8 loqn arb_pad
Xpld1 ld1 arb_pad
Xbwl1 ld1 nl1 arb_bondwire
XL1 nl1 vsup arb_ind lnh={l1_nh}
Xpld2 ld2 arb_pad
Xbwl2 ld2 nl2 arb_bondwire
XL2 nl2 vsup arb_ind lnh={l2_nh}
Xplo lout arb_pad
Xbwl3 lout nl3 arb_bondwire
XL3 nl3 0 arb_ind lnh={l3_nh}
Xprf rfout arb_pad
Xbwrf rfout ant arb_bondwire
Xpls1 ls1 arb_pad
Xbwls1 ls1 0 arb_bondwire
Xpls2 ls2 arb_pad
Xbwls2 ls2 0 arb_bondwire
.ends board
.param a_leg = 0
.param lo_amp = 0.35
.param t_on = 0
.param v_start = {vdd}
.param t_ramp = 1n
.param f_lo = 914e6
.param f_bb = 2e6
.param bb_cm = 0.3
Vsup vsup 0 PWL(0 {v_start} {t_ramp} {vdd})
Vbip sbip 0 SIN({bb_cm} {a_leg} {f_bb} {t_on} 0 90)
Vbin sbin 0 SIN({bb_cm} {a_leg} {f_bb} {t_on} 0 270)
Vbqp sbqp 0 SIN({bb_cm} {a_leg} {f_bb} {t_on} 0 0)
Vbqn sbqn 0 SIN({bb_cm} {a_leg} {f_bb} {t_on} 0 180)
Rbip sbip bbip_s 50
Rbin sbin bbin_s 50
Rbqp sbqp bbqp_s 50
Rbqn sbqn bbqn_s 50
Vlip slip 0 SIN(0 {lo_amp} {f_lo} {t_on} 0 90)
Vlin slin 0 SIN(0 {lo_amp} {f_lo} {t_on} 0 270)
Vlqp slqp 0 SIN(0 {lo_amp} {f_lo} {t_on} 0 180)
Vlqn slqn 0 SIN(0 {lo_amp} {f_lo} {t_on} 0 0)
Rlip slip loip_s 50
Rlin slin loin_s 50
Rlqp slqp loqp_s 50
Rlqn slqn loqn_s 50
Xbrd bbip_s bbin_s bbqp_s bbqn_s loip_s loin_s loqp_s loqn_s vsup ant  bbip bbin bbqp bbqn loip loin loqp loqn vdd vss ld1 ld2 lout rfout ls1 ls2 board
Xdut vdd vss bbip bbin bbqp bbqn loip loin loqp loqn ld1 ld2 lout rfout ls1 ls2 arbtx915
Rant ant 0 50
Vrec_a arec 0 {a_leg}
.save i(vsup)
.control
tran 10p 400n 0 20p
meas tran isup_avg_a avg i(vsup) from=200n to=400n
let idd_ma = -1000*isup_avg_a
echo "idd_ma = $&idd_ma"
.endc
.param vdd=1.2
.param pout_lin_dbm=2.0
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
