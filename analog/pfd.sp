.subckt pfd vdd vss ref fb up upb dn dnb

* state flops
Xref vdd vss ref vdd rst qu qub tspc_dff
Xfb vdd vss fb vdd rst qd qdb tspc_dff

* reset gate
NPA nr qu vdd vdd pmos_lvt nfin=1 l=21n $ minimum, the delay below sets the timing
NPB nr qd vdd vdd pmos_lvt nfin=1 l=21n $ as NPA
NNA nr qu s1 vss nmos_lvt nfin=2 l=21n $ two fins offset the stack
NNB s1 qd vss vss nmos_lvt nfin=2 l=21n $ as NNA

* reset delay
* long-channel inverters give the anti-dead-zone delay with few stages and little power
NPD1 r1 nr vdd vdd pmos_lvt nfin=1 l=72n $ long channel for delay, trimmed to 55 ps at tt
NND1 r1 nr vss vss nmos_lvt nfin=1 l=72n $ as NPD1
NPD2 r2 r1 vdd vdd pmos_lvt nfin=1 l=63n $ as NPD1
NND2 r2 r1 vss vss nmos_lvt nfin=1 l=63n $ as NPD1
NPD3 r3 r2 vdd vdd pmos_lvt nfin=1 l=63n $ as NPD1
NND3 r3 r2 vss vss nmos_lvt nfin=1 l=63n $ as NPD1
NPD4 r4 r3 vdd vdd pmos_lvt nfin=1 l=63n $ as NPD1
NND4 r4 r3 vss vss nmos_lvt nfin=1 l=63n $ as NPD1
NPD5 rst r4 vdd vdd pmos_lvt nfin=2 l=21n $ drives both reset inputs
NND5 rst r4 vss vss nmos_lvt nfin=2 l=21n $ as NPD5

* up outputs
NPU1 u1 qu vdd vdd pmos_lvt nfin=1 l=21n $ first of two inversions
NNU1 u1 qu vss vss nmos_lvt nfin=1 l=21n $ as NPU1
NPU2 up u1 vdd vdd pmos_lvt nfin=4 l=21n $ four fins keep the crossing steady while the pump gate load settles
NNU2 up u1 vss vss nmos_lvt nfin=4 l=21n $ as NPU2
NPU3 u2 vss qu vdd pmos_lvt nfin=1 l=56n $ pass gate matches the first inversion
NNU3 u2 vdd qu vss nmos_lvt nfin=1 l=56n $ as NPU3
NPU4 upb u2 vdd vdd pmos_lvt nfin=4 l=21n $ as NPU2
NNU4 upb u2 vss vss nmos_lvt nfin=4 l=21n $ as NPU2

* down outputs
NPN1 d1 qd vdd vdd pmos_lvt nfin=1 l=21n $ as NPU1
NNN1 d1 qd vss vss nmos_lvt nfin=1 l=21n $ as NPU1
NPN2 dn d1 vdd vdd pmos_lvt nfin=4 l=21n $ as NPU2
NNN2 dn d1 vss vss nmos_lvt nfin=4 l=21n $ as NPU2
NPN3 d2 vss qd vdd pmos_lvt nfin=1 l=56n $ as NPU3
NNN3 d2 vdd qd vss nmos_lvt nfin=1 l=56n $ as NPU3
NPN4 dnb d2 vdd vdd pmos_lvt nfin=4 l=21n $ as NPU2
NNN4 dnb d2 vss vss nmos_lvt nfin=4 l=21n $ as NPU2

Cw_qu qu vss {cwire}
Cw_qub qub vss {cwire}
Cw_qd qd vss {cwire}
Cw_qdb qdb vss {cwire}
Cw_nr nr vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_rst rst vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
