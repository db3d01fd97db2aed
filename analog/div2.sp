.subckt div2 vdd vss ck ckb vtail trim0 trim1 trim2 trim3 i ib q qb

* tail bias and clock coupling
* stages 2 and 4 carry the same capacitor to ground so all four tails settle alike
Rb1 vtail tail1 {50k*rscale}
Rb2 vtail tail2 {50k*rscale}
Rb3 vtail tail3 {50k*rscale}
Rb4 vtail tail4 {50k*rscale}
Cck1 ck tail1 {30f*cscale}
Cck3 ckb tail3 {30f*cscale}
Cgnd2 tail2 vss {30f*cscale}
Cgnd4 tail4 vss {30f*cscale}

* ring
* 800 ohm at about 450 uA puts the outputs near 0.52 V, and each tail copies vtail ten times
* 80-fin pairs hold a stage gain of 2.0 at ss and 125 C, where 40 fins left the four-stage ring at 1.4
Rp1 vdd i {800*rscale}
Rn1 vdd ib {800*rscale}
Na1 ib s4n src1 vss nmos_lvt nfin=80 l=21n $ wide, more gm at the same current
Nb1 i s4p src1 vss nmos_lvt nfin=80 l=21n $ matches Na1
Nt1 src1 tail1 vss vss nmos_lvt nfin=56 l=42n $ long, see below
Rp2 vdd s2p {800*rscale}
Rn2 vdd s2n {800*rscale}
Na2 s2n i src2 vss nmos_lvt nfin=80 l=21n $ as stage 1
Nb2 s2p ib src2 vss nmos_lvt nfin=80 l=21n $ as stage 1
Nt2 src2 tail2 vss vss nmos_lvt nfin=56 l=42n $ as Nt1
Rp3 vdd q {800*rscale}
Rn3 vdd qb {800*rscale}
Na3 qb s2p src3 vss nmos_lvt nfin=80 l=21n $ as stage 1
Nb3 q s2n src3 vss nmos_lvt nfin=80 l=21n $ as stage 1
Nt3 src3 tail3 vss vss nmos_lvt nfin=56 l=42n $ as Nt1
Rp4 vdd s4p {800*rscale}
Rn4 vdd s4n {800*rscale}
Na4 s4n q src4 vss nmos_lvt nfin=80 l=21n $ as stage 1
Nb4 s4p qb src4 vss nmos_lvt nfin=80 l=21n $ as stage 1
Nt4 src4 tail4 vss vss nmos_lvt nfin=56 l=42n $ as Nt1

* the clocked tails turn on near threshold every cycle, so their offset moves stage 1 against stage 3
* 56 fins at 42 nm carry the current of 40 fins at 21 nm with 2.8 times the gate area

* fixed load, sets about 4.8 GHz at trim 0 at tt
* i, ib, q and qb carry less because each converter adds about 21 fF in series
Cf_i i vss {25f*cscale}
Cf_ib ib vss {25f*cscale}
Cf_s2p s2p vss {37f*cscale}
Cf_s2n s2n vss {37f*cscale}
Cf_q q vss {25f*cscale}
Cf_qb qb vss {25f*cscale}
Cf_s4p s4p vss {37f*cscale}
Cf_s4n s4n vss {37f*cscale}

* trim bank
* switches at the ground end get the full supply on the gate, 4 fins for every 3.5 fF (about 5 ps)
* the resistors hold an open plate at the output's common mode so it never turns its switch back on
Ct0_i i x0_i {3.5f*cscale}
Ns0_i x0_i trim0 vss vss nmos_lvt nfin=4 l=21n
Rk0_i i x0_i {1600k*rscale}
Ct0_ib ib x0_ib {3.5f*cscale}
Ns0_ib x0_ib trim0 vss vss nmos_lvt nfin=4 l=21n
Rk0_ib ib x0_ib {1600k*rscale}
Ct0_s2p s2p x0_s2p {3.5f*cscale}
Ns0_s2p x0_s2p trim0 vss vss nmos_lvt nfin=4 l=21n
Rk0_s2p s2p x0_s2p {1600k*rscale}
Ct0_s2n s2n x0_s2n {3.5f*cscale}
Ns0_s2n x0_s2n trim0 vss vss nmos_lvt nfin=4 l=21n
Rk0_s2n s2n x0_s2n {1600k*rscale}
Ct0_q q x0_q {3.5f*cscale}
Ns0_q x0_q trim0 vss vss nmos_lvt nfin=4 l=21n
Rk0_q q x0_q {1600k*rscale}
Ct0_qb qb x0_qb {3.5f*cscale}
Ns0_qb x0_qb trim0 vss vss nmos_lvt nfin=4 l=21n
Rk0_qb qb x0_qb {1600k*rscale}
Ct0_s4p s4p x0_s4p {3.5f*cscale}
Ns0_s4p x0_s4p trim0 vss vss nmos_lvt nfin=4 l=21n
Rk0_s4p s4p x0_s4p {1600k*rscale}
Ct0_s4n s4n x0_s4n {3.5f*cscale}
Ns0_s4n x0_s4n trim0 vss vss nmos_lvt nfin=4 l=21n
Rk0_s4n s4n x0_s4n {1600k*rscale}

Ct1_i i x1_i {7f*cscale}
Ns1_i x1_i trim1 vss vss nmos_lvt nfin=8 l=21n
Rk1_i i x1_i {800k*rscale}
Ct1_ib ib x1_ib {7f*cscale}
Ns1_ib x1_ib trim1 vss vss nmos_lvt nfin=8 l=21n
Rk1_ib ib x1_ib {800k*rscale}
Ct1_s2p s2p x1_s2p {7f*cscale}
Ns1_s2p x1_s2p trim1 vss vss nmos_lvt nfin=8 l=21n
Rk1_s2p s2p x1_s2p {800k*rscale}
Ct1_s2n s2n x1_s2n {7f*cscale}
Ns1_s2n x1_s2n trim1 vss vss nmos_lvt nfin=8 l=21n
Rk1_s2n s2n x1_s2n {800k*rscale}
Ct1_q q x1_q {7f*cscale}
Ns1_q x1_q trim1 vss vss nmos_lvt nfin=8 l=21n
Rk1_q q x1_q {800k*rscale}
Ct1_qb qb x1_qb {7f*cscale}
Ns1_qb x1_qb trim1 vss vss nmos_lvt nfin=8 l=21n
Rk1_qb qb x1_qb {800k*rscale}
Ct1_s4p s4p x1_s4p {7f*cscale}
Ns1_s4p x1_s4p trim1 vss vss nmos_lvt nfin=8 l=21n
Rk1_s4p s4p x1_s4p {800k*rscale}
Ct1_s4n s4n x1_s4n {7f*cscale}
Ns1_s4n x1_s4n trim1 vss vss nmos_lvt nfin=8 l=21n
Rk1_s4n s4n x1_s4n {800k*rscale}

Ct2_i i x2_i {14f*cscale}
Ns2_i x2_i trim2 vss vss nmos_lvt nfin=16 l=21n
Rk2_i i x2_i {400k*rscale}
Ct2_ib ib x2_ib {14f*cscale}
Ns2_ib x2_ib trim2 vss vss nmos_lvt nfin=16 l=21n
Rk2_ib ib x2_ib {400k*rscale}
Ct2_s2p s2p x2_s2p {14f*cscale}
Ns2_s2p x2_s2p trim2 vss vss nmos_lvt nfin=16 l=21n
Rk2_s2p s2p x2_s2p {400k*rscale}
Ct2_s2n s2n x2_s2n {14f*cscale}
Ns2_s2n x2_s2n trim2 vss vss nmos_lvt nfin=16 l=21n
Rk2_s2n s2n x2_s2n {400k*rscale}
Ct2_q q x2_q {14f*cscale}
Ns2_q x2_q trim2 vss vss nmos_lvt nfin=16 l=21n
Rk2_q q x2_q {400k*rscale}
Ct2_qb qb x2_qb {14f*cscale}
Ns2_qb x2_qb trim2 vss vss nmos_lvt nfin=16 l=21n
Rk2_qb qb x2_qb {400k*rscale}
Ct2_s4p s4p x2_s4p {14f*cscale}
Ns2_s4p x2_s4p trim2 vss vss nmos_lvt nfin=16 l=21n
Rk2_s4p s4p x2_s4p {400k*rscale}
Ct2_s4n s4n x2_s4n {14f*cscale}
Ns2_s4n x2_s4n trim2 vss vss nmos_lvt nfin=16 l=21n
Rk2_s4n s4n x2_s4n {400k*rscale}

Ct3_i i x3_i {28f*cscale}
Ns3_i x3_i trim3 vss vss nmos_lvt nfin=32 l=21n
Rk3_i i x3_i {200k*rscale}
Ct3_ib ib x3_ib {28f*cscale}
Ns3_ib x3_ib trim3 vss vss nmos_lvt nfin=32 l=21n
Rk3_ib ib x3_ib {200k*rscale}
Ct3_s2p s2p x3_s2p {28f*cscale}
Ns3_s2p x3_s2p trim3 vss vss nmos_lvt nfin=32 l=21n
Rk3_s2p s2p x3_s2p {200k*rscale}
Ct3_s2n s2n x3_s2n {28f*cscale}
Ns3_s2n x3_s2n trim3 vss vss nmos_lvt nfin=32 l=21n
Rk3_s2n s2n x3_s2n {200k*rscale}
Ct3_q q x3_q {28f*cscale}
Ns3_q x3_q trim3 vss vss nmos_lvt nfin=32 l=21n
Rk3_q q x3_q {200k*rscale}
Ct3_qb qb x3_qb {28f*cscale}
Ns3_qb x3_qb trim3 vss vss nmos_lvt nfin=32 l=21n
Rk3_qb qb x3_qb {200k*rscale}
Ct3_s4p s4p x3_s4p {28f*cscale}
Ns3_s4p x3_s4p trim3 vss vss nmos_lvt nfin=32 l=21n
Rk3_s4p s4p x3_s4p {200k*rscale}
Ct3_s4n s4n x3_s4n {28f*cscale}
Ns3_s4n x3_s4n trim3 vss vss nmos_lvt nfin=32 l=21n
Rk3_s4n s4n x3_s4n {200k*rscale}

* wire load
Cw_i i vss {cwire}
Cw_ib ib vss {cwire}
Cw_s2p s2p vss {cwire}
Cw_s2n s2n vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_s4p s4p vss {cwire}
Cw_s4n s4n vss {cwire}
Cw_src1 src1 vss {cwire}
Cw_src2 src2 vss {cwire}
Cw_src3 src3 vss {cwire}
Cw_src4 src4 vss {cwire}
Cw_tail1 tail1 vss {cwire}
Cw_tail2 tail2 vss {cwire}
Cw_tail3 tail3 vss {cwire}
Cw_tail4 tail4 vss {cwire}
Cw_x0_i x0_i vss {cwire}
Cw_x0_ib x0_ib vss {cwire}
Cw_x0_s2p x0_s2p vss {cwire}
Cw_x0_s2n x0_s2n vss {cwire}
Cw_x0_q x0_q vss {cwire}
Cw_x0_qb x0_qb vss {cwire}
Cw_x0_s4p x0_s4p vss {cwire}
Cw_x0_s4n x0_s4n vss {cwire}
Cw_x1_i x1_i vss {cwire}
Cw_x1_ib x1_ib vss {cwire}
Cw_x1_s2p x1_s2p vss {cwire}
Cw_x1_s2n x1_s2n vss {cwire}
Cw_x1_q x1_q vss {cwire}
Cw_x1_qb x1_qb vss {cwire}
Cw_x1_s4p x1_s4p vss {cwire}
Cw_x1_s4n x1_s4n vss {cwire}
Cw_x2_i x2_i vss {cwire}
Cw_x2_ib x2_ib vss {cwire}
Cw_x2_s2p x2_s2p vss {cwire}
Cw_x2_s2n x2_s2n vss {cwire}
Cw_x2_q x2_q vss {cwire}
Cw_x2_qb x2_qb vss {cwire}
Cw_x2_s4p x2_s4p vss {cwire}
Cw_x2_s4n x2_s4n vss {cwire}
Cw_x3_i x3_i vss {cwire}
Cw_x3_ib x3_ib vss {cwire}
Cw_x3_s2p x3_s2p vss {cwire}
Cw_x3_s2n x3_s2n vss {cwire}
Cw_x3_q x3_q vss {cwire}
Cw_x3_qb x3_qb vss {cwire}
Cw_x3_s4p x3_s4p vss {cwire}
Cw_x3_s4n x3_s4n vss {cwire}
.ends div2
