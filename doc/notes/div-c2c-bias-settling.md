# Converter bias settling

Each converter input is an inverter biased at its switching point through a feedback resistor. With 200 kΩ the bias had not settled 10 ns after start-up: at 7 GHz input and tt, Q and QB showed 43% and 56% duty cycle and stood at 96° and 252° from I between 6 and 10 ns. Once the output is a full square wave the bias loop has little gain, so its time constant is close to the resistor times the coupling capacitor.

The resistor is now 40 kΩ, which still keeps the coupling corner well below 3.25 GHz. In a 24 ns transient at tt the duty cycle was 49.9% on every phase and the spacing 90.00°, 180.00° and 270.00° between 18 and 24 ns. A bench that measures duty or spacing must let the converters settle for about 15 ns.
