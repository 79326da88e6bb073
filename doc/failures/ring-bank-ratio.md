# Band bank ratio set for the corner spread

## Cause

With the offset, the first bank (unit of 3.2 x 3.2 um MIM per stage) gave band 0 at VMID 7.7 times the frequency of band 15 at ss -40 C (1428 and 186 MHz) and 6.5 times at ss 125 C (1226 and 190 MHz). The step from band 0 to band 1 was 30 to 42 %, so band 0 cleared 937.5 MHz by only 1.0 to 1.2 of its own step at ss (ring bench, schematic). A unit of 2.7 x 2.7 um shortened that step but left band 15 at 555 MHz at ff -40 C, where the ratio falls to 4.2 because the devices' own load is a larger share of each stage's capacitance.

## Fix

The unit is 3 x 3 um. Band 15 at VMID is 468 MHz at ff -40 C, 1.17 of its step below 500 MHz, and band 0 clears 937.5 MHz by 1.08 of its step at ss 125 C.
