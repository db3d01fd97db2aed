# Cancelled waits in Verilator

The oscillator first waited for its next edge or for a control change in a fork that it disabled as soon as either came. Verilator 5.046 keeps a disabled wait on a signal queued, and listed among the parent's children, until that signal changes. With coarse at 0.2 V the fine control settled to a constant, the queue grew at every oscillator edge, and each `disable fork` walked all of it. A 5 µs closed-loop run took 8 to 12 CPU seconds instead of 0.1.

The oscillator now waits on one event list with no fork. Its edge timer is a detached process that is never cancelled, and a timer made stale by a later control change only wakes the loop once, which then finds no edge due. The filter's tick is a free-running process for the same reason. A 5 µs run now takes 0.1 to 0.3 CPU seconds whatever the controls do.
