# Divider drops periods at the top of band 0

## Cause

With the offset, band 0 runs 2.0 GHz at ss 125 C, 2.27 GHz at tt 125 C, 2.51 GHz at ff 125 C and 2.69 GHz at ss -40 C with VCTRL at 1.35 V (ring bench, schematic). The chain of three div23 cells missed 2 to 4 of the last judged periods at N = 8 and N = 15 at those points. It divided correctly at 3.10 GHz at tt -40 C and 3.47 GHz at ff -40 C. A VREG clamp does not help on its own, because band 0 already runs 1.83 GHz at ss 125 C and 2.40 GHz at ss -40 C at the top of the tracking range (VCTRL = VHI + 50 mV), which the clamp must not cut.

The limit is not a plain speed limit. Each cell samples the modulus of the next cell together with its own state q, and q is high for exactly one input period. The next cell was clocked by the rise of q, so its modulus returned after a delay d (clock to q, two output inverters, the next cell's flip-flop, two modulus output inverters and one modulus input inverter, about 0.55 ns at ss 125 C). Where d is close to one input period, the modulus misses the window in which q is high, the first cell never swallows, and FB stops. Above that frequency the modulus lands in the following window and the chain divides again, so the failure is a band of frequencies that moves with d rather than a ceiling.

## Check

A scratch deck outside the repository drives two dividers (N = 8 and N = 15) from a 30 ps pulse through two kit inverters (1.5/0.75 and 3/1.5 um, the clkbuf's CLKDIV size), with 5 fF on each output. Each point runs 120 input periods at a step of 1/30 of a period, and the FB periods after the first 30 input periods are counted. The schematic netlist of each variant was run at ss 125 C (1.71 V), tt 125 C (1.8 V), ff 125 C (1.89 V) and ss -40 C (1.71 V). "Fails" below means that FB stops or a period is wrong.

## Attempts

1. Active-low modulus signals. MODOUT_B is taken from the inverter on m (widened to 1.3/0.65 um, the old output buffer's size, because it now drives the wire and the previous cell's first stage), and MODIN_B drives the first stage of the end-of-cycle flip-flop directly. This removes two inverters from d. The last cell's modulus input is tied to VSS, and one inverter in the divider level restores the pulse for the PFD and logic feeds. Result at ss 125 C: the failing band moved up instead of closing. Before, the chain failed from 1.5 to 1.9 GHz and divided from 2.1 to 2.7 GHz (and 2.3 to 2.5 GHz at ss -40 C, failing from 2.7 to 3.1 GHz). After, it divided at 1.3 GHz, failed at 1.7 and 2.1 GHz, failed N = 15 at 2.5 GHz, divided at 2.9 GHz and failed at 3.3 GHz.
2. The next cell is clocked on the fall of q (OUT now comes from one inverter on q). Its modulus then returns one input period later, inside the following window in which q is high, so the window is missed only where d reaches two input periods. Kept, together with attempt 1. The chain divides correctly at every point run from 0.2 to 3.3 GHz at ss 125 C (fails at 3.7 GHz), from 1.7 to 3.9 GHz at tt 125 C and at ff 125 C (the highest point run), and from 1.7 to 2.9 GHz at ss -40 C (N = 15 fails at 3.1 GHz, both ratios at 3.3 GHz). Supply power of the two dividers and their clock drivers at 2.5 GHz, ss 125 C, is 0.97 mW against 1.00 mW before.
3. The three-high PMOS stack of the state flip-flop's first stage widened from 1.5 to 2.2 um, on attempt 2, to speed the first stage at ss -40 C. The chain still divided at 2.9 GHz and failed at 3.2 GHz at ss -40 C, and power rose by 5 % at 2.9 GHz, so it was not kept.

## Status

Attempt 2 leaves at least 7 % margin over band 0's top frequency at ss -40 C (2.9 GHz against 2.70 GHz) and at least 40 % at the 125 C corners in the scratch check. The aim of 3.5 GHz at every corner is not met at ss -40 C (2.9 to 3.1 GHz) or at ss 125 C (3.3 to 3.7 GHz).
