# pfd reset ramp ran fast and off its mirror ratio

## Cause

The first current source of the reset ramp was one 32 um finger at 1 um mirrored from a 16 um diode, and it sat between VDD and the two series switches. The models bin by finger width, so the ratio was not 2, and during the ramp the source read 34 to 53 uA at tt where 41 uA was meant. With the source at the top, its drain junction and the node between the switches were charged to VDD while idle and shared their charge with the ramp node when the switches closed, so without an added capacitor the ramp rose from 10 to 50 % of VDD in 44 ps and the source hardly set the slope. With the source below the switches instead, its source sat a switch drop under VDD and the pulse grew to 1.2 to 1.4 ns.

## Fix

The diode and the source are both made of 2 um fingers at 0.25 um (the source has two, 40 uA), which keeps the drain junctions small and the ratio exact, and the source stays at the top. A PMOS capacitor on the ramp node makes the shared charge a small, fixed part of the ramp. The window ramps of the phase flag use the same diode and the same 2 um fingers.
