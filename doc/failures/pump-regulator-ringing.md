# Pump regulators and idle-node buffer ringing

## Cause

A 20 mV step of OUT with the pump held in one switch state showed the idle-node buffer ringing without end with UP high and DN low (schematic, tt and ss, 0.8 to 1.3 uA peak to peak in the output current two microseconds after the step, REF swinging 0.59 V at ss). In that state the buffer drives the sink's whole current into REF, and its 45 uA output source left the output NMOS (M16 of pump_buffer) with 3 to 5 uA, so the output pole fell below the Miller-split one. The earlier pump had this fault as well. It did not show in the charge or loop figures, because those states last under a nanosecond there, but the DC sweep of the pump bench solved an unstable operating point and returned isolated points 2 to 6 % off at ss, -40 C.

Widening the source half branches from 16 to 48 um for headroom at 1.35 V then made the source regulator ring at 42 to 50 MHz at ss, -40 C, sustained with the bias block's current and slowly decaying with an ideal 20 uA, because GP carries three times the gate capacitance.

## Fix

The buffer's output source M15 is doubled to 90 uA, so M16 keeps over 40 uA while the sink draws 54 uA from REF, and both regulators' Miller capacitors go from 12 x 12 to 17 x 17 um. A 2 uA, 10 ns current kick into CMP now dies away at tt, ss, ff and the four crossings in all four switch states at 0.45, 0.9 and 1.35 V, and the DC sweep at ss, -40 C reads 0.34 % with no isolated points (scratch decks with the schematic pump). Bench `settle` keeps the step test, and row ``pump_ringing`` bounds the ringing left after two microseconds at 0.05 uA. The bench integrates with the gear method. On the extracted pump it reads 2e-9 uA at tt (`signoff sim signoff/sevtile.toml settle --corner tt`, pump with the 1.1 um drive pull-up) and at most 1.1e-7 uA at tt, ss and ff in the clean-clone CI run of commit 999e5f4, against 0.8 to 1.3 uA for the earlier pump. Earlier scratch runs with trapezoidal integration had read 0.021 to 0.023 uA on the schematic. The figure is printed in uA as it stands, so the bench lists it in as_printed.

## Left open

At ss, 1.71 V, -40 C, a crossing outside sign-off, ngspice at its default tolerance starts the source regulator (CMP and GP in pump_amp) from an inexact operating point at some OUT levels, and it then rings at about 31 MHz with a decay time near 200 ns, which is a quality factor of roughly 15 to 20. The charge testbench's judged pulse pair then alternates in sign from cycle to cycle. With reltol=1e-5 or gear integration the ringing does not start. The figures are in "Pump net charge at the ends of the output window", section "At the crossings" under "Low-threshold steering switches". The regulator was not changed.
