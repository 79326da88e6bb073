# PFD skew and switch charge on the drawn pump

## Cause

With the pump's extracted layout in the PFD testbench, pfd_skew read -19.3 ps at tt, against 1.0 ps on the schematic, and the net charge per pulse pair moved from -0.25, +0.56 and -0.43 fC to -1.48, +0.40 and -3.32 fC at 0.45, 0.9 and 1.35 V. The four switch gate lines UP, UPB, DN and DNB run 0.5 um apart in metal2 from the left edge to the two switch rows. DN lay beside UPB, which switches against it, while UP lay beside DN, which switches with it, so DN carried about twice UP's effective load. The lowest line also ran 0.65 um above CMN, the sink's regulated common-source node, for 11 um.

A split of the extracted capacitances at tt and 0.9 V (charge testbench, scratch copies of the extracted netlist with groups of capacitors removed) gave +0.54 fC with none, +2.5 fC with those of the four gate lines only, +1.7 fC with those of UP1, UP2, DN1 and DN2 only, -0.34 fC with those of CMP, CMN, GP and GN only, and +3.6 fC with all of them.

## Fix

The lines are ordered UP, UPB, DNB, DN in both rows, so each line has exactly one neighbour of the other phase. A supply line sits at the same spacing on both sides of each row, all four lines of a row are drawn to the same length, and CMN crosses under the rows in metal4. pfd_skew is then -0.63 ps at tt and the charge reads -1.53, +3.62 and -0.12 fC (schematic blocks with the extracted pump, signoff sim at tt).

Pairing the lines by phase and swapping the pairs between the rows (UP, DN, UPB, DNB above and DN, UP, DNB, UPB below) gave +0.88, +2.09 and +0.86 fC but a skew of 15.1 ps, because UP's opposite neighbour then ran longer than DN's, and it was not kept. The charge rows stay open, and the next step is to shorten UP1, UP2, DN1 and DN2 by placing each switch pair directly under its half branch.

The whole loop at tt on the extracted pump then held a static phase error of 64.5 ps and never met the 50 ps lock window (signoff sim of bench loop at tt). The edges of the four lines were the larger part of the charge, so the PFD's last two stages and its always-on pass gates were doubled in width (2.6/1.3 um output inverters). The charge testbench at tt then reads +0.52, +1.13 and -0.57 fC with pfd_skew at -0.15 ps and tau_reset at 0.41 ns (same form of run). Of eleven sizings tried on a scratch copy (output stage 1.5 to 4 times, the stage before it and the pass gate 1.25 to 3 times), doubling all three gave the lowest charge at 0.9 V, and sizings that changed the ratio of the inverter to the pass gate were worse.
