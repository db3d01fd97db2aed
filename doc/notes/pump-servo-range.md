# Matching servo range in the pumps

Up and down currents are matched by a replica branch whose NMOS gate (nbias) a servo adjusts until the replica node equals out. The first servo was a pair of five-transistor amplifiers (NMOS and PMOS input) with their outputs tied. In pump transients with 1 ns up and down pulses at slow, the mismatch reached 10% at out = 0.55 V. At that level only the NMOS half works, and its output has to sit at nbias (0.31 V) while its diode side sits near 0.36 V, which starved the input pair and left an 18 mV servo error. At 0.55 V and slow the PMOS source is in triode, so 18 mV is worth several percent of current. A first attempt with longer and narrower loads made it worse by pushing the input pair into triode.

The servo is now a symmetrical amplifier: the two input pairs feed diode loads, their currents are summed by mirrors, and the output is a mirror pair, so nbias can sit anywhere without setting the drain voltage of an input device. The replica node is Miller-compensated to nbias through a nulling resistor (see Matching servo stability). The worst mismatch over 0.15 to 0.55 V was then 1.2% in cp_prop and 2.4% in cp_int, both at slow. With the lower currents of Pump currents it is 1.9% and 2.3%, both at slow and 0.55 V. The dummy buffer uses the same amplifier in unity gain.

The first current check used DC sweeps with only up or only down held on. That cannot work with a steering pump, because the dummy buffer would then have to supply the whole pump current. The check now uses transients with pulses from 20 ps-edged sources behind 1 kΩ.
