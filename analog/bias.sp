.subckt bias vdd vss en vbn vbp vmid vtail ipump

* enable, small
Nenp enb en vdd vdd pmos_lvt nfin=2 l=21n
Nenn enb en vss vss nmos_lvt nfin=2 l=21n

* constant-gm core, eight to one at 20 uA
* every copy of the core uses its 1008 nm length, since a shorter copy tracks it badly across corners
* the core gates total about 0.4 pF on cn and 0.5 pF on cp, and the cell settles in about 36 ns
N1 cn cn vss vss nmos_lvt nfin=48 l=1008n $ core unit, sigma 0.65 mV, 53 fF of gate
N2 cp cn rs vss nmos_lvt nfin=384 l=1008n $ eight times N1, sigma 0.23 mV, 250 fF of gate
R1 rs vss {5.4k*rscale} $ 20 uA at tt with 118 mV across it
N3 cp cp vdd vdd pmos_lvt nfin=72 l=1008n $ core diode, sigma 0.53 mV, 87 fF of gate
N4 cn cp vdd vdd pmos_lvt nfin=72 l=1008n $ matches N3

* power-down clamps, minimum size as they only hold idle nodes
Noffp cp en vdd vdd pmos_lvt nfin=2 l=21n
Noffn cn enb vss vss nmos_lvt nfin=2 l=21n

* start-up
* the pull-up follows the core gate, so it weakens as the core turns on and N5 takes start low
* N5 is weak so that start falls only once cn nears its level, because the core climbs slowly on its own
Nsu1 su1 enb vdd vdd pmos_lvt nfin=1 l=21n
Nsu2 su2 cn su1 vdd pmos_lvt nfin=1 l=84n
Nsu3 start cn su2 vdd pmos_lvt nfin=1 l=84n
N5 start cn vss vss nmos_lvt nfin=1 l=42n
Nsud start enb vss vss nmos_lvt nfin=1 l=21n $ clamp
Ninj cp start cn vss nmos_lvt nfin=2 l=21n $ small, only has to leave the zero-current state

* vbn output, 20 uA
Nbn1 vbn cp vdd vdd pmos_lvt nfin=72 l=1008n $ copy of N3, sigma 0.53 mV
Nbn2 vbn vbn vss vss nmos_lvt nfin=4 l=42n $ interface diode
Nbnoff vbn enb vss vss nmos_lvt nfin=1 l=21n $ clamp
Cbn vbn vss {100f*cscale}

* vbp output, 20 uA
Nbp1 vbp cn vss vss nmos_lvt nfin=48 l=1008n $ copy of N1, sigma 0.65 mV
Nbp2 vbp vbp vdd vdd pmos_lvt nfin=4 l=42n $ interface diode
Nbpoff vbp en vdd vdd pmos_lvt nfin=1 l=21n $ clamp
Cbp vbp vdd {100f*cscale}

* vtail output, 50 uA
Ntl1 vtail cp vdd vdd pmos_lvt nfin=180 l=1008n $ 2.5 times N3, sigma 0.34 mV, 225 fF of gate
Ntl2 vtail vtail vss vss nmos_lvt nfin=64 l=672n $ sigma 0.69 mV, gives the vtail of 4 fins at 21 nm
Ntloff vtail enb vss vss nmos_lvt nfin=1 l=21n $ clamp
Ctl vtail vss {200f*cscale}

* ipump reference, 19/28 of the supply
R2 vdd vrefh {90k*rscale}
R3 vrefh rbot {190k*rscale}
Nrefsw rbot en vss vss nmos_lvt nfin=2 l=21n $ 2.5 uA, its drop is under 1 mV
Cref vrefh vdd {50f*cscale}

* servo holding 9/28 of the supply across half of R_p
* the pump diode carries the resistor current itself, so no mirror error enters
* the second stage lets Nser's gate sit well below o1 without starving the input pair
Nota vtop cn vss vss nmos_lvt nfin=24 l=1008n $ 10 uA tail, half of N1
Nina om rx vtop vss nmos_lvt nfin=2 l=84n $ long for gain
Ninb o1 vrefh vtop vss nmos_lvt nfin=2 l=84n $ matches Nina
Nlda om om vdd vdd pmos_lvt nfin=4 l=84n $ wide, keeps om near 0.36 V for the input pair's headroom
Nldb o1 om vdd vdd pmos_lvt nfin=4 l=84n $ matches Nlda
Nsec oa o1 vdd vdd pmos_lvt nfin=8 l=84n $ twice Nldb, for 10 uA at the balanced point
Nsink oa cn vss vss nmos_lvt nfin=24 l=1008n $ half of N1
Noff1 o1 en vdd vdd pmos_lvt nfin=1 l=21n $ clamp
Noaoff oa en vdd vdd pmos_lvt nfin=1 l=21n $ clamp, turns Nser off
Cc oa o1 {100f*cscale}
R4 vdd rx {22.5k*rscale} $ two 45k units in parallel, tracks Rp through rscale
Nser ipump oa rx vdd pmos_lvt nfin=32 l=21n $ wide, works in triode with about 65 mV across it
Npump ipump ipump vss vss nmos_lvt nfin=2 l=84n $ interface diode, 10 uA
Npoff ipump enb vss vss nmos_lvt nfin=1 l=21n $ clamp
Cpump ipump vss {50f*cscale}

* vmid, split diodes
* about 30 uA for 0.8 kOhm at tt and 1.2 kOhm at slow, twice the pmos fins centre vmid
Nmidsw mtop enb vdd vdd pmos_lvt nfin=24 l=21n $ wide, a few mV across it
Nmidp vmid vmid mtop vdd pmos_lvt nfin=24 l=42n
Nmidn vmid vmid vss vss nmos_lvt nfin=12 l=42n
Nmidoff vmid enb vss vss nmos_lvt nfin=1 l=21n $ clamp
Cmid vmid vss {2p*cscale}

Cw_enb enb vss {cwire}
Cw_cn cn vss {cwire}
Cw_cp cp vss {cwire}
Cw_rs rs vss {cwire}
Cw_su1 su1 vss {cwire}
Cw_su2 su2 vss {cwire}
Cw_start start vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vtail vtail vss {cwire}
Cw_vrefh vrefh vss {cwire}
Cw_rbot rbot vss {cwire}
Cw_vtop vtop vss {cwire}
Cw_om om vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_oa oa vss {cwire}
Cw_rx rx vss {cwire}
Cw_ipump ipump vss {cwire}
Cw_mtop mtop vss {cwire}
Cw_vmid vmid vss {cwire}
.ends bias
