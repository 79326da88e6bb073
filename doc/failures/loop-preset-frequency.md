# Preset frequency of the loop deck

## Cause

The first whole-loop run started 3.7 % slow (903 MHz against 937.5 MHz) at the preset VCTRL that the ring bench gave, because the ring bench left out the wire loads that the analog top puts on VREG, OSC and CLKDIV, and 3 fF on the ring's output stage is a noticeable part of its load. The short run that finds the first feedback edge also had PFD_EN rising, so the reference was placed against an edge that the closed loop had already moved, and the loop started with 2 ns of phase error instead of 1 ns.

## Fix

The ring bench carries the same wire loads as the analog top, and the short run keeps PFD_EN low. The preset VCTRL then lies within 2.3 mV of the locked one at tt, the loop starts with 1 ns of phase error and stays within 50 ps from 302 ns after PFD_EN rises.
