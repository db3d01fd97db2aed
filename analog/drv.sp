.subckt drv vdd vss in out

* taper of about three into 20 fF
* a first stage of 8 and 10 fins gave 0.49 deg rms of spacing error, so both stages are three times wider
Npa mid in vdd vdd pmos_lvt nfin=30 l=21n
Nna mid in vss vss nmos_lvt nfin=24 l=21n
Npb out mid vdd vdd pmos_lvt nfin=100 l=21n
Nnb out mid vss vss nmos_lvt nfin=80 l=21n

Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends drv
