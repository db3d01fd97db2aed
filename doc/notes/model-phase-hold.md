# Oscillator phase across a quiet filter

The oscillator first integrated its phase with the trapezoid rule from the last control change it had seen to the present one. The filter raises no event for an update that leaves a control unchanged, so after a hold the last change seen could be microseconds old, and the trapezoid spread the first new change over all of that time. At loop closure in cold starts this added up to half a cycle of phase at once, gave ck periods as short as 66 ps, and set off the divider window assertion at N = 26 and 32.

The filter now reports the time of its previous update. A control is held constant up to that time and taken as linear only from there to the present update. Every cold start at N = 26 to 32 with the oscillator scaled by 0.97, 1.0 and 1.03 then ran without a window assertion.
