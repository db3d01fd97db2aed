# Bandwidth above its range at coarse 0.2 V

The fine gain Kf falls as coarse rises, and its cause in the control path has not been traced. The characterisation measured it at band 8 at tt as 0.941, 0.865 and 0.818 GHz/V at coarse 0.2, 0.35 and 0.5 V, so Kf at 0.2 V is 9% above its value at vmid. The model now follows it (`osc_kfc`, `osc_kfc2`). The `model` bench of commit b675ad9 at tt (`taskset -c 6 signoff sim build/weiqpll-patience.toml model --corner tt`, the project's configuration with `patience = 3`) then gives a largest bandwidth of 13.36 MHz at multiplier 26 and coarse 0.2 V, against the 13 MHz of the `bandwidth_high` row, where the CI run of fc28595, with Kf taken at vmid, gave 12.16 MHz. The least bandwidth is 8.55 MHz and the largest peaking 0.47 dB. Slow and fast were not run with it.

The fix belongs to the loop or the oscillator. The bandwidth spans 8.55 to 13.36 MHz over coarse, which fits inside 7 to 13 MHz only if it moves down as a whole. A proportional current or R_p about 5% lower would do that and keep the bottom near 8.1 MHz, and a fine gain that depends less on coarse would narrow the spread. Neither has been made or simulated yet.
