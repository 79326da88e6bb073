# pfd testbench lost its figures between the window runs

## Cause

The first version of the window bisection kept its state (the divider's edge times, the bracket of each search) in vectors made with let. Every reset and run opens a new plot, and vectors of the old plot are not reachable from the new one, so from the second run on every measure of the flag failed, the searches never moved, and the deck printed a window of 0.45 ns, the top of its bracket. Only the failed measures in the log, which void a run in sign-off, showed it. It also ran each bisection run to the divider's third edge (30 ns at a 5 ps step, 9700 points a run) and took 7.7 minutes at tt.

## Fix

Everything that a later run needs is copied into variables with set before the reset, and the flag is read with find ... at, which does not fail inside the run. The flag runs use the divider's first two rising edges (the first comes 3.8 ns after start-up), enable the PFD 2 ns before the first, stop 3.1 ns after the second and run at a 10 ps step, about 1600 points a run. The deck takes 3.3 minutes at tt on an idle machine, and it prints the bracket's width and the count of runs beside the window.
