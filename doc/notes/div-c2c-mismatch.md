# Converter mismatch against the spacing budget

The first converter used input inverters of 4 nmos and 5 pmos fins. Over ten fixed seeds of `delvtrand` (σ from 1.2 mV·µm, converters and drivers only, 7 GHz input, tt), its spacing error reached 7.5° and its rms was 2.6°. Almost all of it came from the input inverters, whose threshold offset is converted to time by the slow slope of the divider output (about 4 V/ns single-ended at 3.5 GHz).

The input inverters were widened to 64 and 80 fins and the cross-coupled pair to 32 fins. Wider inverters help little beyond this point, because their input capacitance lowers the divider swing that they sense (96 and 120 fins gave 0.74° rms for 0.58 mW a converter).

With the final blocks, trim 6 and 20 ns runs measured over the last 6 ns, the same ten seeds give these spacing errors:

| mismatch in | rms | worst | duty cycle |
|---|---|---|---|
| converters and drivers | 0.75° | 2.19° | 49.6% to 50.4% |
| divider | 0.56° | 1.02° | 49.9% to 50.0% |
| all three | 0.76° | 1.77° | 49.6% to 50.4% |

The converter and driver share is above the 1.0° allotted to them in the quadrature budget, while the total stays under the 3° limit in these seeds. The runs used a rail-to-rail clock behind 200 Ω and a stand-in diode for vtail, outside signoff. The quad bench, with its 20 seeds and the real oscillator, is the judge.
