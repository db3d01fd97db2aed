# Divider lock window against the plan

The plan sized the trim on the expectation that the lock window at half amplitude is only a little wider than a trim step plus a band, so that calibration has to follow the corner closely. The div bench shows a far wider window. With the oscillator's amplitude at the tail gate (0.53 to 0.62 V peak to peak), trim 0 divides at every frequency from 6.5 to 8.0 GHz at tt, slow and fast, and at fast every code divides everywhere. The clocked tails swing from near cutoff to well above their bias each cycle, so the ring behaves more like a clocked divider than a weakly injected oscillator.

The trim is kept as planned. It moves the upper edge of the code window (15 to 9 over the grid at tt, 6 to 2 at slow), and calibration places the code inside the window with several codes of margin on the open side. The codes picked still divide at 6 dB below at every grid frequency and corner.

The plan also expected the injected tails to carry more mean current than the others. With the clock coupled through 30 fF the clocked tails carry 420 µA against 456 µA at tt and 318 µA against 378 µA at slow, and 552 µA against 480 µA at fast. The common mode stays within 0.49 to 0.57 V in every case.
