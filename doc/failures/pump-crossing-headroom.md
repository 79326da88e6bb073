# Pump mismatch at the low-resistor crossing

## Cause

With ss transistors, low resistors and capacitors, 1.71 V and 125 C (make crossings on commit bab9ec9, schematic netlists), the pump's current rises to about 48 uA, because the bias sets it through a resistor of the low corner, while the supply sits at its floor. At OUT = 1.35 V the source half branches then run out of drain headroom, and the source current falls to 46.5 uA against the sink's 47.9 uA, a mismatch of 3.07 % (limit 1 %). With ff transistors at 1.71 V and 125 C it reads 1.42 %. The sign-off corners hold the row, with 0.34 % at worst.

## Fix

None yet. Wider source half branches or a lower cascode bias may give the headroom back, and neither was tried. The item stays with the project's open items as crossing-pump.
