# Divider trim range with the converters attached

The trim was first set on the bare ring (40 fF fixed and a 3.1 fF unit on each node, 5.08 to 2.58 GHz at tt). With the four converters on I, IB, Q and QB the range fell to 4.75 to 2.51 GHz, because each converter input adds its coupling capacitor in series with a large inverter gate to stages 1 and 3. The range was also too narrow for the ±25% spread of the load RC.

The fixed capacitor was cut to 37 fF and the unit raised to 3.5 fF. The div bench at tt gives 5.10 GHz at trim 0 and 2.45 GHz at trim 15 (`fself_max_ghz`, `fself_min_ghz`, schematic).
