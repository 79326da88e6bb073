# pfd testbench ran for 21 minutes at ss

## Cause

The first PFD testbench simulated two PFDs, each with its own divider, for 60 ns at a 2 ps step, after a first pass of the same length to find the divider's edges. It took 21.4 minutes at ss in a loaded sign-off run, more than half of its 30-minute limit.

## Fix

One PFD and one divider now serve both measurements. The reference is a single piecewise-linear source that is placed 3 ns ahead of the second feedback edge for the skew and exactly on the third for the reset pulse, and the deck stops 1.5 ns after that edge (about 38 ns in all). The run takes about 2 minutes of wall time a corner with a 2 ps step on a shared machine.

With the extracted pump as its load the deck grew to 4.4 minutes at tt on a shared machine, and it runs in the pfd, model and loop benches at every corner, where it set the model bench's time. The first pass now runs at a 5 ps step, since it only finds the divider's edges. The second pass keeps 2 ps. At tt the skew stayed at -0.15 ps, tau_reset moved from 0.4112 to 0.4111 ns, the reference landed 0.83 ps from the FB edge (0.43 ps before), and the deck took 2.5 minutes (signoff sim, tt, with five other simulations running).
