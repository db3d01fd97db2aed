.subckt phase_load vdd vss in
* the input stage that fbdiv or pre presents to a phase, so every phase carries the same load
NPL out in vdd vdd pmos_lvt nfin=2 l=21n $ as fbdiv's clock buffer
NNL out in vss vss nmos_lvt nfin=2 l=21n $ as fbdiv's clock buffer
Cw_out out vss {cwire}
.ends phase_load

.subckt weiqpll vdd vss ref en pump hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 m0 m1
+ clk0 clk90 clk180 clk270 vdiv odiv

* bias
Xbias vdd vss en vbn vbp vmid vtail ipump bias

* detector and pumps
Xpfd vdd vss ref fb up upb dn dnb pfd
Xprop vdd vss pump up upb dn dnb ipump fine cp_prop
Xint vdd vss pump up upb dn dnb ipump coarse cp_int
Xfilter vdd vss vmid hold fine coarse lpf

* oscillator
Xosc vdd vss coarse fine vbn band0 band1 band2 band3 ck ckb vco

* divider and phases
Xdiv vdd vss ck ckb vtail trim0 trim1 trim2 trim3 i ib q qb div2
Xc2c0 vdd vss i ib p0 c2c
Xc2c90 vdd vss q qb p90 c2c
Xc2c180 vdd vss ib i p180 c2c
Xc2c270 vdd vss qb q p270 c2c
Xdrv0 vdd vss p0 clk0 drv
Xdrv90 vdd vss p90 clk90 drv
Xdrv180 vdd vss p180 clk180 drv
Xdrv270 vdd vss p270 clk270 drv

* feedback and counters
Xfbdiv vdd vss clk0 m0 m1 fb fbdiv
Xpre vdd vss ck ckb clk180 vdiv odiv pre

* phase balance
* clk0 carries fbdiv and clk180 carries pre, so each phase gets a copy of the other's input
Xload0 vdd vss clk0 phase_load
Xload90a vdd vss clk90 phase_load
Xload90b vdd vss clk90 phase_load
Xload180 vdd vss clk180 phase_load
Xload270a vdd vss clk270 phase_load
Xload270b vdd vss clk270 phase_load

* the joining nets carry their wire load inside the blocks that drive them
.ends weiqpll
