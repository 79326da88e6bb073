# Pump source current off on the extracted layout

## Cause

The pump testbench on the extracted layout gave 2.9 % source-sink mismatch at tt and -40 C, against 0.06 % on the schematic, because the source current rose 2.7 %. The layout had drawn many transistors with other finger widths than the schematic, for example the source mirrors on IB as 36 fingers of 3 um where the schematic has 18 fingers of 6 um, and M19 and M20 as 4 fingers of 3 um in place of 6 fingers of 2 um. LVS compares only the total width of parallel devices, so it passed. The sky130 models select their bin and apply narrow-width effects by the width of one finger, so the mirrors and the cascode bias moved.

## Fix

Every transistor of the pump and its amplifier is drawn with exactly the finger width and count of the schematic. Each steering switch is one finger, with its half-width dummy in a ring of its own beside it. In the source mirror row, XM1 and XM3 keep a common centroid with XM11, and the odd counts of XM11 and XM5 are placed in end columns whose outer dummies are tied to their drains. The sink half branches (three drain columns each) share a centroid to within a third of a finger.

The pump testbench on the extracted layout with capacitances (sign-off simulation of the pump bench, bias from its schematic) now gives these figures.

| corner | I_CP (uA) | mismatch (%) |
|---|---|---|
| tt, -40 C | 41.52 | 0.055 |
| tt, 125 C | 39.51 | 0.044 |
| ss, -40 C | 35.44 | 0.107 |
| ss, 125 C | 33.89 | 0.222 |
| ff, -40 C | 49.78 | 0.018 |
| ff, 125 C | 47.16 | 0.056 |

The clean-clone sign-off run of signoff/pump.toml, after the start-up diode M33 and with the tight tolerances of the pump testbench, reads 0.055, 0.038, 0.144, 0.318, 0.018 and 0.042 % in the order of the table.
