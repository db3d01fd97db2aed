# Quadrature spacing under mismatch

**Failure.** The replay form of the quad bench (`quad-bench-replay.md`) misses the 3° spacing row at tt and at slow on the current design, with the divider's 80-fin pairs. In `signoff sim signoff/weiqpll.toml quad --corner tt` of commit 69183bb (schematic) every one of the 40 seeded runs divided at the nominal trim (7 at 6.5 GHz, 8 at 8.0 GHz), and the worst spacing error was 5.27° (seed 18 at 8.0 GHz, clk270 to clk0). At tt the seeds beyond 3° all ran at 8.0 GHz.

| seed at 8.0 GHz, tt | spacing errors, clk0 to clk90 first | duty |
|---|---|---|
| 18 | −2.68, +1.19, −3.78, +5.27° | 48.31 to 49.17% |
| 16 | +4.39, −1.95, −1.04, −1.39° | 48.09 to 48.56% |
| 19 | +1.81, +2.72, −3.81, −0.72° | 47.34 to 48.20% |

Seed 18 ran in the nominal band 11 at coarse 0.460 V, and seed 19 two bands up, in band 13 at 0.287 V. Without mismatch the spacing was within 0.24° and the duty within 49.80 to 50.14%, and the rms of all seeded pairs was 1.30°. At slow (same commit) the worst was 3.27° (seed 6 at 8.0 GHz, clk180 to clk270, trim 1), with an rms of 1.05°.

**Cause.** Not isolated. At tt the error is larger at 8.0 GHz, where the nominal code 8 sits 6 codes below the window's upper edge (window 0 to 14 without mismatch), than at 6.5 GHz (window 0 to 15, code 7). `make quad-split` puts the mismatch on one block at a time and on the bias with each other block, which separates the oscillator, divider, converter and driver shares. It has not been run yet.

**Fix.** None yet. `quad_spacing` stays in `signoff/pending`.
