.subckt pre vdd vss ck ckb clk180 vdiv odiv

* oscillator taps
* ckb sees the same inverter and flop clock as ck so the ring stays balanced
NPI ckn ck vdd vdd pmos_lvt nfin=2 l=21n $ about 0.25 fF on the ring node, still sharp at 10 GHz
NNI ckn ck vss vss nmos_lvt nfin=2 l=21n $ as NPI
NPJ ckbn ckb vdd vdd pmos_lvt nfin=2 l=21n $ dummy matching NPI
NNJ ckbn ckb vss vss nmos_lvt nfin=2 l=21n $ dummy matching NNI
Xdummy vdd vss ckbn vdd vss dq dqb tspc_dff

* ck divided by 16
Xv1 vdd vss ckn v1b vss v1 v1b tspc_dff
Xv2 vdd vss v1 v2b vss v2 v2b tspc_dff
Xv3 vdd vss v2 v3b vss v3 v3b tspc_dff
Xv4 vdd vss v3 v4b vss v4 v4b tspc_dff
NPV vdiv v4b vdd vdd pmos_lvt nfin=2 l=21n $ drives the counter's clock in the logic
NNV vdiv v4b vss vss nmos_lvt nfin=2 l=21n $ as NPV

* clk180 divided by 8
NPH clkn clk180 vdd vdd pmos_lvt nfin=2 l=21n $ same input as the ck tap
NNH clkn clk180 vss vss nmos_lvt nfin=2 l=21n $ as NPH
Xo1 vdd vss clkn o1b vss o1 o1b tspc_dff
Xo2 vdd vss o1 o2b vss o2 o2b tspc_dff
Xo3 vdd vss o2 o3b vss o3 o3b tspc_dff
NPO odiv o3b vdd vdd pmos_lvt nfin=2 l=21n $ as NPV
NNO odiv o3b vss vss nmos_lvt nfin=2 l=21n $ as NPV

Cw_ckn ckn vss {cwire}
Cw_ckbn ckbn vss {cwire}
Cw_dq dq vss {cwire}
Cw_dqb dqb vss {cwire}
Cw_v1 v1 vss {cwire}
Cw_v1b v1b vss {cwire}
Cw_v2 v2 vss {cwire}
Cw_v2b v2b vss {cwire}
Cw_v3 v3 vss {cwire}
Cw_v3b v3b vss {cwire}
Cw_v4 v4 vss {cwire}
Cw_v4b v4b vss {cwire}
Cw_vdiv vdiv vss {cwire}
Cw_clkn clkn vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o1b o1b vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o2b o2b vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_o3b o3b vss {cwire}
Cw_odiv odiv vss {cwire}
.ends pre
