# CI ran 62 minutes

## Cause

The clean-clone run of .ci/run took 3730 s on the CI machine, over its 60-minute bound. Two things set it. The model bench ran its block benches two at a time (the PFD bench beside the pump, LDO and ring sweeps in a row), so it took 10.6 minutes a corner, and the filter fault reruns it at three corners. The pump bench spent 70 s a sample on two DC sweeps of 93 points, each of which needed gmin stepping, and its 23 runs held back the loop bench, which sign-off starts after the ring, pump and window rows.

## Fix

The model and loop benches now run every block bench side by side, one ngspice thread each, with the three ring temperatures apart, so the PFD bench sets their time. The model bench took 5.1 minutes at tt (signoff sim with five other simulations running), with every row equal to the earlier run but jitter_n15, which moved by 0.0001 ps with the PFD's reset width. The pump bench sweeps VOUT in 30 mV steps, which land on all seven judged points, and took about 28 s a run. Its 20 samples gave the same mismatch as the 10 mV sweep to four decimals.
