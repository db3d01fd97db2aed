# Oscillator range at the corner crossings

The first complete oscillator took its whole control floor from vbn (24 fins, about 120 µA) and was starved hard enough that its frequency followed the control current. It met every row at tt, slow and fast with margin, because the vbn current rises with temperature and the slow corner is hot. The crossings failed. With fast transistors and slow passives (ff, 0.735 V, −40 °C, rscale 1.15, cscale 1.10) band 15 reached only 7.25 GHz at coarse 0.5 V. With fast transistors hot at low supply (ff, 0.665 V, 125 °C, fast passives) band 0 did not go below 7.12 GHz. Slow and cold (ss, 0.665 V, −40 °C) left band 15 at 7.85 GHz with coarse and fine at vmid. The constant-gm floor falls as rscale rises and moved band 9 by −17% and +20% over −40 to 125 °C at tt, and at the crossings these effects add instead of cancelling the process.

Most of the control current now comes from Nsupply, an nmos of 4 fins at 84 nm with its gate on the supply. It runs in strong inversion, so its current falls with temperature and does not depend on rscale. The vbn floor was cut to 8 fins, the band unit raised from 3.45 to 4.4 fF, the fixed capacitor cut from 2.7 to 1.5 fF, and Rcoarse lowered from 9.3 to 8.2 kΩ to keep the bands wide. The price is a larger supply sensitivity, given in Oscillator band drift over supply and temperature.

The crossings were run outside CI with the vco bench's point function at each condition. Frequencies are in GHz, with fine at vmid.

| condition | band 0, coarse 0.2 V | band 0, vmid | band 15, vmid | band 15, coarse 0.5 V | overlap of bands 14 and 15 |
|---|---|---|---|---|---|
| ss, 0.665 V, −40 °C, slow passives | 3.08 | 3.43 | 8.38 | 8.74 | 44% |
| ff, 0.665 V, 125 °C, fast passives | 5.60 | 6.05 | 11.71 | 12.32 | 56% |
| ss, 0.665 V, 125 °C, fast passives | 3.80 | 4.25 | 9.02 | 9.64 | 64% |
| ff, 0.735 V, −40 °C, slow passives | 4.96 | 5.33 | 11.61 | 12.19 | 42% |

The thinnest margins are band 15 at vmid in the slow and cold case (0.38 GHz above 8.0) and band 0 at vmid at the fast corner (6.26 GHz, 0.24 GHz below 6.5).

These crossings were run with the control path and band bank of that time. Both have changed since (Oscillator band drift over temperature), and the crossings have not been run again.
