# Reset delay over corners

The reset path is the NAND of the two flop outputs, four long-channel inverters and a driver, and it was trimmed for 55 ps from the NAND output to rst at tt. At the other corners the same chain measures 41 ps at fast and 78 ps at slow, so the 40 to 60 ps range given in weiqpll architecture (section Blocks) holds at tt and fast and is exceeded at slow. An inverter chain's delay moves by almost a factor of 2 between fast and slow, while the range allows 1.5, so no chain length satisfies all three corners.

The chain was left centred between tt and fast. At slow the minimum up and down pulse is 121 ps rather than 88 ps, which is still a small share of the 4 ns reference period and only adds to the pump charge that mismatch leaves behind in lock. The figures come from the detector testbench with both pumps as load, reference and feedback in phase, at each corner. Measured from the later flop output instead of the NAND output, the delay is 64 ps at tt, 90 ps at slow and 48 ps at fast.

## Judged on the pfdcp bench

The chain is kept as it is. The `pfdcp` bench (`signoff sim signoff/weiqpll.toml pfdcp --corner C`, schematic) drives the detector from the reference source and from a copy of fbdiv's output stage, with both pumps into the loop filter. It gives the following figures.

| corner | minimum up and down pulse | worst mismatch | static phase offset | reference spur at the oscillator |
|---|---|---|---|---|
| tt | 87.1 ps | 2.06% | +2.36 ps | −75.2 dBc |
| slow | 121.0 ps | 1.51% | +1.64 ps | −78.0 dBc |
| fast | 65.8 ps | 2.87% | +2.74 ps | −71.2 dBc |

The longer pulse at slow only lengthens the time during which both pumps run against each other, and with the pumps matched to within 1.5% that leaves a fine ripple whose spur is 43 dB under the specification's −35 dBc stretch limit. Neither the spur nor the mismatch needs a shorter chain, so the 78 ps stays as a recorded excess over the 40 to 60 ps of the plan.

With the reset driver's gate moved from the end of the chain to the NAND output, which removes the chain, the tt transfer still rose linearly from −25 to +25 ps (no dead zone at 2.5 ps steps, integral path balanced at +2.26 ps). That run was stopped after its transfer and gave no other figure. So at tt the flops' reset and the NAND keep the pulses wide enough to switch the pumps, and the chain is margin rather than what closes the dead zone.
