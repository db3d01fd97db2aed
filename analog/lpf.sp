.subckt lpf vdd vss vmid hold fine coarse

* loop filter
* Crip brings fine to 56 fF with the pump, oscillator, switch and wire loads
Rp fine vmid {41k*rscale} $ below the 45k of the bias units, so the bandwidth stays under 13 MHz where Kf peaks at coarse 0.2 V
Crip fine vss {53f*cscale} $ pump 1.1 fF, oscillator gate about 1.2 fF, switches and wires 0.4 fF
Cint coarse vss {1.0p*cscale} $ zero near 0.9 MHz at tt, so coarse takes the band's residual from fine in 0.13 to 0.29 us

* hold inverter, minimum size
Nhp holdb hold vdd vdd pmos_lvt nfin=1 l=21n
Nhn holdb hold vss vss nmos_lvt nfin=1 l=21n

* hold switches to vmid
* fine already returns to vmid through Rp, so its switch is small to keep the ripple capacitance low
Nfn fine hold vmid vss nmos_lvt nfin=2 l=21n $ about 4 kOhm, beside Rp
Nfp fine holdb vmid vdd pmos_lvt nfin=2 l=21n
* no pmos on coarse, as one leaked 1.2 nA at slow against 0.3 nA for the long nmos alone
Ncn coarse hold vmid vss nmos_lvt nfin=32 l=42n $ long against leakage, 1.1 kOhm at mid-rail at slow

Cw_fine fine vss {cwire}
Cw_coarse coarse vss {cwire}
Cw_holdb holdb vss {cwire}
.ends lpf
