# Ring speeds up after every band change

## Cause

A band capacitor's bottom plate was tied to ground only through its switch. With the switch off the plate had no DC path, so it followed its stage node through the MIM and swung around ground. On the low half of the swing it fell to about -0.39 V (tt, 27 C) and the switch's drain junction conducted, pumping the plate up over microseconds. The junction's capacitance, the off load of every open plate, shrank as the plate rose, so the ring sped up at a fixed VREG. The drift bench read +207 and +217 ppm/us from band 7 to 8 and from 8 to 7 (tt, 27 C, schematic), and the locked loop followed that drift under its judged cycles, worst at ss where the plates swung lowest.

## Fix

Each plate is held at the mean of its own stage node through a res_xhigh_po (500 kohm for one unit, scaled with the load). The plate now swings between about 0.03 V and VREG, its junction stays reverse-biased, and it settles in 11 to 16 ns after its switch opens. The same bench read 0.07 and -0.01 ppm/us at tt, 27 C, and at most 1.55 ppm/us at either temperature end of tt (signoff sim of bench drift at tt).

Two details were met on the way. The last resistor's body was first drawn off the end of the VSS wire, which left it floating and made ngspice fall back to gmin stepping and run seven times slower. A straight resistor to ground would have held the plate at 0 V, around which it still swings below ground, so the node's own mean is the level that keeps the junction off.
