# Trim window of the calibration

The trim window was first sized at 8 reference cycles, so that a calibration of up to 8 codes fitted the 0.5 µs that the plan gives it. At N = 28 an 8-cycle window holds 14 vdiv edges. A code next to a one-code dividing window, with its self-oscillation one code step (8% in the logic bench's trim cases) from half the input, then differs from vdiv by only 1.1 counts. Each of the two counts can be off by almost one edge, depending on where the window falls among the edges, so such a neighbour can read as dividing. When that happens on one side of the window only, the centre of the found window moves by one code and can land on a code that does not divide.

The window is now 16 cycles (`TRIM_WINDOW`), which puts that neighbour 2.2 counts away at N = 28. A code then takes 21 cycles. To win back some of the time, each edge search tries the end of the range first, so a calibration takes at most 6 codes (0.51 µs) when the window runs past code 0 and at most 9 codes (0.77 µs) when both edges lie inside the range. The dividing windows of the transistor divider are many codes wide at every corner, so there a one-code shift of an edge does not take the chosen code out of its window.
