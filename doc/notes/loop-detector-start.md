# Detector state when the pumps turn on

In the first settling runs the reference started 2 ns after release while the feedback had been running since power-up. The detector's down flop was set by the first feedback edge and, with no reference edge to reset it, stayed set, so the pumps turned on into a 2 ns down pulse. The first phase error then read −57 ps in place of the intended −100 ps. A run of the settling deck without the reference was no help either, since its detector drove the pumps down continuously from release and moved the very edge it was meant to find.

Both loop runs now find the feedback edges in a run with the pumps held off, and start the reference early enough that the detector has paired every feedback edge before the pumps turn on. The first measured edge then comes 100.0 ps ahead of the reference in the settling run.
