# Loop values redone from the measured oscillator gain

The plan's starting values (Ip = 62 µA, Ii = 4 µA) assumed Kf ≈ 0.5 GHz/V and Kc ≈ 1.9 GHz/V. The oscillator came out with about twice both gains (see the oscillator gains note), so with the starting currents the loop would have crossed over near 16 MHz and missed the 7 to 13 MHz bandwidth row.

The loop bench's fit at tt (band 9, the band that the search picks for 7.0 GHz) gives Kf = 0.975 GHz/V and Kc = 3.71 GHz/V at the lock point. The pumps were reset to Ip = 33.6 µA and Ii = 2.00 µA at tt (pump currents note), with R_p = 45 kΩ, 56 fF in total on the fine node and C_int = 1.5 pF unchanged. The loop-gain expression of the plan, evaluated with these measured figures, gives:

| case | −3 dB bandwidth | peaking | fc | ωc/ωz | ωp/ωc |
|---|---|---|---|---|---|
| tt | 10.3 MHz | 0.42 dB | 8.4 MHz | 15.7 | 7.5 |
| slow (Ip 27.3 µA, R +15%, C +10%, gains −4%) | 9.4 MHz | 0.39 dB | 7.5 MHz | 17.3 | 6.6 |
| fast (Ip 42.2 µA, R −15%, C −10%, gains +4%) | 11.3 MHz | 0.48 dB | 9.3 MHz | 13.5 | 8.9 |
| tt, Kc at 0.81 of mid range | 10.2 MHz | 0.35 dB | 8.4 MHz | 19.4 | 7.5 |
| tt, Kc at 1.10 of mid range | 10.4 MHz | 0.46 dB | 8.4 MHz | 14.3 | 7.5 |

These figures are a hand evaluation of the linear loop from block measurements on the schematic, not the model bench, which is not built yet. The bandwidth and peaking rows are judged only by the model bench.

The settling run of the loop bench at tt (`signoff sim signoff/weiqpll.toml loop --corner tt`, behavioural oscillator and dividers fitted at tt, transistor bias, detector, pumps and filter) starts with the feedback 100 ps ahead and 0.2% off frequency, and stays within ±10 ps of the reference after 0.47 µs.
