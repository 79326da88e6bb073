# Pump regulators and idle-node buffer ringing

## Cause

A 20 mV step of OUT with the pump held in one switch state showed the idle-node buffer ringing without end with UP high and DN low (schematic, tt and ss, 0.8 to 1.3 uA peak to peak in the output current two microseconds after the step, REF swinging 0.59 V at ss). In that state the buffer drives the sink's whole current into REF, and its 45 uA output source left the output NMOS (M16 of pump_buffer) with 3 to 5 uA, so the output pole fell below the Miller-split one. The earlier pump had this fault as well. It did not show in the charge or loop figures, because those states last under a nanosecond there, but the DC sweep of the pump bench solved an unstable operating point and returned isolated points 2 to 6 % off at ss, -40 C.

Widening the source half branches from 16 to 48 um for headroom at 1.35 V then made the source regulator ring at 42 to 50 MHz at ss, -40 C, sustained with the bias block's current and slowly decaying with an ideal 20 uA, because GP carries three times the gate capacitance.

After the first fix below, both regulators still had a lightly damped pole pair. A 1 uA, 2 ns current pulse into GP at ss, 1.71 V, -40 C rang at 33.5 to 37.1 MHz with an envelope time constant of 52 to 98 ns, a quality factor of up to 11.4 (pi f tau), and a pulse into GN rang at 44.5 to 51.6 MHz with 18 to 27 ns (schematic pump of commit 0e188d5 with the low-threshold steering switches, ideal 20 uA bias, both switches off and both on, OUT 0.45, 0.9 and 1.35 V, scratch deck). C1 and C2 of pump_amp had no nulling resistor, so the right-half-plane zero of each Miller capacitor, gm / (2 pi C) or 18 to 25 MHz, lay under the 26 to 40 MHz crossover. At the same corner the loop gain (Tian's method, see "Pump regulator and buffer compensation", section "Attempts") gave the sink regulator 17.2 degrees and 1.1 dB at the least and the source regulator 0.3 dB of gain margin.

Bench `settle` reads its ringing 1.9 to 2.9 us after the step, with gear integration, where a decay of 100 ns has fallen by more than e^-19, so row `pump_ringing` could not see this pole pair.

## Fix

The buffer's output source M15 is doubled to 90 uA, so M16 keeps over 40 uA while the sink draws 54 uA from REF, and both regulators' Miller capacitors go from 12 x 12 to 17 x 17 um. A 2 uA, 10 ns current kick into CMP now dies away at tt, ss, ff and the four crossings in all four switch states at 0.45, 0.9 and 1.35 V, and the DC sweep at ss, -40 C reads 0.34 % with no isolated points (scratch decks with the schematic pump). Bench `settle` keeps the step test, and row ``pump_ringing`` bounds the ringing left after two microseconds at 0.05 uA. The bench integrates with the gear method. On the extracted pump it reads 2e-9 uA at tt (`signoff sim signoff/sevtile.toml settle --corner tt`, pump with the 1.1 um drive pull-up) and at most 1.1e-7 uA at tt, ss and ff in the clean-clone CI run of commit 999e5f4, against 0.8 to 1.3 uA for the earlier pump. Earlier scratch runs with trapezoidal integration had read 0.021 to 0.023 uA on the schematic. The figure is printed in uA as it stands, so the bench lists it in as_printed.

The regulators' pole pair is ended by a nulling resistor of about 16 kohm in series with each Miller capacitor (two res_high_po_0p35 of 7.5 um, R1 to R4 of pump_amp), which moves the zero into the left half plane. The margins rise to 76 degrees and 13 dB or more on the extracted pump (the figures are in "Pump regulator and buffer compensation"). The same 1 uA, 2 ns pulses at ss, 1.71 V, -40 C, in the same states and levels, now leave GP within 0.26 mV of its settled level 50 to 150 ns after the pulse and within 0.13 uV 100 ns later (7.2 to 10.4 mV and 1.1 to 3.8 mV before), an envelope time constant of 12 to 13 ns where it was 52 to 98 ns, and GN within 0.12 mV and 0.06 uV (3.0 to 3.6 mV and 12 to 74 uV before). The figures cover the schematic with the low-threshold switches and the pump drawn with this change (capacitance-only extraction, standard switches), and the time constants of the two differ by under 1 ns.

Bench `settle` on the drawn pump with the compensation reads 2e-9 uA at tt and ss and 1.1e-7 uA at ff (`signoff sim signoff/sevtile.toml settle --corner tt`, and ss and ff, from commit 0e188d5 with this change), as before, and bench `charge` at tt moves by at most 0.012 fC at any level at 27, -40 and 125 C against the same tree without this change (pump_charge_window 0.114 fC against 0.121 fC).

## At the crossing ss, 1.71 V, -40 C

At this crossing, which sign-off does not run, ngspice at its default tolerance had started the source regulator from an inexact operating point at some OUT levels, and it then rang at about 31 MHz with a decay time near 200 ns, so the charge testbench's judged pulse pair alternated in sign from cycle to cycle. That was the same pole pair, excited by the start rather than caused by it. With the compensation it no longer starts. With the PFD held off (its enable low), the schematic pump with the low-threshold switches at that crossing swung CMP by 11.0 and 11.7 mV peak to peak in the first 50 ns and still 1.9 and 1.6 mV after 350 ns at 0.60 and 1.10 V, and now swings it by at most 0.08 mV and not at all after 350 ns at 0.60, 1.05, 1.10, 1.20 and 1.35 V (scratch deck of bench `charge` with the crossing's header, trap integration and default tolerances). In bench `charge` at ss (`signoff sim signoff/sevtile.toml charge --corner ss`, drawn pump with the standard switches, commit 0e188d5) the -40 C run read isolated +0.570 and +0.747 fC at 0.50 and 0.85 V without the compensation, where the neighbouring levels read -0.14 to +0.24 fC, and reads +0.084 and -0.131 fC there with it. Every other level of that run, and every level at 125 C, moves by under 0.12 and 0.01 fC. The +1.79 fC at 0.60 V and -0.54 fC at 1.20 V of that run are the standard switches' dead band, which the low-threshold switches end.
