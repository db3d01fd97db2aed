# Divider self-oscillation at slow

The characterisation first measured each trim's self-oscillation from 1.3 to 2.6 ns of a free-running run, which holds the rate within 0.1% at tt. At slow this gave 2.00 GHz for trim 15 against 2.26 GHz from the div bench's window of 2 to 4 ns. A 10 ns run of trim 15 at slow shows why. The output period wanders between 1.85 and 2.43 GHz from cycle to cycle and does not settle, so the rate depends on the window chosen. In the same short-window run, trim 15 divided 4.00 and 4.21 GHz but not 4.42 GHz, so twice the self-oscillation is not always inside the window.

The free-running runs now use the div bench's window of 2 to 4 ns. The window edges are searched from the first input that divides among 1.0, 0.9, 1.1, 0.8 and 1.2 times twice the self-oscillation, instead of from twice the self-oscillation alone.

In the slow run of the model bench (`signoff sim signoff/weiqpll.toml model --corner slow`, schematic) trim 15 runs free at 2.25 GHz and divides from 3.47 to 4.51 GHz at the oscillator's delivered swing. Its upper edge is the starting input itself, because no input bisected above it divided. The self-oscillation of the highest codes at slow therefore carries the spread seen above.
