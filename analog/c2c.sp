.subckt c2c vdd vss inp inn out

* input coupling and self-bias
* Each inverter is biased at its own switching point through its feedback resistor, which
* cancels about half of its threshold offset. A larger resistor loads the divider less but leaves
* the bias unsettled for tens of nanoseconds after start-up. 24 kOhm keeps the settling time
* constant near 2 ns with the larger inverter gate below.
Ccp inp ap {60f*cscale}
Ccn inn an {60f*cscale}
Rfp ap bp {24k*rscale}
Rfn an bn {24k*rscale}

* input inverters
* Their threshold mismatch sets most of the spacing error. At 42 nm they have four times the gate
* area of the former 64 and 80 fins at 21 nm, which halves the offset, while the larger gate
* lowers the swing at ap from 0.84 to 0.65 of the divider's, so the error falls by about 1.6.
* The cost is 21 fF in series on each divider output, where 12 fF of fixed load was taken off,
* and about 0.1 mW a converter. The pmos has 5 fins for every 4 nmos fins because it is about
* 0.8 times as strong.
Npa bp ap vdd vdd pmos_lvt nfin=160 l=42n
Nna bp ap vss vss nmos_lvt nfin=128 l=42n
Npb bn an vdd vdd pmos_lvt nfin=160 l=42n
Nnb bn an vss vss nmos_lvt nfin=128 l=42n

* cross-coupled pair
* Ties bp and bn into antiphase, which averages the two paths, so the common-mode ripple that the
* clocked tails leave on the divider outputs does not reach the duty cycle. About half the input
* inverter, so it does not latch. Its offset moves both edges, so it is long for twice the gate
* area of 21 nm fins.
Npx bn bp vdd vdd pmos_lvt nfin=32 l=42n
Nnx bn bp vss vss nmos_lvt nfin=32 l=42n
Npy bp bn vdd vdd pmos_lvt nfin=32 l=42n
Nny bp bn vss vss nmos_lvt nfin=32 l=42n

* output and its mirror image
* Fast edges into drv, so the stages after the cross-coupled pair add little skew.
Npc out bp vdd vdd pmos_lvt nfin=40 l=21n
Nnc out bp vss vss nmos_lvt nfin=32 l=21n
Npd outb bn vdd vdd pmos_lvt nfin=40 l=21n
Nnd outb bn vss vss nmos_lvt nfin=32 l=21n

* dummy load on outb, equal to the input of drv
* Cdum stands for the gate of drv's second stage, about 10 fF at tt, which loads drv's mid. With
* the wire load alone the dummy's output was stiff enough to run away at a 2 ps time step, and
* the transient stopped on "timestep too small".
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
