# Band bank ratio far above the corner spread

## Cause

With the offset in place, the first bank (unit of 3.2 x 3.2 um MIM per stage) gave band 0 at VMID 7.7 times the frequency of band 15 at ss -40 C (1428 and 186 MHz) and 6.5 times at ss 125 C (1226 and 190 MHz). The step from band 0 to band 1 was then 30 to 42 %, so band 0 cleared 937.5 MHz by only 1.0 to 1.2 of its own step at ss, while band 15 sat 25 steps below 500 MHz (ring bench, schematic).

## Fix

The unit is 2.7 x 2.7 um, for a ratio near 5. This keeps band 15 below 500 MHz at ff -40 C with the ring's spread, and shortens the band-0 step.
