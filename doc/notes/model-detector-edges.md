# Detector model missed a reference edge

The first detector model found its edges in one process sensitive to both inputs, by comparing each input with the value it had seen last. In a closed-loop run at the provisional parameters, a falling reference edge 1 fs after a falling feedback edge did not wake that process, so the next rising reference edge read as no edge. The down flop stayed set for a whole period, the fine control fell to 0 V and the loop slipped cycles for more than 1 µs.

Each flop now counts the rising edges of its input in an edge-triggered process, and a reset absorbs the counts seen so far. No edge depends on a level seen by another process, and the run that slipped stays in lock.
