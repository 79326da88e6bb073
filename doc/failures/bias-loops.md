# Bias loop margins

The bias block holds two loops. In the V/R loop the error amplifier (M30 to M34) compares VR with VREF and drives PG, C30 (four 20 x 20 um MIM units from PG to VDD) sets the dominant pole at PG, and M40 drives the R40 to R47 string at VR, which returns to the gate of M31. The constant-gm core (M10 to M13 with R10) is a positive loop whose gain stays below one because R10 degenerates M11. With C30 at two units, as first drawn, both loops met their limits on the schematic, but the V/R loop kept only 0.2 dB of gain margin at ff, -40 C, so C30 was doubled.

## Method

Each loop was broken with Tian's method. A 0 V probe source was placed between VR and the gate of M31 for the V/R loop, and between NB and the gate of M11 for the core. For each loop one AC run drove the probe and a second run injected a current into the driving side (VR or NB), and the two were combined as T = (Tv Ti - 1) / (Tv + Ti + 2). The same expression was first run on a transconductor loaded by resistors on both sides of the break, where it returned the known gain gm Rd Zg / (Zg + Rd) to every printed digit.

The loops were broken a second time, between PG and the gate of M40 and between PB and the gate of M12, at tt and ff, and every figure of both breaks agrees in the printed digits. Every sweep ran from 1 Hz to 10 GHz with 40 points a decade. An unbroken copy of the block sat in the same deck, and its PG, VR, VREF, NB, PB, NO and SX and the drain currents of M40 and M11 equal those of the broken copy at every point.

Each copy's outputs fed the blocks that they feed in the IP, with the analog top's 8 fF wire load on each output: the pump with its switches idle and OUT at VDD / 2, the LDO with VCTRL at VDD / 2 and 2 kohm on VREG, the window with both comparators, and the PFD held in reset. Neither loop passes through an output, because the outputs are drains of the NMOS mirror that M50 feeds, and a run with the pump replaced by its reference branch alone gave the same figures in every printed digit.

## Runs with two units

The figures come from ngspice AC runs outside sign-off, on the schematic netlist of the bias block from `make netlist` on commit 0e188d5. The corner headers of `make netlist` were used (tt with typical resistors and capacitors at 1.8 V, ss with high ones at 1.71 V, ff with low ones at 1.89 V), with `ngbehavior=hsa` and `ng_nomodcheck` as in sign-off, and the temperature was set to -40 and 125 C within one session a corner.

| corner | temperature | V/R loop gain at DC | crossover | phase margin | gain margin (at) | core loop gain, largest |
|---|---|---|---|---|---|---|
| tt | -40 C | 59.3 dB | 49.7 MHz | 51.7 deg | 11.2 dB (135 MHz) | 0.576 |
| tt | 125 C | 56.4 dB | 39.8 MHz | 55.8 deg | 11.7 dB (120 MHz) | 0.616 |
| ss | -40 C | 59.0 dB | 39.7 MHz | 55.5 deg | 12.3 dB (120 MHz) | 0.566 |
| ss | 125 C | 56.5 dB | 31.2 MHz | 59.7 deg | 13.0 dB (107 MHz) | 0.604 |
| ff | -40 C | 59.0 dB | 61.6 MHz | 48.5 deg | 10.2 dB (153 MHz) | 0.589 |
| ff | 125 C | 55.5 dB | 50.5 MHz | 52.0 deg | 10.5 dB (136 MHz) | 0.633 |

Each V/R loop crosses unity once, downwards, and does not rise above unity again below 10 GHz. The core's loop gain lies at -180 degrees from DC, and its largest magnitude at every point is its low-frequency value.

The worst point of the V/R loop is ff at -40 C, with 48.5 degrees and 10.2 dB against the limits of 45 degrees and 10 dB. The worst point of the core is ff at 125 C, with 0.633 against the limit of 0.8. The phase margin is under the 60 degree design aim at every point.

## Four units

With two units the crossover lies at 31 to 62 MHz, because M40 adds its gain after the dominant pole at PG. At ff, -40 C the gain margin is 0.2 dB above its limit, and a drawing will add capacitance at VR (M40's drain and the resistor string), which lowers it. The block is not drawn, so this has not been measured.

In runs outside sign-off with the same decks, C30 was doubled to four 20 x 20 um units, which the schematic now holds. The crossover then fell to 18.8 to 39.8 MHz, the phase margin rose to 62.6 to 71.5 degrees and the gain margin to 14.3 to 17.6 dB, with the worst point again at ff, -40 C, and the core's figures did not change. With that capacitor the bias testbench (`signoff sim` of bench bias at tt, ss and ff, each at -40 and 125 C) gave the same output currents as with two units, from EN and from the slow supply ramp, for example 17.7 uA at ss, -40 C. Bench `loops` measures both loops at every corner and temperature end of sign-off.

## Not run

No extraction, mismatch sample or transient kick was run for this note. The loops were measured with EN high only.
