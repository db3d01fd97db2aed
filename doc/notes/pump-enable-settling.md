# Pump enable

The sources, the replica, the matching servo and the dummy buffer of each pump run whenever the bias cell supplies ipump. en only decides where the steered current goes. Each steering switch gate is driven by a tristate inverter from the detector signal, and with en low the inverters are cut off and clamps hold both the source and the sink current on dummy, which the buffer keeps at the level of out. That is the state of a detector cycle with neither up nor dn asserted, so a pump is already settled when en rises and its first cycle delivers the settled charge.

## What was seen

In the first design en switched the pump current off at Nset, clamped nbias to ground, parked the replica at the supply and cut the servo tail. A closed-loop testbench at tt on the schematic (bias cell, detector driven by ref through 50 Ω and fb through 200 Ω at 250 MHz with fb 100 ps ahead, cp_prop into the loop filter with hold low, cp_int on coarse, en rising at 12 ns) showed fine 82 mV above vmid 1.5 ns after en rose and 115 mV above it at 17 ns. fine only fell below vmid at 25 ns. In the pump testbench below, cp_prop delivered +3.2 fC in the first cycle after en at tt where −6.5 fC was due, and the right sign only from the fourth cycle.

## Cause

nbias started from ground and the servo slewed it through the 200 fF Miller capacitor with microamp currents, so for tens of ns the sink was weak. The up current of each cycle's 50 ps reset overlap then outweighed the 150 ps down pulse.

## Fix

Every enable device in the current and servo paths was removed (Nsetsw, Npoff, Nnoff, Nroff, the servo tail switch and clamps), and en now acts only on the four steering gates. The gates are described in Steering gate skew. A series enable switch between the pump and out was not used, because its drop would cost headroom at the ends of the compliance range.

## Results

All figures are from the schematic.

Pump testbench: real bias cell, detector sources with 20 ps edges behind 1 kΩ, out held at 0.35 V, en rising at 20 ns, one detector cycle every 4 ns from 1 ns. The first cycle that starts at least 1 ns after en rises is the one at 21 ns, and the settled charge is the mean of the last ten cycles.

| corner | cell | settled charge, fb 100 ps ahead | first cycle against settled, fb ahead | first cycle against settled, ref ahead |
|---|---|---|---|---|
| tt | cp_prop | −3.353 fC | +0.27% | +0.30% |
| tt | cp_int | −0.199 fC | +0.15% | +0.15% |
| slow | cp_prop | −2.731 fC | +0.36% | +0.36% |
| slow | cp_int | −0.167 fC | +0.23% | +0.23% |
| fast | cp_prop | −4.213 fC | +0.16% | +0.20% |
| fast | cp_int | −0.247 fC | +0.07% | +0.08% |

Closed-loop testbench as above, with the present pumps. fine moves down from the first reference edge after en at every corner, and coarse falls by the expected 0.13 mV a cycle at tt.

| corner | fine − vmid before en | at 14 ns | at 18 ns | at 22 ns | highest after en |
|---|---|---|---|---|---|
| tt | +0.17 mV | −48.4 mV | −56.3 mV | −54.4 mV | +1.35 mV, at 12.95 ns |
| slow | +0.16 mV | −36.9 mV | −48.0 mV | −49.4 mV | +0.98 mV, at 12.96 ns |
| fast | +0.19 mV | −65.5 mV | −65.8 mV | −62.1 mV | +1.81 mV, at 12.94 ns |

The highest value after en is the gate feedthrough of the down switch as it turns on, about 1 mV on the 56 fF of fine, and it lasts a few tens of ps.

With en low and the detector toggling as above for 100 ns, the net charge into out is at most 0.058 fC (cp_prop at slow, out = 0.55 V). The static leakage into out with en low, from operating points over out = 0.15 to 0.55 V, is at most 0.56 nA in cp_prop and 0.065 nA in cp_int, both at slow and 0.55 V, and under 0.06 nA at tt and fast.

## Bias cell off

With the bias cell disabled, ipump is clamped to ground and no branch of a pump carries current. The operating point of that state does not converge at fast in ngspice, with the pumps' nodes set only by leakage. The first design failed in the same way. The loop testbenches start with the bias cell enabled.
