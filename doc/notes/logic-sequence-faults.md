# Sequencer faults under cut signals and late writes

Six faults of the control logic showed up in cases of the `logic` bench that cut a signal or write a register in the middle of the sequence (rows R24 to R29 of the design review). Each was run in Verilator on the model with the tt parameters of `tests/cases/params_tt.txt`, first on the logic of ddfa409 and then on the repaired logic, by `python3 -m bench.logic --only NAME`.

Detection had no time limit. With `fb` cut before the first lock (`fb_cut_recal`, `fb_cut_hold`) the sequencer stayed in state 6 with every status bit clear, and `trim_off_high` ended the same way. The sequencer now counts `LOCK_LIMIT` (512) cycles from each entry to state 6. If lock has not been declared by then it sets the timeout alarm (register 6, bit 0) and recalibrates when auto_recal is set. With auto_recal clear it stays in detection, so a loop that locks late is still declared. The slip cases now run with auto_recal clear, because a recalibration on the timeout would interrupt the slip they measure, and they check the alarm.

The lock detector's `lost` is cleared at every preset to re-arm it, and the status register showed it directly, so with auto_recal set a loss was visible for two cycles. The status bit is now a separate flop, set by the detector and cleared by a write of one or by clearing enable (`lock_step`).

The sequencer read both override bits on every cycle of the band and trim states. A write during the search sent it on to the trim state while the search went on, and a bit cleared on the edge that leaves a state left the next state waiting for a step that was never started. Both bits are now taken on the last cycle of the preset (`override_late_band`, `override_late_trim`, `override_cleared_band`, `override_cleared_trim`). The two cleared-override cases hang the old logic only when the write lands on that edge, which the bench reaches one and two cycles after the preset is first read.

A change of `mult` reached the feedback divider without a new calibration. It now returns the sequencer to the preset from states 2 to 6 (`mult_in_trim`, `mult_in_lock`). The shared meter is also aborted during the preset, because the restart can leave a window open.

The trim test took no count against no count for a dividing code. A code now divides only when both counts reach `TRIM_WINDOW`, one a reference cycle (`prescaler_dead`).
