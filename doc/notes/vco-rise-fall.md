# Duty cycle and skew of ck

With footers the same size as the headers (288 fins each) the duty cycle of ck was 48.7% in every band at tt, and ckb fell about 2 ps before ck rose in band 0. The error grew with the period, so it came from the starving currents and not from a fixed delay. The footer nmos delivers more current than the header pmos at the same copy ratio, so falling edges were faster.

The footers were cut to 252 fins. In the vco bench the worst duty cycle over all bands is now 49.5 to 50.4% at tt, slow and fast, and the worst skew is 1.1 ps (slow).
