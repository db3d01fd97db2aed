# Quadrature bench settling and step

The settling described here is that of the earlier whole-path form of the bench, with warm starts from a settled state. The replay form in `quad-bench-replay.md` starts every run cold and has no oscillator in its measured deck.

The bench runs the whole path without mismatch once at each frequency from a cold start, for 13.5 ns, and measures it from 12 ns. The last point of that run holds every node of the path. Every seeded run (frequency probes, trim trials and the measurement) starts from it through `.ic`, with the supplies already up, coarse at its new source value and band and trim set by their sources. The clock, the divider, the converters and the flops then start at their running state and at one clock phase, so a seeded run needs no cold start.

| run | length | judged over |
|---|---|---|
| nominal, cold start | 13.5 ns | 12 to 13.5 ns |
| frequency probe | 1.0 ns | 0.3 to 1.0 ns |
| trim trial | 0.5 ns and 10.5 clock cycles | the 10.5 clock cycles |
| measurement | 2.0 ns and 16 clock cycles | the 16 clock cycles |

The measured window spans 16 clock cycles because the spacing error moves from one output cycle to the next by up to ±0.25°, with a pattern that repeats within the prescaler's 16 clock cycles (seed 13 at 8.0 GHz, per-cycle spacing of clk270 to clk0 from 2.85 to 3.38° in a 4.5 ns warm run at tt). A 1.5 ns window does not span it, so two windows of the same run differed by up to 0.2°.

## Step limit

Every run steps at 2 ps. A run that stops on "timestep too small" is run again once at 1 ps, and the bench prints the number of such reruns as `step_retries`. At tt no run needed it. At fast both cold nominal runs and about half of the warm runs stopped at 2 ps, so the warm start does not remove the cause. A warm trial of seed 2 at 6.5 GHz (fast, trim 15) stopped at 0.740 ns with the trouble on node en, far from any source edge. The same deck with `{cwire}` on en stopped at 0.819 ns on en. With the earlier cold start, en driven through 1 Ω and gear instead of trap did not help either. The cause is not known, and at fast the reruns roughly double the cost of the bench.

## Warm start against the cold form

The four worst seeds of the tt run in `quad-divider-lock-mismatch.md` were rerun from the settled state (schematic, tt, 2 ps, band, coarse and trim of the cold runs, nominal state from a 1 ps cold run). The cold runs are the 13.5 ns runs of that bench, measured again over their last 16 clock cycles. The figures are the spacing errors of the four pairs (clk0 to clk90 first).

| seed | cold, last 16 cycles to 13.5 ns | warm, 16 cycles from 2.0 ns | worst pair |
|---|---|---|---|
| 13 at 8.0 GHz | +0.601, −2.231, −1.591, +3.264° | +0.614, −2.093, −1.530, +3.034° | −0.23° |
| 6 at 8.0 GHz | −0.013, −1.061, +3.167, −2.112° | −0.043, −0.897, +3.031, −2.069° | −0.14° |
| 13 at 6.5 GHz | +0.242, −1.635, −1.613, +2.977° | +0.244, −1.641, −1.583, +2.921° | −0.06° |
| 6 at 6.5 GHz | +0.150, −1.048, +2.854, −1.966° | +0.086, −0.910, +2.616, −1.795° | −0.24° |

The warm form reads the worst pair up to 0.24° low, so it does not meet the 0.2° aimed for on two of the four seeds. The difference is not the window, because the warm windows from 2.0 and 2.5 ns agree within 0.05° and show no trend over a 6 ns warm run. The cold form is not settled either. Its 16 cycles from 10 ns differ from those ending at 13.5 ns by up to 0.12° (seed 13 at 8.0 GHz, 3.14 against 3.26°), and in earlier 24 ns runs the error of seed 3 still grew by about 0.1° between 12 and 22 ns. A node with a time constant well above the converters' 2 ns keeps part of each seed's offset. It starts at its nominal value in the warm form and is still on its way in the cold one, so both forms read low. That node has not been found. Until it is, the bench's spacing errors can be about 0.25° under the settled value.

## Band changes

The settled state belongs to the nominal band. A seed that the retune moves to another band starts with the oscillator's internal nodes at the nominal band's levels, and its clock then drifts for several nanoseconds. Seed 12 at 6.5 GHz in the tt run of commit ba94e48 (band 10 against the nominal 8, coarse 0.333 V) started near 7.0 GHz and fell to 6.59, 6.38, 6.28, 6.23 and 6.20 GHz over its first six output periods. A 6 ns warm run of the same case in a scratch deck was still at 6.149 GHz at 4.5 ns. Its frequency probe read 6.576 GHz at 0.35 V, and every trim trial ran during the drift, so no code divided. Starting the band's capacitor switch nodes from the operating point instead of the state gave the same drift (6.206 GHz at 1.0 ns against 6.206 GHz), so the drift does not come from those nodes. Seeds in the nominal band settle within about 2.5 ns (seed 13 at 6.5 GHz, 6.588 GHz at 0.5 ns and 6.555 GHz from 2.0 ns). Until a seed in another band starts from a state of its band, the bench's results for such seeds (seed 12 and 16 at both frequencies at tt) are not valid.

## Cost

A 6 ns warm run of the whole path (518 transistors) took 44 to 51 CPU seconds at 2 ps on a loaded machine, about 8 CPU seconds a nanosecond. The cold 13.5 ns run with a 1 ps limit took about four minutes.
