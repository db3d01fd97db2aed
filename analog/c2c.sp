.subckt c2c vdd vss inp inn out

* input coupling and self-bias
* Each inverter is biased at its own switching point through its feedback resistor, which
* cancels part of its threshold offset. A larger resistor loads the divider less but leaves the
* bias unsettled for tens of nanoseconds after start-up.
Ccp inp ap {60f*cscale}
Ccn inn an {60f*cscale}
Rfp ap bp {40k*rscale}
Rfn an bn {40k*rscale}

* input inverters
* Their threshold mismatch sets most of the spacing error, so they are wide. The pmos has 5 fins
* for every 4 nmos fins because it is about 0.8 times as strong.
Npa bp ap vdd vdd pmos_lvt nfin=80 l=21n
Nna bp ap vss vss nmos_lvt nfin=64 l=21n
Npb bn an vdd vdd pmos_lvt nfin=80 l=21n
Nnb bn an vss vss nmos_lvt nfin=64 l=21n

* cross-coupled pair
* Ties bp and bn into antiphase, which averages the two paths, so the common-mode ripple that the
* clocked tails leave on the divider outputs does not reach the duty cycle. About half the input
* inverter, so it does not latch.
Npx bn bp vdd vdd pmos_lvt nfin=32 l=21n
Nnx bn bp vss vss nmos_lvt nfin=32 l=21n
Npy bp bn vdd vdd pmos_lvt nfin=32 l=21n
Nny bp bn vss vss nmos_lvt nfin=32 l=21n

* output and its mirror image
* Edges of about 2 ps into drv, so the stages after the cross-coupled pair add little skew.
Npc out bp vdd vdd pmos_lvt nfin=40 l=21n
Nnc out bp vss vss nmos_lvt nfin=32 l=21n
Npd outb bn vdd vdd pmos_lvt nfin=40 l=21n
Nnd outb bn vss vss nmos_lvt nfin=32 l=21n

* dummy load on outb, equal to the input of drv
Npe dum outb vdd vdd pmos_lvt nfin=10 l=21n
Nne dum outb vss vss nmos_lvt nfin=8 l=21n

* wire load
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}
Cw_dum dum vss {cwire}
.ends c2c
