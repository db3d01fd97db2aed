.subckt fbdiv vdd vss clk m0 m1 fb

* clock buffer
* every flop below clocks on the falling edge of clk
NPC clkb clk vdd vdd pmos_lvt nfin=2 l=21n $ drives three flop clocks, keeps the phase-0 load small
NNC clkb clk vss vss nmos_lvt nfin=2 l=21n $ as NPC

* divide by 3 or 4
Xs1 vdd vss clkb next1 vss s1 s1b tspc_dff
Xs2 vdd vss clkb s1 vss s2 s2b tspc_dff

* next1 = not(s2 or (s1 and three))
NPA1 sa s2 vdd vdd pmos_lvt nfin=1 l=21n $ minimum, a whole clock period is available
NPA2 next1 s1 sa vdd pmos_lvt nfin=1 l=21n $ as NPA1
NPA3 next1 three sa vdd pmos_lvt nfin=1 l=21n $ as NPA1
NNA1 next1 s2 vss vss nmos_lvt nfin=1 l=21n $ as NPA1
NNA2 next1 s1 sb vss nmos_lvt nfin=1 l=21n $ as NPA1
NNA3 sb three vss vss nmos_lvt nfin=1 l=21n $ as NPA1

* cycle counter
Xc0 vdd vss s2 c0b vss c0 c0b tspc_dff
Xc1 vdd vss c0b c1b vss c1 c1b tspc_dff

* three is high unless c + m >= 3, so m + 1 of every four prescaler cycles divide by 4
NPM1 sc c1 vdd vdd pmos_lvt nfin=1 l=21n $ minimum, settles within three clock periods
NPM2 sc m1 vdd vdd pmos_lvt nfin=1 l=21n $ as NPM1
NPM3 sd c1 sc vdd pmos_lvt nfin=1 l=21n $ as NPM1
NPM4 three m1 sd vdd pmos_lvt nfin=1 l=21n $ as NPM1
NPM5 se c0 sc vdd pmos_lvt nfin=1 l=21n $ as NPM1
NPM6 three m0 se vdd pmos_lvt nfin=1 l=21n $ as NPM1
NNM1 three c1 sf vss nmos_lvt nfin=1 l=21n $ as NPM1
NNM2 sf m1 vss vss nmos_lvt nfin=1 l=21n $ as NPM1
NNM3 three c1 sg vss nmos_lvt nfin=1 l=21n $ as NPM1
NNM4 three m1 sg vss nmos_lvt nfin=1 l=21n $ as NPM1
NNM5 sg c0 vss vss nmos_lvt nfin=1 l=21n $ as NPM1
NNM6 sg m0 vss vss nmos_lvt nfin=1 l=21n $ as NPM1

* retime and drive
* c1 settles about three flop delays after a falling clk edge, a full period before the retiming edge
Xr vdd vss clkb c1 vss r rb tspc_dff
NPO fb rb vdd vdd pmos_lvt nfin=2 l=21n $ drives the detector's clock input
NNO fb rb vss vss nmos_lvt nfin=2 l=21n $ as NPO

Cw_clkb clkb vss {cwire}
Cw_next1 next1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c0b c0b vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_three three vss {cwire}
Cw_sc sc vss {cwire}
Cw_sd sd vss {cwire}
Cw_se se vss {cwire}
Cw_sf sf vss {cwire}
Cw_sg sg vss {cwire}
Cw_r r vss {cwire}
Cw_rb rb vss {cwire}
Cw_fb fb vss {cwire}
.ends fbdiv
