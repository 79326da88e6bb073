# Pump cascodes stuck off at ss, -40 C

The pump bench at ss, 1.71 V, -40 C read 101 % mismatch on the schematic. At isolated points of the DC sweep the source current fell to zero, while the bias block's own nodes were normal. The pump's cascode gate VCP is made by the diode M6 carrying the current of M10, whose gate VGN comes from the cascode M4. With VGN at zero, M10 is off, VCP sits one threshold below VDD, both cascodes M2 and M4 are off, no current reaches VGN and IB is pulled to ground by the bias block. That second operating point is a solution of the DC equations, so a supply ramp could find it too.

An NMOS diode M33 (1/2 um) now pulls VCP down. In normal operation VCP is near 0.4 V, below its threshold, so it draws only leakage. With the cascodes off, it holds VCP near the middle of the supply and the loop starts. The same sweep then showed isolated points up to 2.5 % off at that corner, because default tolerances leave the regulators' gate nodes loose, and the bench now solves with reltol 1e-6 and KLU. The schematic then gives 0.16 % at ss -40 C and at most 0.58 % over the six corners of the pump's configuration (signoff sim of bench pump on the schematic).
