# pfd input stage followed the input edge

## Cause

With a kit inv_2 as the first input inverter, the delay from the pin's 50 % point grew by 0.15 to 0.18 ps for every picosecond of slower 10-90 % edge at tt. The FB buffer in the divider is an inverter, whose edge moves by about 20 % over the corners while the reference edge stays at 100 ps, so the skew would have reached about 4 ps at ss and ff.

## Fix

The first input inverter is now built from own devices with a strong pull-down (W = 4 um) and a minimum pull-up. Only rising inputs matter to the flip-flops, and the rising-input trip point then sits near mid-rail. The sensitivity fell to about 0.02 ps/ps at tt and 0.05 ps/ps at ss. The pull-up of the divider's PFD buffer is sized for a 100 ps edge at tt into this stage.
