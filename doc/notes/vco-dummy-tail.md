# Oscillator dummy loads after the divider's tail change

The oscillator's untapped ring nodes carry dummy loads that copy what the tapped nodes drive: 30 fF onto a gate held at a 0.35 V reference through 50 kΩ, and 1.5 fF for the prescaler input. The dummy gate is an nmos of 37 fins at 21 nm, sized to match the divider's former clocked tail of 40 fins at 21 nm biased at 0.43 V.

The divider's tails have since become 56 fins at 42 nm (`doc/divider_port.rst`, Tail), with about 2.8 times the gate area. The dummies were not resized with them, so the tapped nodes now see a larger load than the untapped ones. No run has measured what this does to the oscillator's phase spacing or to the quadrature rows. The dummy size is to be matched to the 56-fin tail (or measured) together with the bias core work on quadrature under mismatch. It is listed in `signoff/pending` under `quad_spacing`.
