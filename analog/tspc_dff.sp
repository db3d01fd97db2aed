.subckt tspc_dff vdd vss clk d rst q qb

* input latch, transparent while clk is low
NP1 s1 d vdd vdd pmos_lvt nfin=1 l=21n $ minimum, off the critical edge
NP2 a clk s1 vdd pmos_lvt nfin=1 l=21n $ minimum, keeps clk load small
NN1 a d vss vss nmos_lvt nfin=1 l=21n $ minimum, a only has to settle in half a period

* precharged stage
* the reset device in series with the precharge lets rst win whatever the clock level
NPR s2 rst vdd vdd pmos_lvt nfin=2 l=21n $ two fins so the series stack precharges within half a 10 GHz period
NP3 b clk s2 vdd pmos_lvt nfin=2 l=21n $ as NPR
NN2 b a s3 vss nmos_lvt nfin=2 l=21n $ evaluate path sets clk-to-q
NN3 s3 clk vss vss nmos_lvt nfin=2 l=21n $ as NN2
NNR b rst vss vss nmos_lvt nfin=1 l=21n $ reset only needs to win against leakage

* output stage
NP4 qn b vdd vdd pmos_lvt nfin=2 l=21n $ two fins to overcome the keeper quickly on reset
NN4 qn clk s4 vss nmos_lvt nfin=2 l=21n $ stacked pull-down sets clk-to-q
NN5 s4 b vss vss nmos_lvt nfin=2 l=21n $ as NN4

* keeper
* holds qn through the detector's long clock-low phases and gives a defined dc state
NPK qn q vdd vdd pmos_lvt nfin=1 l=126n $ six times minimum length so evaluation wins easily
NNK qn q vss vss nmos_lvt nfin=1 l=126n $ weaker than NP4 so reset and evaluation win

* buffers
NP6 q qn vdd vdd pmos_lvt nfin=2 l=21n $ drives the next clock input or gate
NN6 q qn vss vss nmos_lvt nfin=2 l=21n $ as NP6
NP7 qb q vdd vdd pmos_lvt nfin=1 l=21n $ feedback and light loads
NN7 qb q vss vss nmos_lvt nfin=1 l=21n $ as NP7

Cw_s1 s1 vss {cwire}
Cw_a a vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_b b vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_qn qn vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends tspc_dff
