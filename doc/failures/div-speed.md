# div23 misses its 1.5 GHz aim at ss

## Cause

The loop that limits the cell runs from one clock edge of a cell, through the next cell's end-of-cycle flip-flop and its two output inverters, back through the modulus input inverter to the first stage of the end-of-cycle flip-flop, and must settle within one input period. That is ten gate stages, one of them a three-high PMOS stack. At ss (1.71 V, 125 C) the chain divides correctly at 1.2 GHz but produces no output at 1.5 GHz, with the clock driven by two kit inv_2 stages that also drive a second divider. A draft driven by an inv_4 into one divider, with lighter wire loads, did run at 1.5 GHz at ss. Widening the stack and the modulus inverters did not restore 1.5 GHz.

## Status

937.5 MHz, the highest frequency in use, is met at every corner with 28 % margin (1.2 GHz at ss). The 1.5 GHz aim is not met. Taking the modulus input without an inverter, by changing the cell to active-low modulus signals, would remove two stages from the loop.

The modulus inputs and outputs are now active low and each cell clocks the next on the fall of its state, which lets the chain divide up to 2.9 GHz at ss -40 C and 3.3 GHz at ss 125 C in a scratch check of the schematic. The cause and the attempts are in the note on the divider at the top of band 0.
