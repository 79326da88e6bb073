# Pump mismatch at the low-resistor crossing

## Cause

With ss transistors, low resistors and capacitors, 1.71 V and 125 C (make crossings on commit bab9ec9, schematic netlists), the pump's current rises to about 48 uA, because the bias sets it through a resistor of the low corner, while the supply sits at its floor. At OUT = 1.35 V the source half branches then run out of drain headroom, and the source current falls to 46.5 uA against the sink's 47.9 uA, a mismatch of 3.07 % (limit 1 %). With ff transistors at 1.71 V and 125 C it reads 1.42 %. The sign-off corners hold the row, with 0.34 % at worst.

## Fix

At 1.35 V and 54 uA (tt, 20 uA of bias current times 1.25) the source's budget of 0.36 V from VDD is shared by the mirror M11 (held at about 0.22 V by the regulated CMP), the half branch, its switch and half the drop of R1. The switch took 0.12 V and the half branch was left in triode. Each source switch's PMOS went from 2 to 4 um (0.06 V at 54 uA) and the half branches from 16 to 48 um (twelve fingers of 4/0.5, vdsat about 0.1 V). Every sink switch took the same PMOS, so that the source and sink drivers see equal loads, and the sink's half branches went from 12 to 24 um for the same current at 0.45 V.

On the schematic with the bias block (scratch DC sweeps of the pump bench), the mismatch now reads 0.16 % at ss with low passives, 0.26 % with ff transistors at 1.71 V and 125 C, 0.34 % at ss, -40 C, and 0.2 % or less at the sign-off corners. With an ideal bias current of 15, 20 and 25 uA it stays within 0.41 % at tt, ss and ff (signoff sim of signoff/pump.toml with the schematic). The extracted figures and the crossings run are in doc/crossings.rst.
