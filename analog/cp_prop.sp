.subckt cp_prop vdd vss en up upb dn dnb ipump out

* enable, minimum size
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n
Nenn enb en vss vss nmos_lvt nfin=1 l=21n

* pump current, set here
* Ip is about 9.3 uA at tt for each fin of Nset, which runs at the density of the ipump diode
Nset setd ipump vss vss nmos_lvt nfin=7 l=84n $ 35 uA, sets Ip
Nsetsw pbias en setd vss nmos_lvt nfin=8 l=21n $ in the drain, where its drop does not move the mirror
Npd pbias pbias vdd vdd pmos_lvt nfin=24 l=84n $ 1.5 uA a fin, low for headroom at the top of the range
Npoff pbias en vdd vdd pmos_lvt nfin=1 l=21n $ clamp

* source and steering
Nsrc psrc pbias vdd vdd pmos_lvt nfin=48 l=84n $ twice Npd, so Ip is twice the Nset current
Nupo out upb psrc vdd pmos_lvt nfin=16 l=21n $ wide so that psrc stays near out at the top of the range
Nupd dummy up psrc vdd pmos_lvt nfin=16 l=21n $ matches Nupo

* sink and steering
Ndno out dn nsnk vss nmos_lvt nfin=16 l=21n $ as Nupo, for the bottom of the range
Ndnd dummy dnb nsnk vss nmos_lvt nfin=16 l=21n $ matches Ndno
Nsnk nsnk nbias vss vss nmos_lvt nfin=24 l=84n $ 2.7 uA a fin, gate set by the servo
Nnoff nbias enb vss vss nmos_lvt nfin=1 l=21n $ clamp

* replica at a quarter, held at the level of out
Nrsrc rps pbias vdd vdd pmos_lvt nfin=12 l=84n $ a quarter of Nsrc
Nrup replica vss rps vdd pmos_lvt nfin=4 l=21n $ a quarter of Nupo, always on
Nrdn replica vdd rns vss nmos_lvt nfin=4 l=21n $ a quarter of Ndno, always on
Nroff replica en vdd vdd pmos_lvt nfin=1 l=21n $ parks the replica at the supply with en low so that no node floats
Nrsnk rns nbias vss vss nmos_lvt nfin=6 l=84n $ a quarter of Nsnk
Cmil nbias replica {200f*cscale}

* matching servo, replica against out, drives nbias
* both input pairs are needed to cover 0.15 to 0.55 V at 0.7 V. their currents are summed in diode
* loads and mirrored to the output, so nbias can sit anywhere without starving a pair. every device
* is 84 nm long for gain and carries about 2.5 uA
Nsn1 sp1 out snt vss nmos_lvt nfin=2 l=84n $ inputs long for gain
Nsn2 sp2 replica snt vss nmos_lvt nfin=2 l=84n
Nsnt snt ipump snts vss nmos_lvt nfin=1 l=84n $ 5 uA from ipump
Nsnts snts en vss vss nmos_lvt nfin=2 l=21n $ tail enable
Nspd1 sp1 sp1 vdd vdd pmos_lvt nfin=2 l=84n
Nspd2 sp2 sp2 vdd vdd pmos_lvt nfin=2 l=84n
Nspm1 sn2 sp1 vdd vdd pmos_lvt nfin=2 l=84n
Nspm2 sn1 sp2 vdd vdd pmos_lvt nfin=2 l=84n
Nsp1 sn1 out spt vdd pmos_lvt nfin=2 l=84n
Nsp2 sn2 replica spt vdd pmos_lvt nfin=2 l=84n
Nspt spt pbias vdd vdd pmos_lvt nfin=4 l=84n $ 5 uA from pbias
Nsnd1 sn1 sn1 vss vss nmos_lvt nfin=2 l=84n
Nsnd2 sn2 sn2 vss vss nmos_lvt nfin=2 l=84n
Nson nbias sn2 vss vss nmos_lvt nfin=2 l=84n
Nsoc sc sn1 vss vss nmos_lvt nfin=2 l=84n
Nsod sc sc vdd vdd pmos_lvt nfin=2 l=84n
Nsop nbias sc vdd vdd pmos_lvt nfin=2 l=84n

* servo power-down clamps, minimum size
* without them the idle amplifier's nodes are set only by leakage, and the operating point fails at fast
Nsoff1 sp1 en vdd vdd pmos_lvt nfin=1 l=21n
Nsoff2 sp2 en vdd vdd pmos_lvt nfin=1 l=21n
Nsoff3 sc en vdd vdd pmos_lvt nfin=1 l=21n
Nsoff4 spt enb vss vss nmos_lvt nfin=1 l=21n
Nsoff5 sn1 enb vss vss nmos_lvt nfin=1 l=21n
Nsoff6 sn2 enb vss vss nmos_lvt nfin=1 l=21n

* dummy buffer, the same amplifier in unity gain with twice the output current
* the buffer has its own bias and stays on with en low. otherwise the dummy node drifts away from
* out, and the steering switches, still toggled by the detector, pump charge between the two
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
Ndon dummy dn2 vss vss nmos_lvt nfin=4 l=84n $ twice, for 10 uA of drive
Ndoc dc dn1 vss vss nmos_lvt nfin=2 l=84n
Ndod dc dc vdd vdd pmos_lvt nfin=2 l=84n
Ndop dummy dc vdd vdd pmos_lvt nfin=4 l=84n $ as Ndon
Cdm dummy vss {2p*cscale}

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
Cw_nsnk nsnk vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_psrc psrc vss {cwire}
Cw_replica replica vss {cwire}
Cw_rns rns vss {cwire}
Cw_rps rps vss {cwire}
Cw_sc sc vss {cwire}
Cw_setd setd vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_snt snt vss {cwire}
Cw_snts snts vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_spt spt vss {cwire}
.ends cp_prop
