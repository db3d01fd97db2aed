# Oscillator band drift over supply and temperature

A band is chosen once at calibration, and the loop then holds the frequency with coarse alone, so any drift of a band after calibration uses up coarse range. The drift was measured on band 9, the band nearest 7.0 GHz at tt, with coarse and fine at 0.35 V and the tt process, over supply and temperature. The run is `PYTHONPATH=. python3 bench/vco_drift.py` (schematic, real bias cell, divider and prescaler loads as in the vco bench). Band 9 sits at 6.984 GHz at 0.70 V and 25 °C.

| supply | −40 °C | 25 °C | 125 °C |
|---|---|---|---|
| 0.665 V | −7.1% | −6.1% | +0.4% |
| 0.700 V | −1.1% | 0 | +6.9% |
| 0.735 V | +4.0% | +5.4% | +12.9% |

Over temperature at nominal supply the band moves −1.1% to +6.9%, and over supply at 25 °C it moves about 1.15% for each 1% of supply. A band is about 15% wide over coarse 0.2 to 0.5 V, so a lock point near mid-range survives the temperature swing at a fixed supply, but a change of supply and temperature together (−7.1% to +12.9%) can take the loop to a coarse rail. Recalibration on loss of lock covers that case.

Before the control current was given a supply-referenced part, the same band moved −16.7% and +20.5% over temperature at nominal supply, and −18.8% to +26.6% over the whole grid (see Oscillator range at the corner crossings).
