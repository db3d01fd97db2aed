# ipump servo in the bias cell

The first ipump reference forced 9/28 of the supply across a 22.5 kΩ resistor to ground with a one-stage amplifier, and copied the resistor current into the ipump diode through a matched PMOS pair. Operating-point runs of the bias cell alone at tt, slow and fast showed the copy 3 to 7% below the resistor current, with the error changing from corner to corner. The resistor node sat near 0.22 V and the ipump diode near 0.40 V, and drain-induced barrier lowering kept that mismatch even at a gate length of 336 nm. The one-stage amplifier also lost its gain at slow, where its input pair ran out of drain headroom, and left 15 mV of error on 0.21 V.

The resistor now returns to the supply, and the ipump diode is placed in series with it behind a wide PMOS pass device working in triode, so ipump carries the resistor current itself. A two-stage amplifier (NMOS input pair, then a PMOS common-source stage with Miller compensation) drives the pass device. In the same runs the residual error is below 2 mV at every corner, and Ip·R_p follows only the supply (−4.6% at slow, +4.9% at fast).
