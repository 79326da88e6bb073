# Switch drivers in the drawn pump

## Cause

The first drawing of the make-before-break drivers (pump_drive, two instances with the steering switches in their rows) failed DRC with m1 width and spacing errors at every pass gate and inverter of both channels. The kit's generator shortens the guard ring of a transistor by 0.175 um (pmos) or 0.155 um (nmos) at each end when its gate is contacted on one side only (`topc 0` or `botc 0`). The devices had been centred for rings with both contacts, so the rings missed the row lines by that amount and the drain vias ran into the gate contacts. One via1 of the source half-branch ring tie also landed 0.2 um from a driver's ring tie on the band's VDD rail (via.2).

## Fix

Every device is centred by the ring height of its own contact count, and the pass gate's column vias are staggered towards the side without a gate contact, past the ends of its 0.84 and 0.42 um diffusions. The half-branch ring tie onto the band rail was dropped, because the rail reaches the VDD line below the mirrors through its own metal3. DRC then has zero errors and LVS matches (118 devices, 65 nets).

The cell grew from 160.5 x 54.1 to 167.1 x 64.4 um (8680 to 10752 um2), because each switch band is 9.7 um high and the amplifier moved 6.6 um left to clear the wider bands. The extraction holds 1250 fF of wiring. The four input lines carry 13.98 to 13.99 fF each and the eight switch gate nets 2.34 to 2.44 fF, with the source and sink gate nets of each switch within 0.01 fF.

## Net charge on the extracted pump

The charge testbench at tt reads these figures (`signoff sim signoff/sevtile.toml charge --corner tt` on commit 9b2abe5, schematic PFD and bias). The schematic column is the same run in a scratch copy without the pump's `layout` key.

| figure (tt) | schematic | extracted |
|---|---|---|
| charge_fc_045 (fC) | -0.069 | +0.028 |
| charge_fc_090 (fC) | -0.005 | +0.075 |
| charge_fc_135 (fC) | +0.055 | -0.044 |

The pump testbench on the same extraction at tt reads I_CP = 40.91 uA and a mismatch of 0.0067 %, and its 20 fixed-seed samples read 0.13 to 1.77 % (sigma 0.48 %).

Groups of extracted capacitors were removed from copies of the charge deck, which were run directly in ngspice. The copy with none removed reads +0.029, +0.074 and -0.034 fC, so differences under about 0.01 fC are within the method's spread.

| capacitors removed | 0.45 V (fC) | 0.9 V (fC) | 1.35 V (fC) |
|---|---|---|---|
| none | +0.029 | +0.074 | -0.034 |
| all | -0.107 | -0.034 | +0.008 |
| UP1, UP2, DN1, DN2 | +0.087 | +0.122 | -0.123 |
| the eight switch gate nets | +0.034 | +0.026 | -0.106 |
| the gate nets and every net inside the drivers | +0.048 | +0.017 | +0.020 |
| UP, UPB, DN, DNB | -0.117 | -0.009 | +0.019 |
| UP, UPB, DN, DNB to VSS and to each other only | -0.105 | -0.004 | -0.047 |
| UP, UPB, DN, DNB to the drivers' inner nodes only | +0.034 | +0.075 | -0.064 |
| CMP, CMN, GP, GN | +0.101 | +0.127 | -0.054 |

With no wiring at all the charge sits 0.03 to 0.05 fC below the schematic, which is the share of the extracted junction areas. The input lines are the largest single group (14 fF each, 5.8 fF of it to the line of the other phase). The branch nodes (12 to 16 fF each, most of it to CMP or CMN and GP or GN inside the half-branch rows), the regulated nodes and the drivers' inner nets pull the other way, so no one group accounts for the difference.

## Attempts

Four drawings of the input lines were extracted and run in the charge testbench at tt (signoff sim, extracted pump).

| input lines | UP wiring (fF) | 0.45 V (fC) | 0.9 V (fC) | 1.35 V (fC) |
|---|---|---|---|---|
| 1, 0.24 um gaps, UP beside UPB between the drive rail and a shield | 13.97, 5.76 to UPB | +0.028 | +0.075 | -0.044 |
| 2, a VSS shield between UP and UPB, 0.37 um gaps | 11.68, none to UPB | -0.032 | +0.037 | -0.104 |
| 3, as 1 with 0.5 um gaps | 10.90, 3.96 to UPB | +0.007 | +0.050 | -0.092 |
| 4, UP and UPB 0.14 um apart, 0.6 um from the rail and shield | 13.44, 7.07 to UPB | +0.044 | +0.069 | -0.016 |

Drawings 2 and 3 put 1.35 V beyond the 0.08 fC of the pump_charge rows. Drawing 4 stays within them but is 0.11 fC from the schematic at 0.45 V. Drawing 1 was kept. At tt it meets the three rows and lies 0.08 to 0.10 fC from the schematic. The lines run about 62 um from the ports on the left edge past the amplifier to the drivers, and shortening them would need the ports or the amplifier moved, which was not tried. The redrawn pump was run at tt only.
