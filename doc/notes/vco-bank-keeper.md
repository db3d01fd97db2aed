# Band bank keeper

An open band switch leaves its capacitor node floating. A pmos keeper lifts that node to the supply, so its swing stays above ground and the switch stays off. The first keeper had one fin at 84 nm. In a transient that opened every switch 20 ps after the start (bank unit 3.45 fF), band 15 at tt was still 0.25% below its final frequency after 1 ns, and at the slow corner it took about 3 ns to settle within 0.05%.

The keeper now has one fin at 21 nm. With the 4.4 fF bank unit of that time, band 15 at the slow corner is within 0.2% of its final frequency after 1.5 ns and within 0.05% after 2 ns. The vco bench skips the first 1.3 ns of each run and averages over the next 1.7 ns, which reads band 15 at slow about 0.04% low. Two fins loaded the bank enough to lower band 15 by 2%, so one fin was kept. A band change settles in a few nanoseconds, far below the band search's counting time. The unit is now 4.8 fF, and the settling was not measured again. Since 1a2d835 the vco bench holds the band bits from the operating point, so its runs no longer wait for the keeper, and it measures each band's points in one transient (`vco-cpu.md`).
