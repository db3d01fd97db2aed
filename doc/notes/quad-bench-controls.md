# Quadrature bench controls under mismatch

The whole-path form of the bench described here was replaced by the replay form in `quad-bench-replay.md`. Its retune by scaling the nominal band's coarse curve is kept there, on the recording deck.

**Failure.** The first quad bench held band and coarse at the values found without mismatch for each target frequency. With `delvtrand` on every device the oscillator then ran far from its target, because the control current comes from a few small devices (`Nsupply` has 10 fins of 84 nm, σ of 4.9 mV). In a `signoff sim` run at tt (schematic, 2 ps step, 12 ns settling), seeds 0 to 16 ran at 5.53 to 6.95 GHz for 6.5 GHz and at 6.87 to 8.54 GHz for 8.0 GHz. The divider then sat at the edge of the window that its calibrated code had been chosen for. Seed 12 at 8.0 GHz ran at 6.87 GHz with spacing errors up to 11.2° and a duty cycle of 46.1%, and at 6.5 GHz seed 16 did not divide, which ended that run.

**Cause.** The loop would pull the oscillator back to its target, through coarse, and the band search would pick another band where coarse runs out. The frozen controls left both out, so the bench judged an oscillator that the loop never presents to the divider.

**Fix.** Each seed starts from the nominal band and coarse, and a 1 ns probe of the whole mismatched deck, started from the settled nominal state (`quad-bench-settling.md`), measures the clock from 0.3 ns on. The probe scales the nominal band's fitted coarse curve to what it measured and solves it for coarse. When coarse would leave 0.2 to 0.5 V, the band moves by as many steps as the remaining ratio needs, and the next probe runs there at vmid. The divider's trim is then calibrated on the seed's path (`quad-divider-lock-mismatch.md`).

**Result.** In the tt run of the retuning bench (`signoff sim signoff/weiqpll.toml quad --corner tt`, schematic), the 27 seeded runs that completed ran at 6.465 to 6.556 GHz and 7.963 to 8.048 GHz, in bands 8 and 10 for 6.5 GHz and 11 and 13 for 8.0 GHz. Seed 12 needed three band steps at both frequencies (5.53 GHz in band 8, 6.87 GHz in band 11).

The 1 ns probe reads the clock before it has settled. In the tt run of commit ba94e48 the measured clock of the seeded runs ended up to 2.3% from the target (seeds 1 and 18 at 8.0 GHz, 2.29 and 2.30% low), and one seed at 6.5 GHz read 6.437 GHz in its probe at 0.339 V and 6.438 GHz in its measurement at 0.353 V. The bench prints the largest offset as `clock_offset_max_pct` and the runs beyond 2% as `off_target_runs`, and measures them all.
