# Ring speeds up after every band change

## Cause

A band capacitor's bottom plate was tied to ground only through its switch. With the switch off the plate had no DC path, so it followed its stage node through the MIM and swung around ground. On the low half of the swing it fell to about -0.39 V (tt, 27 C) and the switch's drain junction conducted, pumping the plate up over microseconds. The junction's capacitance, the off load of every open plate, shrank as the plate rose, so the ring sped up at a fixed VREG. The drift bench read +207 and +217 ppm/us from band 7 to 8 and from 8 to 7 (tt, 27 C, schematic), and the locked loop followed that drift under its judged cycles, worst at ss where the plates swung lowest.

## Fix

Each plate is held at the mean of its own stage node through a res_xhigh_po, scaled with its load so that every plate has about the same time constant. The plate now swings between a few tens of millivolts and VREG, so its junction stays reverse-biased. A first sizing of 500 kohm for one unit settled in 11 to 21 ns and drifted by at most 7.2 ppm/us at either temperature end of tt, ss and ff (signoff sim of bench drift), against +207 and +217 ppm/us without the hold (tt, 27 C). With a switch on, though, its resistor loads the stage node, and at VCTRL 0.45 V at ss, -40 C, where the ring runs from about 0.75 V, bands 10 to 15 fell to 18 MHz and band 11 gave too few FB edges for row clock_floor (signoff sim of bench ring at ss). Twice the resistance (1 Mohm for one unit) brought bands 8, 10, 11 and 15 there back to 44, 36, 33 and 24 MHz (scratch run of the ring bench's points), at twice the plates' time constant. With it the plates settle in 14 to 34 ns, their lowest point is 0.021 V or more, and the drift is at most 3.0 ppm/us at either temperature end of tt, ss and ff (signoff sim of bench drift at the three corners), and every row of bench ring is met there (signoff sim of bench ring at the three corners).

Two details were met on the way. The last resistor's body was first drawn off the end of the VSS wire, which left it floating and made ngspice fall back to gmin stepping and run seven times slower. A straight resistor to ground would have held the plate at 0 V, around which it still swings below ground, so the node's own mean is the level that keeps the junction off.
