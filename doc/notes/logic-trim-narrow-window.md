# Trim calibration on a narrow window away from the target

The trim is calibrated with hold high, so the divider sees the chosen band at vmid rather than the target. After the oscillator's control current was changed for the temperature drift, band 9 at tt runs at 6.862 GHz at vmid, 2.0% below the 7.0 GHz target of multiplier 28 (`tests/cases/params_tt.txt`, from `signoff sim signoff/weiqpll.toml model --corner tt` on the schematic). Before the change it ran 0.8% below.

The logic bench's `trim_off_high` case gives the divider windows of ±10% spaced so that exactly codes 10 to 14 divide at 7.0 GHz. At 6.862 GHz code 15 divides as well (its window ends at 6.868 GHz), so calibration finds the lower edge at 11 and no upper edge. The lone-edge rule then places the code half of `TRIM_FULL_WIDTH` (12 codes) above 11, clipped to 15, and trim 15 does not divide once the loop pulls the oscillator to 7.0 GHz. The case ran with the model and the logic in Verilator (`signoff sim signoff/weiqpll.toml logic`).

The rule is right for the transistor divider, whose window is wider than the trim range at every corner, and `TRIM_FULL_WIDTH` is meant to be the measured full width. A five-code window breaks that assumption, so the case stays in the bench as a listed miss (`tests/cases/logic_misses.txt`). Since the lock time limit was added, the loop no longer waits in detection without a status bit. It sets the timeout alarm and recalibrates twice within the case's 10 µs, each time onto band 9 and trim 15 (`python3 -m bench.logic --only trim_off_high`, model at tt). A calibration that ran at the target, or a full width taken from a window whose edges were both found, would cover it.
