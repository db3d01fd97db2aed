# Doubled wire load: target and first check

`make wire-load` runs `signoff/wire2x.py`, which writes `build/wire2x/weiqpll.limits.toml` (the locked limits with `cwire` at 0.3 fF at every corner) and `build/wire2x/weiqpll.toml` (the project's configuration under the name `weiqpll-wire2x`, including those limits). Both files say that they are generated and are not committed. The target then runs `signoff run build/wire2x/weiqpll.toml --only spec`, which runs every bench at every corner and leaves out the lock and the faults, and `doc/wire_load.py`, which writes `doc/wire_load.rst` from the 1× report of the last `make test` and the 2× report in `build/signoff/weiqpll-wire2x/`. The signoff verdict is ignored there, so that a row that fails at 2× still reaches the page. Remarks on single rows go in `doc/wire_load_remarks.txt`.

The whole sweep had not been run at first. As a check of the generated configuration, the `vco` bench was run at tt through it (`signoff sim build/wire2x/weiqpll.toml vco --corner tt`, schematic, `.param cwire=0.3f` in its header). Against the CI run of this schematic at 1× load:

| figure | 1× (CI) | 2× | change |
|---|---|---|---|
| `fmax_ghz` (row `vco_high`) | 11.17 GHz | 11.00 GHz | −1.5% |
| `fvmid_high_ghz` (row `vco_vmid_high`) | 10.37 GHz | 10.21 GHz | −1.5% |
| `fmin_ghz` (row `vco_low`) | 4.070 GHz | 4.061 GHz | −0.2% |
| `fvmid_low_ghz` (row `vco_vmid_low`) | 4.560 GHz | 4.551 GHz | −0.2% |
| `overlap_min_pct` (row `band_overlap`) | 58.95% | 59.60% | |
| `kc_ghz_per_v`, `kf_ghz_per_v` at band 8 | 4.360, 0.868 | 4.338, 0.864 | −0.5% |
| `power_mw` at band 8 | 2.132 mW | 2.132 mW | |
| `cpu_seconds` | 1094 s | 868 s | |

The top band loses most, as expected of the fastest ring, whose stage delay has the largest share of wire capacitance. The CPU seconds of one run vary with the machine's load by some tens of percent, so the two CPU figures only show that the doubled load does not make the bench slower.

A whole sweep costs about the CPU time of one CI spec check. From the last CI (vco about 1100, loop about 2300 and model about 850 CPU s a corner, logic 60 once) and the div bench with its edge search (1655 CPU s at tt, `doc/notes/div-window-edges.md`), the benches that exist take about 5900 CPU s a corner, 17 800 CPU s in all. The last CI ran its spec check at about 5.3 CPU s a second on 8 cores, so these take about 56 minutes. The quad bench (about 15 minutes a corner) and the pfdcp bench (about 5 minutes a corner), which are being built elsewhere, add up to an hour if they run alone and much less if they overlap the others, so a whole sweep takes between one and two hours of wall time.

## Whole sweep

`make wire-load` was run on the design of b3d3fa9 (schematic, and the model where the `model` and `logic` benches use it), against the `.ci/run` of b3d3fa9 at 1×. Its spec run took 3206 s of wall time on five to eight shared cores, against 2912 s for the spec check of that `.ci/run`, within the estimate above. `doc/wire_load.rst` gives every row at both loads. At 2× the `quad` bench stopped at slow on one seed's retune, `model_agreement` rose to 26.9% at slow, and the top band at vmid kept 0.14 GHz above 8.0 GHz at slow.

The sweep was made again on 584f27d, whose `quad` bench reaches the coarse limit in the end bands (`quad-bench-stops.md`), with `python3 signoff/wire2x.py` and `signoff run build/wire2x/weiqpll.toml --only spec` in a clean clone, against the `.ci/run` of a7a9cea at 1×. Its spec run took 5147 s of wall time and 16,143 CPU seconds on 8 cores that other runs shared, against 2563 s and about 14,950 CPU seconds for the spec check of that `.ci/run`, so the sweep costs about one CI run in CPU. Every bench ran at every corner. No row changed its verdict. At slow the `quad` bench gave 2.49° and duty 49.39 to 50.81% at 2×, and the rise of `model_agreement` to 26.9% there comes from the transistor run at trim 3 instead of 4 and from the loop bench's model running on the parameters fitted at 1×, which account for 0.7 points (`doc/wire_load.rst`, Remarks).
