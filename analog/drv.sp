.subckt drv vdd vss in out

* taper of four into 20 fF
* The pmos has 5 fins for every 4 nmos fins, for 20 to 80% edges of 9.1 ps rising and
* 8.9 ps falling at tt.
Npa mid in vdd vdd pmos_lvt nfin=10 l=21n
Nna mid in vss vss nmos_lvt nfin=8 l=21n
Npb out mid vdd vdd pmos_lvt nfin=40 l=21n
Nnb out mid vss vss nmos_lvt nfin=32 l=21n

Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends drv
