# Divider self-oscillation at slow

The characterisation first measured each trim's self-oscillation from 1.3 to 2.6 ns of a free-running run, which holds the rate within 0.1% at tt. At slow this gave 2.00 GHz for trim 15 against 2.26 GHz from the div bench's window of 2 to 4 ns. A 10 ns run of trim 15 at slow shows why: the output period wanders between 1.85 and 2.43 GHz from cycle to cycle and does not settle, so the rate depends on the window chosen. Driven at 4.42 GHz, twice the self-oscillation from the div bench's window, trim 15 does not divide at slow, while 4.00 and 4.21 GHz do.

The free-running runs now use the div bench's window of 2 to 4 ns. The window edges are searched from the first input that divides among 1.0, 0.9, 1.1, 0.8 and 1.2 times twice the self-oscillation, instead of from twice the self-oscillation alone. At slow the entries of the highest codes carry that spread, and the model's window for trim 15 there is only about 5% wide.
