# CPU time of the quad bench

The quad bench must stay under 2500 CPU seconds a corner under CI load, about 1800 on a quiet machine. On attempt 1 it took 3454 s at tt, 2110 s at slow and 3107 s at fast (`quad-spacing-attempts.md`), with other simulations on the machine. At tt its runs are about 52 probes of 2.2 ns, 64 recordings of 3 ns and 52 replays, each replay with a separate operating point (4 CPU seconds). Nearly every replay stopped on "timestep too small" at 2 ps and ran again at 1 ps, so a nominal replay at 6.5 GHz cost 43 CPU seconds in a scratch run at tt, and the replays took about two thirds of the total.

## Changes

| change | kind | effect on the figures |
|---|---|---|
| dummy output of the converter loaded with 10 fF (`quad-converter-dummy-step.md`) | design | replays run at 2 ps, at 17 to 19 CPU seconds against 34 at 1 ps plus the failed attempt |
| band probes at vmid shared by the two frequencies' band searches | bench | none, the same deck ran twice before (bands 8, 10 and 12 at tt) |
| one probe a seed, at 6.5 GHz, steers the retune at both frequencies | bench | the 8.0 GHz search starts with a recording, and only a recording within 0.5% ends it |

The probe's scale carries over because the draws act on the control current, which every band shares. At tt seeds 2 and 13 read 0.9786 and 0.9224 of the nominal clock in band 8 and 0.9778 and 0.9202 in band 12, so the 8.0 GHz coarse solved from the 6.5 GHz probe lands about as close as its probe did. The tt run then needed 61 recordings against 64.

The 5 ns settle was kept. At tt the worst pair of seed 12 at 8.0 GHz still grew by 0.21° between 5 and 10 ns (`quad-bench-replay.md`), so a shorter settle would read some seeds lower still. Probes at a 4 ps step cost 3.5 against 5.7 CPU seconds but read 0.16% low, and they were left at 2 ps.

## Results

Every run is `signoff sim bench/quad.toml quad --corner C` (schematic). The first column holds the runs on attempt 1. The other two ran on branch quad3, pinned to two processors with four workers while other benches used the machine's other processors, the middle column with the bench of commit ea798af on the loaded dummy and the last with the bench of commit a80ee43.

| figure | attempt 1 | loaded dummy | shared probes |
|---|---|---|---|
| tt, CPU seconds | 3454 | 2046 | 1623 |
| tt, runs | not recorded | 168 | 142 |
| tt, worst spacing | 2.58° | 2.594° | 2.595° |
| tt, duty | 48.11 to 50.88% | 48.083 to 50.888% | 48.083 to 50.888% |
| tt, undivided runs | 3 | 3 | 3 |
| tt, step retries | 45 | 0 | 0 |
| fast, CPU seconds | 3107 | 2266 | 1666 |
| fast, runs | not recorded | 159 | 137 |
| fast, worst spacing | 5.14° | 5.155° | 5.147° |
| fast, duty | 50.27 to 56.01% | 50.286 to 56.012% | 50.287 to 56.012% |
| fast, undivided runs | 8 | 8 | 8 |
| fast, step retries | 50 | 2 | 1 |
| slow, CPU seconds | 2110 | not run | not run |

The fast run of the middle column shared its two processors with scratch replays for part of its time. Against attempt 1 the worst spacing moved by at most +0.015° and the duty by at most 0.03%, and the two runs of this branch agree within 0.002° at tt. At fast the shared probe moved seed 13 at 8.0 GHz to another recording within the 0.5% tolerance, and its worst pair by −0.008°. Both corners now take under 1700 CPU seconds on a loaded machine. Slow, the cheapest corner before, was not run. The attempt 1 runs are those of commits f6cae20 and a406880, whose per-seed lines were not kept, so only the printed worst figures can be compared with them.

## Three frequencies

With 7.25 GHz added, the bench runs about 196 to 203 decks a corner against 137 to 142. On the bench of 3048f1e at tt and 3f11fb3 at slow and fast, one bench at a time on a shared machine, it took 1235, 1120 and 1185 CPU seconds, and 1122 and 1329 with seeds 20 to 39 at slow and fast (`quad-bench-stops.md`). That is under 2000 at every corner, so nothing was cut.
