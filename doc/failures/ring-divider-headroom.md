# Divider drops periods at the top of band 0

## Cause

With the offset, band 0 runs 2.0 GHz at ss 125 C, 2.27 GHz at tt 125 C, 2.51 GHz at ff 125 C and 2.69 GHz at ss -40 C with VCTRL at 1.35 V (ring bench, schematic). The chain of three div23 cells misses 2 to 4 of the last judged periods at N = 8 and N = 15 at those points. It divides correctly at 3.10 GHz at tt -40 C and 3.47 GHz at ff -40 C. A VREG clamp does not help on its own, because band 0 already runs 1.83 GHz at ss 125 C and 2.40 GHz at ss -40 C at the top of the tracking range (VCTRL = VHI + 50 mV), which the clamp must not cut.

## Status

Not fixed. A faster div23 (for example with active-low modulus signals, which takes two gates out of its critical loop) or a slower band 0 at the top of the window is needed.
