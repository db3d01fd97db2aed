# Reset delay over corners

The reset path is the NAND of the two flop outputs, four long-channel inverters and a driver, and it was trimmed for 55 ps from the NAND output to rst at tt. At the other corners the same chain measures 41 ps at fast and 78 ps at slow, so the 40 to 60 ps range given in weiqpll architecture (section Blocks) holds at tt and fast and is exceeded at slow. An inverter chain's delay moves by almost a factor of 2 between fast and slow, while the range allows 1.5, so no chain length satisfies all three corners.

The chain was left centred between tt and fast. At slow the minimum up and down pulse is 121 ps rather than 88 ps, which is still a small share of the 4 ns reference period and only adds to the pump charge that mismatch leaves behind in lock. The figures come from the detector testbench with both pumps as load, reference and feedback in phase, at each corner. Measured from the later flop output instead of the NAND output, the delay is 64 ps at tt, 90 ps at slow and 48 ps at fast.
