# Divider window edges beyond the grid

The div bench judged the −6 dB check on its grid of 6.5 to 8.0 GHz alone, and the window was wider than the grid at every corner, so `flow_ghz` and `fhigh_ghz` read 6.5 and 8.0 GHz and showed no margin. The bench now walks out from each end of the grid in coarse steps (1.6 GHz when this note was written, 3.2 GHz since `div-bench-cpu.md`), down to 2.5 GHz and up to 16 GHz, and bisects the step in which the check first fails down to 50 MHz. At each frequency it finds the full-amplitude code window, starting from a guess on the line through the nearest known windows, picks the code with `choose` over every window found so far on that side, and runs that code at 6 dB below. The grid and `gap_mhz` are unchanged.

`flow_ghz` and `fhigh_ghz` are now the last frequencies that pass, `flow_fail_ghz` and `fhigh_fail_ghz` the first that fail beyond them, and `trim_flow` and `trim_fhigh` the codes picked at the edges. A side that passes all the way to its bound prints the bound, with `fhigh_is_bound = 1` (or `flow_is_bound = 1`) and no failing frequency, and its log says that the edge lies beyond the bound. The walk stops at the first failure it meets, so a passing band beyond a failure is not looked for.

The first runs below the grid judged only the 2 ns after settling, which holds fewer than four output cycles below about 4 GHz. At 3.7 GHz at tt every code tried gave no frequency and the window seemed to close. A run below 6.5 GHz now lasts long enough for 13 input periods after settling (as many as 6.5 GHz has in 2 ns), and 3.7 GHz at tt then divides at full amplitude from code 5 up.

| figure (`div` bench, schematic) | tt | slow | fast |
|---|---|---|---|
| `flow_ghz`, code `trim_flow` | 3.95 GHz, 9 | 4.10 GHz, 9 | 3.95 GHz, 10 |
| `flow_fail_ghz` | 3.90 GHz | 4.05 GHz | 3.90 GHz |
| `fhigh_ghz`, code `trim_fhigh` | 13.00 GHz, 0 | 8.70 GHz, 0 | 16.0 GHz (bound), 1 |
| `fhigh_fail_ghz` | 13.05 GHz | 8.75 GHz | none up to 16 GHz |
| `gap_mhz` | 0 | 0 | 0 |
| `cpu_seconds` | 1655 | 1733 | 1269 |

The figures come from `signoff sim signoff/weiqpll.toml div --corner C`, run at tt, slow and fast one after another on two cores. The grid codes are those of the last CI (7 to 4 at tt, 3 to 1 at slow, 7 at fast).

The low edge is set by the pick. Below about 4 GHz the full-amplitude window is open at code 15 and starts at code 3 to 6, and its centre runs too fast at 6 dB below. At 3.90 GHz at tt code 9 runs free at 2.00 GHz at 6 dB below, and at 4.05 GHz at slow at 2.03 GHz. At the high edge only codes 0 and 1 divide at full amplitude, and code 0, the fastest, runs free just below half the input at 6 dB below (4.37 GHz at 8.75 GHz at slow). The slow corner keeps 0.70 GHz above the 8.0 GHz limit.

The search adds about 85 runs at tt to the grid's 78, so the bench takes about 1.6 times the CPU time of the grid alone (990, 998 and 746 s in the last CI). Runs below the grid last up to 1.5 times as long. The first grid window at each end is now sought from the ends of the trim range, which saves about 15 runs at tt. The CPU seconds of these runs also include a share of the machine's load, which was high while they ran.
