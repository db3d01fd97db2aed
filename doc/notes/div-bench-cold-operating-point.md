# Divider operating point at ss and −40 °C

At the `ss_cold` crossing (ss, 0.665 V, −40 °C, slow passives) the first `div` bench run stopped at its free-running run of trim 0. The operating point failed through gmin and source stepping, and the transient's operating point ended with "Transient op failed, timestep too small" at node `xbias.enb`. The bias cell alone has a clean operating point at this condition (vbn 0.378 V, vtail 0.419 V, vmid 0.334 V), and the same deck converges without the `.nodeset` of half the supply on the four converter outputs (`build/crossings/debug/ss_cold/`, schematic, outside signoff). The nodeset was added to avoid a singular matrix at the converters' balanced point at tt (Operating point of the div bench).

Every divider deck of the `div` bench and of the `model` bench's characterisation is now run again without the nodeset when, and only when, ngspice finds no operating point with it. A deck that converges runs exactly as before, so the tt, slow and fast runs are unchanged. In the `ss_cold` rerun (`signoff sim build/crossings/weiqpll-crossings.toml div --corner ss_cold`, schematic) only `div_free_t00` took the second run, and every row was met.
