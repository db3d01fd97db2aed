# Converter dummy output and the replay's time step

**Failure.** Most replays of the quad bench stopped on "timestep too small" at the 2 ps step limit and ran again at 1 ps. At tt the nominal 6.5 GHz replay (trim 7) stopped at 0.87 ns, and at fast at 0.17 ns, with 2.5e-24 s as the last step. The node that ngspice named changed from run to run (en, trim0, even vdd), and the stop came at the same time with en driven through 1 Ω or loaded with 1 fF, so the named node was not the cause. A 1.5 ps limit ran at tt and stopped at 0.79 ns at fast.

**Cause.** The converter's dummy inverter (30 and 24 fins on outb) drove its output dum into nothing but the 0.15 fF wire load. That node's time constant is well under a picosecond, and with a 1.5 ps step the trapezoidal rule let it run away. In a fast run written out up to the stop, dum reached 13.2 V and outb 5.4 V in converters 0 and 90. The recording deck holds no converter, which is why it always ran at 2 ps.

**Fix.** `analog/c2c.sp` loads dum with 10 fF, about the gate of drv's second stage, which is what the dummy's twin in drv drives (7.5 fC for a 0.7 V swing at tt, including its Miller charge). The dummy now mirrors drv's first stage on both sides. The nominal replays then ran at 2 ps at tt and fast.

| nominal replay, 6.5 GHz, trim 7 | spacing, clk0 to clk90 first | duty |
|---|---|---|
| tt, 1 ps, dum with the wire load only | −0.205, +0.202, −0.195, +0.205° | 50.531 to 50.556% |
| tt, 1 ps, 2 fF on dum | −0.205, +0.203, −0.196, +0.206° | 50.531 to 50.555% |
| tt, 2 ps, 2 fF on dum | −0.204, +0.202, −0.193, +0.203° | 50.538 to 50.564% |
| tt, 2 ps, 10 fF on dum | −0.204, +0.202, −0.193, +0.203° | 50.537 to 50.563% |
| fast, 1 ps, dum with the wire load only | −0.170, +0.168, −0.161, +0.172° | 51.142 to 51.165% |
| fast, 2 ps, 2 fF or 5 fF on dum | −0.170, +0.163, −0.164, +0.173° | 51.172 to 51.194% |

The load on dum moved no pair by more than 0.001° and no duty by more than 0.001% at a fixed step. The 2 ps step moved the pairs by at most 0.005° and raised the duty by up to 0.03% against 1 ps. These were scratch decks of the quad bench (schematic, nominal path, band 8 and coarse 0.389 V at tt, band 1 and coarse 0.35 V at fast, branch quad3), each replay taking 34 CPU seconds at 1 ps against 17 to 19 at 2 ps.

The div, vco, loop and model benches and the characteriser also hold the converter. Of these only the div bench was run with the loaded dummy, at tt, and it was stopped before its figures (`signoff sim signoff/weiqpll.toml div --corner tt`, branch quad3). Its 82 trials that the partial tt run of commit 16a870b also made gave the same verdict, and the free-running frequencies of the failing ones moved by at most 0.08%.
