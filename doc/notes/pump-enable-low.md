# Pump behaviour with en low

With en low the first pumps turned off every current, the dummy buffer included. A transient with the detector inputs still toggling (300 ps up and 50 ps down pulses every 4 ns, out held at 0.35 V, tt) put 4.3 fC into out in 100 ns. The dummy node had floated to 0.44 V, and the steering switches moved charge between it and out on every pulse. The dummy buffer was given a separate bias from ipump and kept on with en low, so dummy stays at the level of out. The same run then showed 0.016 fC at tt and 0.41 fC at slow, where the remainder is the leakage of the disabled source.

After that change the operating point failed at fast with en low. The replica branch and the idle servo had nodes held only by leakage, which at −40 °C left the matrix close to singular. The replica node was parked at the supply with en low and the servo's internal nodes were clamped to a rail, and the operating point converged at every corner.

Those clamps have since gone, because the servo must stay settled while en is low (see Pump enable). Every branch of the pump is now biased whenever the bias cell runs, so no node is left to leakage with en low, and the steering gates hold the switches still while the detector toggles. In a similar run (150 ps down and 50 ps up pulses every 4 ns, out held at 0.15 to 0.55 V) the net charge into out over 100 ns is at most 0.004 fC at tt and 0.058 fC at slow.
