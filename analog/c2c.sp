.subckt c2c vdd vss inp inn out

* input coupling and self-bias
* 24 kOhm settles the bias in about 2 ns, where a larger value takes tens of ns
Ccp inp ap {60f*cscale}
Ccn inn an {60f*cscale}
Rfp ap bp {24k*rscale}
Rfn an bn {24k*rscale}

* input inverters
* long to halve the threshold offset behind most of the spacing error, for about 21 fF in series
* on each divider output
* 5 pmos fins for every 4 nmos fins because the pmos is about 0.8 times as strong
Npa bp ap vdd vdd pmos_lvt nfin=160 l=42n
Nna bp ap vss vss nmos_lvt nfin=128 l=42n
Npb bn an vdd vdd pmos_lvt nfin=160 l=42n
Nnb bn an vss vss nmos_lvt nfin=128 l=42n

* cross-coupled pair
* holds bp and bn in antiphase so the tails' common-mode ripple does not reach the duty cycle
* about half the input inverter so it does not latch, and long because its offset moves both edges
Npx bn bp vdd vdd pmos_lvt nfin=32 l=42n
Nnx bn bp vss vss nmos_lvt nfin=32 l=42n
Npy bp bn vdd vdd pmos_lvt nfin=32 l=42n
Nny bp bn vss vss nmos_lvt nfin=32 l=42n

* output and its mirror image
* fast edges into drv, so later stages add little skew
Npc out bp vdd vdd pmos_lvt nfin=40 l=21n
Nnc out bp vss vss nmos_lvt nfin=32 l=21n
Npd outb bn vdd vdd pmos_lvt nfin=40 l=21n
Nnd outb bn vss vss nmos_lvt nfin=32 l=21n

* dummy load on outb, equal to the input of drv
* Cdum stands for the gate of drv's second stage, as dum on its wire load alone runs away at a 2 ps step
Npe dum outb vdd vdd pmos_lvt nfin=30 l=21n
Nne dum outb vss vss nmos_lvt nfin=24 l=21n
Cdum dum vss {10f*cscale}

* wire load
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}
Cw_dum dum vss {cwire}
.ends c2c
