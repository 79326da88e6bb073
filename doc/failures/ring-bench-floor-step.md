# Ring bench read a stopped clock at the bottom of the window

## Cause

The one-session ring bench sized each run from a rough fit of the tuning curve. At VCTRL = 0.45 V three things made it print no frequency in bands that run. The run was too short where the fit overstated the frequency by up to 1.9 times (ss -40 C). A 20 fC kick into a stage of band 15 at ss -40 C left the ring creeping away from its metastable point for over 700 ns, because the devices sit in weak inversion there until the swing grows. The time step of 1/50 of a ring period (over 300 ps in band 15) left the divider's TSPC edges unresolved, so the divider stalled in simulation. With a 100 ps step the same point (tt -40 C, band 15, 63 MHz) divides by 8 correctly, and with the old step FB stopped even when VCTRL was ramped down from 0.9 V with the divider already running.

## Fix

Points below 0.6 V settle for 120 ns before their cycles are counted, runs are 1/0.6 of the estimated length, the start kick is 200 fC, and the step is at most 50 ps at every point.
