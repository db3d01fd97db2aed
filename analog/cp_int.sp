.subckt cp_int vdd vss en up upb dn dnb ipump out

* enable
* en gates only the steering, as the servo needs tens of ns to settle after ipump starts
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n
Nenn enb en vss vss nmos_lvt nfin=1 l=21n

* pump current, set here
* about 1.7 uA of Ii for each fin of Nset at tt, at the density of the ipump diode
Nset pbias ipump vss vss nmos_lvt nfin=1 l=84n $ 5 uA, sets Ii
Npd pbias pbias vdd vdd pmos_lvt nfin=12 l=84n $ about 0.4 uA a fin, low for headroom at the top of the range

* source and steering
Nsrc psrc pbias vdd vdd pmos_lvt nfin=4 l=84n $ a third of Npd, so Ii falls as far as the coarse gain rose
Nupo out steer_upb psrc vdd pmos_lvt nfin=2 l=21n $ a few mV across it at 1.7 uA
Nupd dummy steer_up psrc vdd pmos_lvt nfin=2 l=21n $ matches Nupo

* sink and steering
Ndno out steer_dn nsnk vss nmos_lvt nfin=2 l=21n $ as Nupo
Ndnd dummy steer_dnb nsnk vss nmos_lvt nfin=2 l=21n $ matches Ndno
Nsnk nsnk nbias vss vss nmos_lvt nfin=4 l=84n $ about 0.4 uA a fin, gate set by the servo

* steering gates
* matched tristate inverters keep the detector's alignment, and with en low the clamps park both
* currents on dummy
Nsup1 steer_upb up steer_upb_p vdd pmos_lvt nfin=1 l=21n $ minimum, the switch gates are 2 fins
Nsup2 steer_upb_p enb vdd vdd pmos_lvt nfin=4 l=21n $ four fins against one centre the up pair's skew
Nsun1 steer_upb up steer_upb_n vss nmos_lvt nfin=1 l=21n $ as Nsup1
Nsun2 steer_upb_n en vss vss nmos_lvt nfin=1 l=21n $ as Nsup1
Nsuc steer_upb en vdd vdd pmos_lvt nfin=1 l=21n $ clamp, holds Nupo off
Nsbp1 steer_up upb steer_up_p vdd pmos_lvt nfin=1 l=21n $ as Nsup1
Nsbp2 steer_up_p enb vdd vdd pmos_lvt nfin=4 l=21n $ as Nsup2
Nsbn1 steer_up upb steer_up_n vss nmos_lvt nfin=1 l=21n $ as Nsun1
Nsbn2 steer_up_n en vss vss nmos_lvt nfin=1 l=21n $ as Nsup1
Nsbc steer_up enb vss vss nmos_lvt nfin=1 l=21n $ clamp, holds Nupd on
Nsdp1 steer_dn dnb steer_dn_p vdd pmos_lvt nfin=1 l=21n $ as Nsup1
Nsdp2 steer_dn_p enb vdd vdd pmos_lvt nfin=3 l=21n $ three fins centre the down pair's skew
Nsdn1 steer_dn dnb steer_dn_n vss nmos_lvt nfin=1 l=21n $ as Nsun1
Nsdn2 steer_dn_n en vss vss nmos_lvt nfin=1 l=21n $ as Nsup1
Nsdc steer_dn enb vss vss nmos_lvt nfin=1 l=21n $ clamp, holds Ndno off
Nscp1 steer_dnb dn steer_dnb_p vdd pmos_lvt nfin=1 l=21n $ as Nsdp1
Nscp2 steer_dnb_p enb vdd vdd pmos_lvt nfin=3 l=21n $ as Nsdp2
Nscn1 steer_dnb dn steer_dnb_n vss nmos_lvt nfin=1 l=21n $ as Nsun1
Nscn2 steer_dnb_n en vss vss nmos_lvt nfin=1 l=21n $ as Nsup1
Nscc steer_dnb en vdd vdd pmos_lvt nfin=1 l=21n $ clamp, holds Ndnd on

* replica at four times, held at the level of out
* the replica sink must outrun the servo's full output, or a large step latches nbias at ground
Nrsrc rps pbias vdd vdd pmos_lvt nfin=16 l=84n $ four times Nsrc
Nrup replica vss rps vdd pmos_lvt nfin=8 l=21n $ four times Nupo, always on
Nrdn replica vdd rns vss nmos_lvt nfin=8 l=21n $ four times Ndno, always on
Nrsnk rns nbias vss vss nmos_lvt nfin=16 l=84n $ four times Nsnk
* Rmil moves the Miller zero from near crossover into the left half plane
Rmil nbias miller {5k*rscale} $ about 1/gm of Nrsnk
Cmil miller replica {200f*cscale}

* matching servo, replica against out, drives nbias
* both input pairs cover 0.15 to 0.55 V at 0.7 V, summed in diode loads so no pair starves
* every device is 84 nm long for gain and carries about 2.5 uA
Nsn1 sp1 out snt vss nmos_lvt nfin=2 l=84n $ inputs long for gain
Nsn2 sp2 replica snt vss nmos_lvt nfin=2 l=84n
Nsnt snt ipump vss vss nmos_lvt nfin=1 l=84n $ 5 uA from ipump
Nspd1 sp1 sp1 vdd vdd pmos_lvt nfin=2 l=84n
Nspd2 sp2 sp2 vdd vdd pmos_lvt nfin=2 l=84n
Nspm1 sn2 sp1 vdd vdd pmos_lvt nfin=2 l=84n
Nspm2 sn1 sp2 vdd vdd pmos_lvt nfin=2 l=84n
Nsp1 sn1 out spt vdd pmos_lvt nfin=2 l=84n
Nsp2 sn2 replica spt vdd pmos_lvt nfin=2 l=84n
Nspt spt pbias vdd vdd pmos_lvt nfin=12 l=84n $ 5 uA from pbias, matches Npd
Nsnd1 sn1 sn1 vss vss nmos_lvt nfin=2 l=84n
Nsnd2 sn2 sn2 vss vss nmos_lvt nfin=2 l=84n
Nson nbias sn2 vss vss nmos_lvt nfin=2 l=84n
Nsoc sc sn1 vss vss nmos_lvt nfin=2 l=84n
Nsod sc sc vdd vdd pmos_lvt nfin=2 l=84n
Nsop nbias sc vdd vdd pmos_lvt nfin=2 l=84n

* dummy buffer, the same amplifier in unity gain
Ndn1 dp1 dummy dnt vss nmos_lvt nfin=2 l=84n
Ndn2 dp2 out dnt vss nmos_lvt nfin=2 l=84n
Ndnt dnt ipump vss vss nmos_lvt nfin=1 l=84n $ 5 uA from ipump
Ndbn pbuf ipump vss vss nmos_lvt nfin=1 l=84n $ 5 uA from ipump
Ndbp pbuf pbuf vdd vdd pmos_lvt nfin=2 l=84n $ diode for the pmos tail
Ndpd1 dp1 dp1 vdd vdd pmos_lvt nfin=2 l=84n
Ndpd2 dp2 dp2 vdd vdd pmos_lvt nfin=2 l=84n
Ndpm1 dn2 dp1 vdd vdd pmos_lvt nfin=2 l=84n
Ndpm2 dn1 dp2 vdd vdd pmos_lvt nfin=2 l=84n
Ndp1 dn1 dummy dpt vdd pmos_lvt nfin=2 l=84n
Ndp2 dn2 out dpt vdd pmos_lvt nfin=2 l=84n
Ndpt dpt pbuf vdd vdd pmos_lvt nfin=2 l=84n $ 5 uA from pbuf
Ndnd1 dn1 dn1 vss vss nmos_lvt nfin=2 l=84n
Ndnd2 dn2 dn2 vss vss nmos_lvt nfin=2 l=84n
Ndon dummy dn2 vss vss nmos_lvt nfin=2 l=84n
Ndoc dc dn1 vss vss nmos_lvt nfin=2 l=84n
Ndod dc dc vdd vdd pmos_lvt nfin=2 l=84n
Ndop dummy dc vdd vdd pmos_lvt nfin=2 l=84n
Cdm dummy vss {500f*cscale}

Cw_out out vss {cwire}
Cw_dc dc vss {cwire}
Cw_dn1 dn1 vss {cwire}
Cw_dn2 dn2 vss {cwire}
Cw_dnt dnt vss {cwire}
Cw_dp1 dp1 vss {cwire}
Cw_dp2 dp2 vss {cwire}
Cw_dpt dpt vss {cwire}
Cw_pbuf pbuf vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_enb enb vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_miller miller vss {cwire}
Cw_nsnk nsnk vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_psrc psrc vss {cwire}
Cw_replica replica vss {cwire}
Cw_rns rns vss {cwire}
Cw_rps rps vss {cwire}
Cw_sc sc vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_snt snt vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_spt spt vss {cwire}
Cw_steer_upb steer_upb vss {cwire}
Cw_steer_up steer_up vss {cwire}
Cw_steer_dn steer_dn vss {cwire}
Cw_steer_dnb steer_dnb vss {cwire}
Cw_steer_upb_p steer_upb_p vss {cwire}
Cw_steer_upb_n steer_upb_n vss {cwire}
Cw_steer_up_p steer_up_p vss {cwire}
Cw_steer_up_n steer_up_n vss {cwire}
Cw_steer_dn_p steer_dn_p vss {cwire}
Cw_steer_dn_n steer_dn_n vss {cwire}
Cw_steer_dnb_p steer_dnb_p vss {cwire}
Cw_steer_dnb_n steer_dnb_n vss {cwire}
.ends cp_int
