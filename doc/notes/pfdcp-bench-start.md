# Start and step of the pfdcp bench

The pfdcp bench measures the net charge per reference cycle, which near zero phase error is a difference of two pulses of about 3 fC each. Its first decks started from an operating point and failed at every step limit tried, with a time step too small about 38 ps after the first reference edge. The operating point had settled at the reset loop's balanced point, with the flop outputs, the NAND and every delay node near mid-supply, and holding the flops idle by `.ic` did not help. The decks now start from a 1 ns supply ramp as the model bench's detector deck does, with the loop filter, vmid and the pumps' dummy nodes set to their levels. The charges then settle within six reference cycles, and the bench measures from the seventh.

The step limit sets the accuracy of the charge. At tt with fb 7 ps behind, the proportional pump's charge per cycle came out at 200 aC under a 4 ps limit, 159 aC under 2 ps and 166 aC under 1 ps. A reltol of 1e-4 did not change the 4 ps figure. The bench runs at 2 ps, which keeps the slope of the transfer within 4% of the pump currents from the pulse runs (35.1 µA against 33.9 µA at tt) at 4.4 CPU seconds a reference cycle. At fast the slope is 49.1 µA against 42.7 µA, 15% high, which is not explained yet.

## Oscillator as the filter's load

The lock run loads the loop filter with the oscillator (`vco`) at the band that the gain search picks, with its vbn from the bench's bias instance and the divider (`div2` at trim 8) on ck and ckb. The gain search therefore runs before the lock run. The oscillator and divider have a supply of their own behind 0.1 Ohm, ramped with the bench's supply, and the ring runs over the whole lock run. The bench checks that ck runs within 3% of the band's frequency from the gain search in the measured period.

The ring is not locked to the reference in this bench, and three arrangements were tried at tt (schematic) before this one. Started three reference periods before the measured period from a separate supply, with the converters and prescaler on ck and ckb as well (a trial of the `pfdcp_lock` deck run outside signoff with the tt header), the oscillator kicked coarse by 1.3 mV and fine by 3.5 mV. The proportional pump's net charge per cycle then fell from 15 aC to 8 aC and had not recovered in the measured period, and that run took 201 CPU seconds because the 2 ps step limit sets the number of steps whether or not the ring runs. With the oscillator on the detector's supply (`signoff sim signoff/weiqpll.toml pfdcp --corner tt` at commit c10ef17) the first harmonic on fine changed by 0.5 dB from one period to the next. The ring's feedthrough on fine is about 0.6 mV peak to peak, and where a period's ends fall on it moved the first harmonic by as much as that, so the ripple is now taken from the average over one ring period and corrected for the average's sinc.

| lock run at tt (schematic) | fine, first harmonic | coarse, first harmonic | spur_dbc | lock CPU seconds |
|---|---|---|---|---|
| without the oscillator, commit ee81d2f | 83.82 µV | 0.024 µV | −75.22 dBc | 57 |
| with the oscillator, commit 43d4add | 83.48 µV | 0.026 µV | −75.25 dBc | 160 |

Both rows come from `signoff sim signoff/weiqpll.toml pfdcp --corner tt`. The period before the measured one gives 85.62 µV on fine without the oscillator and 85.09 µV with it, so the ripple still settles by about 2% a period in both runs. The oscillator's gate on fine changes the ripple by under 0.05 dB, as the 1.2 fF counted in `Crip` predicts. With the oscillator the bench took 359 CPU seconds at tt (commit 43d4add) against 229 without it, and 326 at slow and 435 at fast (commit 8e1c415), on a shared machine. That is over five minutes a corner, and the lock run alone is about half of it.

## Proportional slope at fast

At fast the transfer's proportional slope is 47.1 µA on the positive side and 51.1 µA on the negative side (transfer run of `signoff sim signoff/weiqpll.toml pfdcp --corner fast` at commit 8e1c415, schematic), against 42.1 µA up and 43.3 µA down from the 1 ns pulse runs. The detector's pulse widths track the phase error to within 2.3% (1.023 ps of up pulse a ps on the positive side, 0.982 ps of down pulse on the negative side), so the excess does not come from the detector. A least-squares fit of the charge per cycle on both pulse widths gives 45.2 µA up and 48.9 µA down at fast, and 35.1 µA and 36.1 µA at tt against 33.5 µA and 34.2 µA. The pumps therefore deliver more charge for each ps of a short detector-driven pulse (65 ps at fast) than their settled current in a 1 ns pulse driven from ideal logic edges. The settled current in the pulse runs is reached about 30 ps after the edge at fast, and the cause of the excess (the detector's complementary drive or the pulse runs' 10 ps step limit) is not found yet.
