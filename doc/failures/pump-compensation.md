# Pump regulator and buffer compensation

Each regulator of pump_amp is a two-stage amplifier. A common-gate first stage (M1 for the sink, M6 for the source) reads the regulated common-source node, and a common-source second stage at 5 uA (M4, M9) drives the gates of the half branches (GN, GP). C1 and C2 (17 x 17 um MIM, about 0.59 pF) split the poles. Without a nulling resistor each capacitor puts a right-half-plane zero at gm / (2 pi C), 18 to 25 MHz for the gm of M4 and M9 given below, under the 26 to 40 MHz crossover, so the loops had 17 to 19 degrees of phase margin and as little as 0.3 dB of gain margin (attempt 1 below).

A nulling resistor now sits in series with the bottom plate of each capacitor, between the plate and the second stage's output. Each is two res_high_po_0p35 of 7.5 um in series (R1 and R2 for C1, R3 and R4 for C2), 16.4 to 17.8 kohm at tt, 18.1 to 19.6 kohm at ss and 14.5 to 15.7 kohm at ff from -40 to 125 C (ngspice operating point of the kit model). gm of M4 is 91 and 68 uS and gm of M9 76 and 63 uS at ss, -40 and 125 C (schematic, OUT 0.9 V, both switches off), so the resistor is 1.2 to 1.6 times 1/gm and the zero lies in the left half plane near the crossover, where it adds phase instead of taking it. The idle-node buffer keeps its nulling resistor, lengthened from 2 to 3 um (2.9 to 3.9 kohm at tt), and its Miller capacitor C1 grows from 16 x 16 to 16 x 18 um.

| device | cell | was | now | reason |
|---|---|---|---|---|
| R1, R2 | pump_amp | none | res_high_po_0p35, 7.5 um each, in series with C1 | left-half-plane zero for the sink regulator |
| R3, R4 | pump_amp | none | res_high_po_0p35, 7.5 um each, in series with C2 | the same for the source regulator |
| R1 | pump_buffer | 2 um | 3 um | phase margin at ff, 125 C |
| C1 | pump_buffer | 16 x 16 um | 16 x 18 um | phase margin at ff, 125 C on the drawn pump |

## Method

Each loop was broken at its amplifier's output with Tian's method, in a copy of the netlist: a 0 V probe source between GN and the gates of M19 and M20, between GP and the gates of M12 and M13, and, for the buffer, between its output node and the gates of its input pair (M6 and M8 of pump_buffer). For each loop one AC run drove the probe, a second run injected a current into the amplifier's side, and the two were combined as T = (Tv Ti - 1) / (Tv + Ti + 2). The same expression was first run on a transconductor driving an RC node through a series resistor into a resistive load, where it returned the known gain to every printed digit. On the extraction the probes cut the same gates (24 fingers each for GN and GP, 8 for the buffer), and the wiring capacitance stays on the amplifier's side.

Every point has one operating point and two AC runs a loop, from 10 Hz (10 kHz in attempts 1 to 4) to 3 GHz with 40 points a decade. The grid is the four switch states, OUT at 0.45, 0.60, 0.90, 1.20 and 1.35 V, -40 and 125 C, and an ideal bias current of 20 and 25 uA into IB, 80 points a corner, run in one ngspice session a corner with the corner headers of `make netlist` (tt 1.8 V, ss 1.71 V, ff 1.89 V). At ss, -40 C, 0.9 V with both switches off, CMN, CMP, GN, GP, REF and the output current of the broken copies equal those of an unbroken copy to ten digits, on the schematic and on the extraction.

The schematic runs carry the low-threshold steering switches (pmos 4 / 0.35 um, nmos 1 / 0.15 um) and the 1.5 um drive pull-up, which the pump takes next. The extraction is the pump drawn from commit 0e188d5 with this change, capacitance only, which still has the standard steering switches. The regulators' phase margins move by under 2 degrees between switch states at any one point, so the switches load the loops little, though their drop sets the source side's headroom (see Left open). All decks are scratch decks outside sign-off, on commit 0e188d5.

## Attempts

Attempt 1 is the pump as it was, on the schematic at ss, and in the four switch states at tt, 27 C, 0.9 V (18.5 to 18.9 degrees and 1.2 to 1.3 dB for each regulator). At ss, -40 C the sink regulator had 17.2 degrees and 1.1 dB at the least and the source regulator 0.3 dB of gain margin, as the design review found.

Attempt 2 placed one res_high_po_0p35 between the first stage's output and the capacitor's top plate and swept its length at 27 C, with both switches off and both on, at OUT 0.45, 0.9 and 1.35 V.

| length | sink, tt | source, tt | sink, ss | source, ss |
|---|---|---|---|---|
| 0.01 um (contacts only) | 25.6 deg, 1.8 dB | 24.7 deg, 1.8 dB | 26.9 deg, 1.9 dB | 22.6 deg, 1.6 dB |
| 10 um | 73.0 deg, 15.2 dB | 66.8 deg, 12.2 dB | 78.4 deg, 20.4 dB | 69.7 deg, 13.5 dB |
| 15 um | | | 98.7 deg, 26.4 dB | 83.4 deg, 23.1 dB |
| 20 um | 110.0 deg, 23.1 dB | 98.8 deg, 20.2 dB | 119.8 deg, 21.0 dB | 95.6 deg, 19.0 dB |
| 30 um | | | 79.3 deg, 13.6 dB | 100.7 deg, 12.5 dB |

At 30 um the zero falls so far below the crossover that the gain flattens near 0 dB, and the crossover jumps to 160 to 200 MHz (sink) and about 90 MHz (source). The resistor was therefore held near 15 um, where the gain margin peaks.

Attempt 3 ran 15 um on the whole grid at every corner. Both regulators kept 77.6 degrees and 18.1 dB or more wherever they crossed unity, but the buffer, unchanged, fell to 44.5 degrees at ff, 125 C, UP high and DN low, 1.35 V, where it drives the sink's current into REF. A sweep of the buffer alone at ff and tt over its worst points gave the following least margins.

| buffer R1, C1 | ff | tt |
|---|---|---|
| 2 um, 16 x 16 um (as it was) | 44.5 deg, 13.7 dB | 53.2 deg, 15.7 dB |
| 3 um, 16 x 16 um | 50.2 deg, 14.0 dB | 59.6 deg, 13.5 dB |
| 4 um, 16 x 16 um | | 65.3 deg, 11.0 dB |
| 2 um, 18 x 18 um | 52.8 deg, 17.3 dB | 61.4 deg, 17.2 dB |
| 3 um, 18 x 18 um | 58.9 deg, 14.9 dB | 68.2 deg, 14.1 dB |
| 2 um, 20 x 20 um | 59.8 deg, 18.4 dB | 67.9 deg, 17.9 dB |

A longer resistor buys phase at the cost of gain margin, and a larger capacitor buys both. R1 went to 3 um.

Attempt 4 is the drawn form: the regulators' resistors split into two 7.5 um devices on the bottom plate's side, so that they fit under the capacitors, and the buffer's R1 at 3 um. On the extraction the buffer kept only 45.6 degrees at ff, 125 C, 1.35 V (the regulators 76.2 degrees and 13.1 dB or more). Attempt 5 grows the buffer's C1 to 16 x 18 um, the size that fits the cell, which gave 54.7 degrees at that point on the schematic. Attempt 5 is the design.

## Figures on the schematic

| loop | corner | temperature | least phase margin | at (bias, switches, OUT) | least gain margin | at | crossover | least loop gain at 10 Hz |
|---|---|---|---|---|---|---|---|---|
| sink | tt | -40 C | 101.7 deg | 20 uA, UP high DN low, 0.45 V | 22.1 dB | 25 uA, both high, 0.60 V | 21.9 to 31.2 MHz | 82.6 dB |
| sink | tt | 125 C | 88.1 deg | 20 uA, UP high DN low, 0.45 V | 26.2 dB | 25 uA, both high, 0.90 V | 12.8 to 19.6 MHz | 73.7 dB |
| sink | ss | -40 C | 111.0 deg | 20 uA, UP high DN low, 0.45 V | 20.2 dB | 25 uA, both high, 1.35 V | 21.3 to 35.0 MHz | 82.8 dB |
| sink | ss | 125 C | 92.6 deg | 20 uA, UP high DN low, 0.45 V | 24.4 dB | 25 uA, UP low DN high, 1.35 V | 4.1 to 18.7 MHz | 65.2 dB |
| sink | ff | -40 C | 91.6 deg | 20 uA, UP high DN low, 0.45 V | 24.4 dB | 25 uA, both high, 0.90 V | 23.2 to 30.5 MHz | 82.3 dB |
| sink | ff | 125 C | 80.8 deg | 20 uA, UP high DN low, 0.45 V | 26.8 dB | 20 uA, UP low DN high, 1.35 V | 16.6 to 21.0 MHz | 75.7 dB |
| source | tt | -40 C | 90.1 deg | 20 uA, both low, 1.35 V | 18.4 dB | 25 uA, both high, 0.45 V | 18.5 to 24.5 MHz | 78.4 dB |
| source | tt | 125 C | 82.9 deg | 20 uA, both low, 1.35 V | 22.2 dB | 25 uA, both high, 0.45 V | 4.5 to 17.1 MHz | 61.4 dB |
| source | ss | -40 C | 92.9 deg | 20 uA, both low, 1.35 V | 17.2 dB | 25 uA, UP high DN low, 0.45 V | 16.0 to 23.1 MHz | 74.9 dB |
| source | ss | 125 C | 87.9 deg | 20 uA, both low, 1.20 V | 21.1 dB | 25 uA, both high, 0.45 V | 9.0 to 15.6 MHz | 67.9 dB below 1.35 V, no loop at 1.35 V |
| source | ff | -40 C | 84.3 deg | 20 uA, both low, 1.35 V | 20.0 dB | 25 uA, both high, 0.45 V | 20.7 to 26.3 MHz | 79.2 dB |
| source | ff | 125 C | 80.0 deg | 20 uA, both low, 1.35 V | 23.3 dB | 20 uA, both low, 0.45 V | 14.8 to 19.0 MHz | 72.3 dB |
| buffer | tt | -40 C | 78.8 deg | 20 uA, UP high DN low, 1.35 V | 13.8 dB | 25 uA, both high, 0.90 V | 23.0 to 72.6 MHz | 97.1 dB |
| buffer | tt | 125 C | 64.0 deg | 20 uA, UP high DN low, 1.20 V | 17.1 dB | 25 uA, both high, 1.35 V | 17.6 to 49.0 MHz | 92.9 dB |
| buffer | ss | -40 C | 83.7 deg | 20 uA, UP high DN low, 1.35 V | 12.9 dB | 25 uA, UP low DN high, 0.90 V | 20.5 to 58.9 MHz | 96.3 dB |
| buffer | ss | 125 C | 72.1 deg | 20 uA, UP high DN low, 1.35 V | 15.6 dB | 25 uA, both high, 1.20 V | 15.4 to 46.2 MHz | 91.1 dB |
| buffer | ff | -40 C | 71.7 deg | 20 uA, UP high DN low, 0.90 V | 14.5 dB | 25 uA, UP high DN low, 0.90 V | 25.9 to 76.3 MHz | 97.5 dB |
| buffer | ff | 125 C | 54.7 deg | 20 uA, UP high DN low, 1.35 V | 17.9 dB | 25 uA, UP high DN low, 1.20 V | 20.0 to 52.7 MHz | 93.6 dB |

A phase margin above 90 degrees means that the left-half-plane zero lifts the phase at the crossover above -90 degrees.

## Figures on the extraction

The drawn pump was extracted by `signoff run signoff/pump.toml` (capacitance only) and its netlist reused in the same scratch decks.

| loop | corner | temperature | least phase margin | at (bias, switches, OUT) | least gain margin | at | crossover | least loop gain at 10 Hz |
|---|---|---|---|---|---|---|---|---|
| sink | tt | -40 C | 95.9 deg | 20 uA, UP high DN low, 1.20 V | 14.2 dB | 25 uA, UP low DN high, 0.60 V | 21.4 to 31.9 MHz | 82.6 dB |
| sink | tt | 125 C | 84.0 deg | 20 uA, UP high DN low, 0.45 V | 16.7 dB | 25 uA, both high, 1.35 V | 11.8 to 19.3 MHz | 73.3 dB |
| sink | ss | -40 C | 106.8 deg | 20 uA, UP high DN low, 1.20 V | 13.1 dB | 25 uA, UP low DN high, 0.60 V | 21.4 to 38.0 MHz | 82.8 dB |
| sink | ss | 125 C | 89.1 deg | 20 uA, UP high DN low, 0.45 V | 15.5 dB | 25 uA, both high, 1.35 V | 2.6 to 18.7 MHz | 61.6 dB |
| sink | ff | -40 C | 86.7 deg | 20 uA, UP high DN low, 1.20 V | 15.7 dB | 25 uA, UP low DN high, 0.60 V | 22.4 to 30.0 MHz | 82.3 dB |
| sink | ff | 125 C | 76.2 deg | 20 uA, UP high DN low, 0.45 V | 18.0 dB | 25 uA, UP low DN high, 1.35 V | 15.8 to 20.3 MHz | 75.7 dB |
| source | tt | -40 C | 86.7 deg | 20 uA, both low, 1.35 V | 14.4 dB | 25 uA, UP high DN low, 0.45 V | 17.9 to 24.4 MHz | 78.4 dB |
| source | tt | 125 C | 80.6 deg | 20 uA, both low, 1.35 V | 17.1 dB | 25 uA, UP high DN low, 0.45 V | 7.9 to 16.6 MHz | 67.1 dB |
| source | ss | -40 C | 90.2 deg | 20 uA, both low, 1.35 V | 13.7 dB | 25 uA, UP high DN low, 0.45 V | 15.7 to 23.6 MHz | 74.4 dB |
| source | ss | 125 C | 86.0 deg | 20 uA, both low, 1.20 V | 16.7 dB | 25 uA, UP high DN low, 0.45 V | 1.9 to 15.4 MHz | 55.5 dB at 20 uA, 1.35 V, no loop at 25 uA, 1.35 V |
| source | ff | -40 C | 80.1 deg | 20 uA, both low, 0.90 V | 15.6 dB | 25 uA, UP high DN low, 0.45 V | 19.8 to 25.4 MHz | 79.3 dB |
| source | ff | 125 C | 76.5 deg | 20 uA, both low, 1.35 V | 18.0 dB | 25 uA, UP high DN low, 0.45 V | 14.3 to 18.1 MHz | 73.1 dB |
| buffer | tt | -40 C | 71.1 deg | 20 uA, UP high DN low, 1.20 V | 13.6 dB | 25 uA, UP high DN low, 1.35 V | 21.9 to 66.9 MHz | 97.1 dB |
| buffer | tt | 125 C | 59.1 deg | 20 uA, UP high DN low, 1.20 V | 16.9 dB | 25 uA, UP low DN high, 1.20 V | 16.6 to 45.1 MHz | 93.0 dB |
| buffer | ss | -40 C | 78.5 deg | 20 uA, UP high DN low, 1.20 V | 12.8 dB | 25 uA, UP low DN high, 0.90 V | 19.6 to 54.6 MHz | 96.3 dB |
| buffer | ss | 125 C | 67.3 deg | 20 uA, UP high DN low, 1.35 V | 15.5 dB | 25 uA, UP high DN low, 1.35 V | 14.5 to 42.6 MHz | 91.2 dB |
| buffer | ff | -40 C | 65.4 deg | 20 uA, UP high DN low, 1.20 V | 14.6 dB | 25 uA, UP high DN low, 1.35 V | 24.4 to 70.1 MHz | 97.6 dB |
| buffer | ff | 125 C | 50.1 deg | 20 uA, UP high DN low, 1.35 V | 18.0 dB | 25 uA, UP high DN low, 1.35 V | 18.7 to 48.2 MHz | 93.6 dB |

The least margins of the drawn pump are 76.2 degrees (sink at ff, 125 C, and source at ff, 125 C, 76.5) and 13.1 dB (sink at ss, -40 C) for the regulators, and 50.1 degrees (ff, 125 C, UP high DN low, 1.35 V) and 12.8 dB (ss, -40 C) for the buffer. No loop gain rises through unity again after its crossover between 10 Hz and 3 GHz. Against the schematic, which also differs in its switches, the regulators lose 3.5 to 9 dB of gain margin and the buffer 4.6 to 7.7 degrees of phase margin at its least points.

## Left open

On the schematic with the low-threshold switches, at ss, 125 C and OUT = 1.35 V, the source regulator has no loop left at either bias. Its loop gain at 10 Hz is -20 to -113 dB and never reaches unity in any of the four switch states, which is the source side's loss of headroom that the design review of the fourth build traces to M12 and M13 in triode. It is a matter of headroom, not of compensation, and the compensation was not changed for it. At the same corner and temperature the source loop keeps 67.9 dB at 1.20 V and the sink loop 65.2 dB at 0.45 V. The drawn pump with the standard switches keeps 55.5 dB there at 20 uA, under the 60 dB that the specification aims for, and none at 25 uA.

## Drawing

The four regulator resistors stand under the two capacitors, two 1.65 um wide devices side by side under the right part of each plate, joined at their bottom contacts in metal1. The bottom plate of each capacitor now reaches its resistor through its via2 and a metal2 strap, and the other resistor's top contact meets GN or GP in metal2. Their guard rings tie to the substrate. In pump_buffer, R1 grows by 1 um and is moved 0.5 um down, so that its top contact stays where the strap to C1's bottom plate lands, and C1 grows downwards by 2 um, so that its top edge stays clear of the output pmos row. Neither cell changes its outline, and the pump stays 173.1 x 64.4 um (11138 um2). `signoff run signoff/pump.toml` ends SIGNOFF PASS with its planted half-branch swap caught.
