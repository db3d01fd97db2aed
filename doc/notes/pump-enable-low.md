# Pump behaviour with en low

With en low the first pumps turned off every current, the dummy buffer included. A transient with the detector inputs still toggling (300 ps up and 50 ps down pulses every 4 ns, out held at 0.35 V, tt) put 4.3 fC into out in 100 ns. The dummy node had floated to 0.44 V, and the steering switches moved charge between it and out on every pulse. The dummy buffer now has its own bias from ipump and stays on with en low, so dummy stays at the level of out. The same run now shows 0.016 fC at tt and 0.41 fC at slow, where the remainder is the leakage of the disabled source.

After that change the operating point failed at fast with en low. The replica branch and the idle servo had nodes held only by leakage, which at −40 °C left the matrix close to singular. The replica node is now parked at the supply with en low and the servo's internal nodes are clamped to a rail, and the operating point converges at every corner.
