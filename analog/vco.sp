.subckt vco vdd vss coarse fine vbn band0 band1 band2 band3 ck ckb

* control current
* the current falls with temperature so a band holds within about 3% of its 25 C frequency
* Nsupply falls with temperature and ignores rscale, against the rising vbn floor and Ncoarse draw
* the path runs at twice the ring current, and the six-fold headers halve the mirror noise
* coarse steals from the summing diode through a pmos, as an nmos ran out of headroom at slow
Nfloor pc vbn vss vss nmos_lvt nfin=12 l=42n $ three vbn units, about 60 uA, small for a low temperature slope
Nsupply pc vdd vss vss nmos_lvt nfin=10 l=84n $ about 200 uA, long for flicker noise and a small drain conductance
Ncoarse pc coarse scoarse vdd pmos_lvt nfin=192 l=21n $ wide and short, so the gain holds near coarse = 0.5 V at ss and cold
Rcoarse vdd scoarse {3.4k*rscale} $ kc about 1.23 times that of the first 8.2k design, to cover the drift
Nfine pc fine sfine vss nmos_lvt nfin=24 l=42n $ with Rfine, a fifth of the coarse gain
Rfine sfine vss {16.5k*rscale}

* mirrors, twice minimum length for flicker noise
Npd pc pc vdd vdd pmos_lvt nfin=48 l=42n $ summing diode
Npm nc pc vdd vdd pmos_lvt nfin=48 l=42n $ one to one
Nnd nc nc vss vss nmos_lvt nfin=48 l=42n $ footer diode

* ring
* 252 footer fins against 288 centre the duty cycle of ck
* wide inverters leave the delay to the starving, and each latch is under a third of its inverter
Nhead0 vp0 pc vdd vdd pmos_lvt nfin=288 l=42n
Nfoot0 vn0 nc vss vss nmos_lvt nfin=252 l=42n
Nmp0a p0 ck vp0 vdd pmos_lvt nfin=288 l=21n
Nmn0a p0 ck vn0 vss nmos_lvt nfin=288 l=21n
Nmp0b n0 ckb vp0 vdd pmos_lvt nfin=288 l=21n
Nmn0b n0 ckb vn0 vss nmos_lvt nfin=288 l=21n
Nlp0a p0 n0 vp0 vdd pmos_lvt nfin=90 l=21n
Nln0a p0 n0 vn0 vss nmos_lvt nfin=90 l=21n
Nlp0b n0 p0 vp0 vdd pmos_lvt nfin=90 l=21n
Nln0b n0 p0 vn0 vss nmos_lvt nfin=90 l=21n

Nhead1 vp1 pc vdd vdd pmos_lvt nfin=288 l=42n
Nfoot1 vn1 nc vss vss nmos_lvt nfin=252 l=42n
Nmp1a p1 p0 vp1 vdd pmos_lvt nfin=288 l=21n
Nmn1a p1 p0 vn1 vss nmos_lvt nfin=288 l=21n
Nmp1b n1 n0 vp1 vdd pmos_lvt nfin=288 l=21n
Nmn1b n1 n0 vn1 vss nmos_lvt nfin=288 l=21n
Nlp1a p1 n1 vp1 vdd pmos_lvt nfin=90 l=21n
Nln1a p1 n1 vn1 vss nmos_lvt nfin=90 l=21n
Nlp1b n1 p1 vp1 vdd pmos_lvt nfin=90 l=21n
Nln1b n1 p1 vn1 vss nmos_lvt nfin=90 l=21n

Nhead2 vp2 pc vdd vdd pmos_lvt nfin=288 l=42n
Nfoot2 vn2 nc vss vss nmos_lvt nfin=252 l=42n
Nmp2a ck p1 vp2 vdd pmos_lvt nfin=288 l=21n
Nmn2a ck p1 vn2 vss nmos_lvt nfin=288 l=21n
Nmp2b ckb n1 vp2 vdd pmos_lvt nfin=288 l=21n
Nmn2b ckb n1 vn2 vss nmos_lvt nfin=288 l=21n
Nlp2a ck ckb vp2 vdd pmos_lvt nfin=90 l=21n
Nln2a ck ckb vn2 vss nmos_lvt nfin=90 l=21n
Nlp2b ckb ck vp2 vdd pmos_lvt nfin=90 l=21n
Nln2b ckb ck vn2 vss nmos_lvt nfin=90 l=21n

* band select, a high bit removes its capacitors
Nsp0 sel0 band0 vdd vdd pmos_lvt nfin=4 l=21n $ six switch gates
Nsn0 sel0 band0 vss vss nmos_lvt nfin=4 l=21n
Nsp1 sel1 band1 vdd vdd pmos_lvt nfin=4 l=21n $ six switch gates
Nsn1 sel1 band1 vss vss nmos_lvt nfin=4 l=21n
Nsp2 sel2 band2 vdd vdd pmos_lvt nfin=4 l=21n $ six switch gates
Nsn2 sel2 band2 vss vss nmos_lvt nfin=4 l=21n
Nsp3 sel3 band3 vdd vdd pmos_lvt nfin=4 l=21n $ six switch gates
Nsn3 sel3 band3 vss vss nmos_lvt nfin=4 l=21n

* band bank
* a 4.8 fF unit keeps band 15 above 8.0 GHz at slow and band 0 below 6.5 GHz at fast
* 6 fins for every 4.8 fF (about 2.7 ps), and a one-fin keeper holds an open switch node at the supply
Cfix_p0 p0 vss {1.5f*cscale} $ sets the top band
Cb0_p0 p0 x0_p0 {4.8f*cscale}
Nsw0_p0 x0_p0 sel0 vss vss nmos_lvt nfin=6 l=21n
Nkp0_p0 x0_p0 sel0 vdd vdd pmos_lvt nfin=1 l=21n
Cb1_p0 p0 x1_p0 {9.6f*cscale}
Nsw1_p0 x1_p0 sel1 vss vss nmos_lvt nfin=12 l=21n
Nkp1_p0 x1_p0 sel1 vdd vdd pmos_lvt nfin=1 l=21n
Cb2_p0 p0 x2_p0 {19.2f*cscale}
Nsw2_p0 x2_p0 sel2 vss vss nmos_lvt nfin=24 l=21n
Nkp2_p0 x2_p0 sel2 vdd vdd pmos_lvt nfin=1 l=21n
Cb3_p0 p0 x3_p0 {38.4f*cscale}
Nsw3_p0 x3_p0 sel3 vss vss nmos_lvt nfin=48 l=21n
Nkp3_p0 x3_p0 sel3 vdd vdd pmos_lvt nfin=1 l=21n

Cfix_n0 n0 vss {1.5f*cscale} $ sets the top band
Cb0_n0 n0 x0_n0 {4.8f*cscale}
Nsw0_n0 x0_n0 sel0 vss vss nmos_lvt nfin=6 l=21n
Nkp0_n0 x0_n0 sel0 vdd vdd pmos_lvt nfin=1 l=21n
Cb1_n0 n0 x1_n0 {9.6f*cscale}
Nsw1_n0 x1_n0 sel1 vss vss nmos_lvt nfin=12 l=21n
Nkp1_n0 x1_n0 sel1 vdd vdd pmos_lvt nfin=1 l=21n
Cb2_n0 n0 x2_n0 {19.2f*cscale}
Nsw2_n0 x2_n0 sel2 vss vss nmos_lvt nfin=24 l=21n
Nkp2_n0 x2_n0 sel2 vdd vdd pmos_lvt nfin=1 l=21n
Cb3_n0 n0 x3_n0 {38.4f*cscale}
Nsw3_n0 x3_n0 sel3 vss vss nmos_lvt nfin=48 l=21n
Nkp3_n0 x3_n0 sel3 vdd vdd pmos_lvt nfin=1 l=21n

Cfix_p1 p1 vss {1.5f*cscale} $ sets the top band
Cb0_p1 p1 x0_p1 {4.8f*cscale}
Nsw0_p1 x0_p1 sel0 vss vss nmos_lvt nfin=6 l=21n
Nkp0_p1 x0_p1 sel0 vdd vdd pmos_lvt nfin=1 l=21n
Cb1_p1 p1 x1_p1 {9.6f*cscale}
Nsw1_p1 x1_p1 sel1 vss vss nmos_lvt nfin=12 l=21n
Nkp1_p1 x1_p1 sel1 vdd vdd pmos_lvt nfin=1 l=21n
Cb2_p1 p1 x2_p1 {19.2f*cscale}
Nsw2_p1 x2_p1 sel2 vss vss nmos_lvt nfin=24 l=21n
Nkp2_p1 x2_p1 sel2 vdd vdd pmos_lvt nfin=1 l=21n
Cb3_p1 p1 x3_p1 {38.4f*cscale}
Nsw3_p1 x3_p1 sel3 vss vss nmos_lvt nfin=48 l=21n
Nkp3_p1 x3_p1 sel3 vdd vdd pmos_lvt nfin=1 l=21n

Cfix_n1 n1 vss {1.5f*cscale} $ sets the top band
Cb0_n1 n1 x0_n1 {4.8f*cscale}
Nsw0_n1 x0_n1 sel0 vss vss nmos_lvt nfin=6 l=21n
Nkp0_n1 x0_n1 sel0 vdd vdd pmos_lvt nfin=1 l=21n
Cb1_n1 n1 x1_n1 {9.6f*cscale}
Nsw1_n1 x1_n1 sel1 vss vss nmos_lvt nfin=12 l=21n
Nkp1_n1 x1_n1 sel1 vdd vdd pmos_lvt nfin=1 l=21n
Cb2_n1 n1 x2_n1 {19.2f*cscale}
Nsw2_n1 x2_n1 sel2 vss vss nmos_lvt nfin=24 l=21n
Nkp2_n1 x2_n1 sel2 vdd vdd pmos_lvt nfin=1 l=21n
Cb3_n1 n1 x3_n1 {38.4f*cscale}
Nsw3_n1 x3_n1 sel3 vss vss nmos_lvt nfin=48 l=21n
Nkp3_n1 x3_n1 sel3 vdd vdd pmos_lvt nfin=1 l=21n

Cfix_ck ck vss {1.5f*cscale} $ sets the top band
Cb0_ck ck x0_ck {4.8f*cscale}
Nsw0_ck x0_ck sel0 vss vss nmos_lvt nfin=6 l=21n
Nkp0_ck x0_ck sel0 vdd vdd pmos_lvt nfin=1 l=21n
Cb1_ck ck x1_ck {9.6f*cscale}
Nsw1_ck x1_ck sel1 vss vss nmos_lvt nfin=12 l=21n
Nkp1_ck x1_ck sel1 vdd vdd pmos_lvt nfin=1 l=21n
Cb2_ck ck x2_ck {19.2f*cscale}
Nsw2_ck x2_ck sel2 vss vss nmos_lvt nfin=24 l=21n
Nkp2_ck x2_ck sel2 vdd vdd pmos_lvt nfin=1 l=21n
Cb3_ck ck x3_ck {38.4f*cscale}
Nsw3_ck x3_ck sel3 vss vss nmos_lvt nfin=48 l=21n
Nkp3_ck x3_ck sel3 vdd vdd pmos_lvt nfin=1 l=21n

Cfix_ckb ckb vss {1.5f*cscale} $ sets the top band
Cb0_ckb ckb x0_ckb {4.8f*cscale}
Nsw0_ckb x0_ckb sel0 vss vss nmos_lvt nfin=6 l=21n
Nkp0_ckb x0_ckb sel0 vdd vdd pmos_lvt nfin=1 l=21n
Cb1_ckb ckb x1_ckb {9.6f*cscale}
Nsw1_ckb x1_ckb sel1 vss vss nmos_lvt nfin=12 l=21n
Nkp1_ckb x1_ckb sel1 vdd vdd pmos_lvt nfin=1 l=21n
Cb2_ckb ckb x2_ckb {19.2f*cscale}
Nsw2_ckb x2_ckb sel2 vss vss nmos_lvt nfin=24 l=21n
Nkp2_ckb x2_ckb sel2 vdd vdd pmos_lvt nfin=1 l=21n
Cb3_ckb ckb x3_ckb {38.4f*cscale}
Nsw3_ckb x3_ckb sel3 vss vss nmos_lvt nfin=48 l=21n
Nkp3_ckb x3_ckb sel3 vdd vdd pmos_lvt nfin=1 l=21n

* dummy loads
* each untapped node copies what ck and ckb drive, a div2 tail gate behind 30 fF and the prescaler input
* a 51-fin 42 nm gate with its channel grounded loads its node as the 56-fin tail does in saturation
* dref rebuilds vtail's level from vbn at half the current, because a resistor divider cannot follow vtail
* (0.54 to 0.67 of the supply) and the dummy's load moves about 8% for every 50 mV of dref
* short devices do here, as dref only has to land within about 16 mV of vtail, not match it under mismatch
Nrs rs vbn vss vss nmos_lvt nfin=2 l=42n $ half of the bias cell's Nbn2, 10 uA
Nrp rs rs vdd vdd pmos_lvt nfin=2 l=42n
Nrm dref rs vdd vdd pmos_lvt nfin=5 l=42n $ 25 uA
Nrd dref dref vss vss nmos_lvt nfin=2 l=21n $ half of a 4-fin 21 nm diode, which sits at vtail's level
Cdc_p0 p0 dg_p0 {30f*cscale}
Rdg_p0 dg_p0 dref {50k*rscale}
Ndg_p0 vss dg_p0 vss vss nmos_lvt nfin=51 l=42n
Cdp_p0 p0 vss {0.25f*cscale} $ prescaler input
Cdc_n0 n0 dg_n0 {30f*cscale}
Rdg_n0 dg_n0 dref {50k*rscale}
Ndg_n0 vss dg_n0 vss vss nmos_lvt nfin=51 l=42n
Cdp_n0 n0 vss {0.25f*cscale} $ prescaler input
Cdc_p1 p1 dg_p1 {30f*cscale}
Rdg_p1 dg_p1 dref {50k*rscale}
Ndg_p1 vss dg_p1 vss vss nmos_lvt nfin=51 l=42n
Cdp_p1 p1 vss {0.25f*cscale} $ prescaler input
Cdc_n1 n1 dg_n1 {30f*cscale}
Rdg_n1 dg_n1 dref {50k*rscale}
Ndg_n1 vss dg_n1 vss vss nmos_lvt nfin=51 l=42n
Cdp_n1 n1 vss {0.25f*cscale} $ prescaler input

* wire load
Cw_pc pc vss {cwire}
Cw_scoarse scoarse vss {cwire}
Cw_sfine sfine vss {cwire}
Cw_nc nc vss {cwire}
Cw_vp0 vp0 vss {cwire}
Cw_vp1 vp1 vss {cwire}
Cw_vp2 vp2 vss {cwire}
Cw_vn0 vn0 vss {cwire}
Cw_vn1 vn1 vss {cwire}
Cw_vn2 vn2 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_sel3 sel3 vss {cwire}
Cw_x0_p0 x0_p0 vss {cwire}
Cw_x1_p0 x1_p0 vss {cwire}
Cw_x2_p0 x2_p0 vss {cwire}
Cw_x3_p0 x3_p0 vss {cwire}
Cw_x0_n0 x0_n0 vss {cwire}
Cw_x1_n0 x1_n0 vss {cwire}
Cw_x2_n0 x2_n0 vss {cwire}
Cw_x3_n0 x3_n0 vss {cwire}
Cw_x0_p1 x0_p1 vss {cwire}
Cw_x1_p1 x1_p1 vss {cwire}
Cw_x2_p1 x2_p1 vss {cwire}
Cw_x3_p1 x3_p1 vss {cwire}
Cw_x0_n1 x0_n1 vss {cwire}
Cw_x1_n1 x1_n1 vss {cwire}
Cw_x2_n1 x2_n1 vss {cwire}
Cw_x3_n1 x3_n1 vss {cwire}
Cw_x0_ck x0_ck vss {cwire}
Cw_x1_ck x1_ck vss {cwire}
Cw_x2_ck x2_ck vss {cwire}
Cw_x3_ck x3_ck vss {cwire}
Cw_x0_ckb x0_ckb vss {cwire}
Cw_x1_ckb x1_ckb vss {cwire}
Cw_x2_ckb x2_ckb vss {cwire}
Cw_x3_ckb x3_ckb vss {cwire}
Cw_dref dref vss {cwire}
Cw_rs rs vss {cwire}
Cw_dg_p0 dg_p0 vss {cwire}
Cw_dg_n0 dg_n0 vss {cwire}
Cw_dg_p1 dg_p1 vss {cwire}
Cw_dg_n1 dg_n1 vss {cwire}
.ends vco
