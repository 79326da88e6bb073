# LDO stable only through the ring's conductance

The LDO's loop is compensated by pole splitting. A Miller capacitor CM (cap_mim_m3_1, 9 x 9 um, about 0.17 pF) in series with a nulling resistor RZ (res_high_po_0p35, L = 1.2 um, about 2.2 kohm) runs from the pass gate GATE to VREG, so the crossover sits near the input pair's gm over CM and no longer follows the load. RZ puts the Miller zero in the left half plane, where it adds phase near the output pole. CFF (cap_mim_m3_1, 10 x 10 um) across RO1 and RO2 cancels the pole that RO's 2.5 kohm makes with the gate of MA1 and the drain of MR5 on FB. The 20 x 20 um capacitor from GATE to VDD is removed. None of these devices carries DC current, so the LDO's DC point, and with it V_OS at a given load, its supply gain and the dropout, is unchanged.

## Cause

The first compensation was a 20 x 20 um MIM from GATE to VDD, which made the pass gate the dominant pole. VREG has no conductance of its own (the offset current through RO comes from a sink), so the crossover went as the inverse of the load's conductance and the output pole as the conductance itself. With the ring's mean current from an ideal sink, as during start-up before the ring runs, the least phase margin of each corner and temperature end was 3.5 to 20.7 degrees and the least gain margin 0.8 to 5.3 dB (at VCTRL = 0.45 V, VMID and VHI + 50 mV, measured as below), and a 10 uA load step at ff, -40 C, VCTRL 0.945 V with 150 uA from an ideal sink grew into a steady oscillation of 76 mV peak to peak.

## Measurement

The loop gain is measured with Tian's method in scratch decks outside sign-off: a 0 V probe between FB and the gate of MA1, a current injection at FB, and two AC runs from 1 kHz to 20 GHz. Every deck carries an unbroken copy of the LDO with its own bias, and VREG of the two agreed within 0.01 mV at every point. The method was checked on a loop of controlled sources with a known return ratio of 4.762, which it gave in both orientations of the probe.

The load is the ring as measured. Short transients of the ring schematic with its clock buffer, fed from VREG and VREG +- 30 mV (VREG = VCTRL + 0.315 V), give the mean current over five periods and its slope dI/dVREG in bands 0 and 15 at VCTRL = 0.45, 0.65 V, VMID, 1.1 V and VHI + 50 mV, at both temperature ends of tt (1.8 V), ss (1.71 V) and ff (1.89 V). The ring draws 28 to 117 uA with 0.30 to 0.55 mS at 0.45 V, 273 to 540 uA with 0.68 to 1.27 mS at VMID and 0.56 to 1.11 mA with 0.91 to 1.63 mS at VHI + 50 mV. Each point is judged with that current and conductance as the load, and with the same current from an ideal sink.

## Attempts

The attempts are scratch loop-gain runs on the schematic at commit 0e188d5 with the change named, and bench ``ldo`` (``signoff sim``, schematic) for the closed-loop pole.

1. CM of 12 x 12 um straight from GATE to VREG with the capacitor to VDD removed gave 60.6 degrees and 13.8 dB at ff -40 C with the ideal sink (ff and ss at -40 C only). A 0.8 um RZ in series raised that to 77.3 degrees and 14.1 dB over every corner, but the crossover at ss 125 C, VMID fell to 44 MHz with the ring's load. Keeping the capacitor to VDD beside CM gave 70.4 degrees and 15.1 dB and lowered the crossover further, so it was not kept.
2. A smaller CM raises the crossover and with it the closed-loop pole. CM of 10 x 10 um raised the crossover at ss 125 C, VMID to 58 MHz with the ring's load, with 13.1 dB of gain margin at ff -40 C, VMID with the ideal sink. At 8 x 8 um that gain margin fell to 10.3, 9.2 and 6.7 dB for RZ of 0.8, 1.6 and 3 um. The phase there crossed -180 degrees near 810 MHz, where the pole of RO on FB adds to the output pole.
3. CFF of 10 x 10 um across RO moved the -180 degree point at ff -40 C, VMID from 810 to 1140 MHz and added 3 dB of gain margin. With CM of 10 x 10 um the least figures were then 70.2 degrees and 15.8 dB, but bench ``ldo`` read a pole of 68 MHz at ss 125 C with the ring's load, short of the 75 MHz design row. CM of 8 x 8 um read 56.3 degrees and 14.7 dB with a pole of 104 MHz, and CM of 9 x 9 um 63.8 degrees and 15.5 dB with a pole of 83 MHz (three levels of VCTRL in these runs). Over five levels CM of 9 x 9 um read 59.8 degrees and 15.5 dB, and 59.1 degrees on a 50 mV grid of VCTRL, just short of the 60 degrees that the budget aims for.
4. RZ lengthened from 0.8 to 1.2 um at CM of 9 x 9 um moves the left-half-plane zero down towards the output pole. The least phase margin rose to 62.3 degrees over five levels and 61.4 degrees on the 50 mV grid, the least gain margin fell from 15.5 to 14.0 dB, and the pole at ss 125 C from 83 to 81 MHz. This design is kept.

## Loop margins

Least phase and gain margin over bands 0 and 15 and the five levels of VCTRL, scratch loop-gain runs on the schematic as drawn:

| corner | temp (C) | load | least phase margin (deg) | least gain margin (dB) | crossover (MHz) |
|---|---|---|---|---|---|
| tt | -40 | ring | 73.9 (band 0, 0.65 V) | 18.8 (band 0, 0.65 V) | 19 to 131 |
| tt | -40 | ideal sink | 68.0 (band 0, 0.65 V) | 14.0 (band 15, 0.9 V) | 25 to 181 |
| tt | 125 | ring | 76.8 (band 0, 0.9 V) | 21.5 (band 0, 0.65 V) | 38 to 79 |
| tt | 125 | ideal sink | 68.3 (band 0, 0.65 V) | 16.9 (band 0, 0.9 V) | 49 to 114 |
| ss | -40 | ring | 76.9 (band 0, 0.65 V) | 18.5 (band 0, 0.855 V) | 9 to 105 |
| ss | -40 | ideal sink | 72.2 (band 0, 0.65 V) | 14.0 (band 15, 0.855 V) | 11 to 142 |
| ss | 125 | ring | 77.1 (band 0, 0.45 V) | 21.1 (band 0, 0.65 V) | 30 to 66 |
| ss | 125 | ideal sink | 70.3 (band 0, 0.65 V) | 16.8 (band 0, 0.855 V) | 38 to 92 |
| ff | -40 | ring | 70.0 (band 0, 0.65 V) | 18.9 (band 0, 0.65 V) | 37 to 162 |
| ff | -40 | ideal sink | 62.3 (band 0, 0.65 V) | 14.2 (band 0, 0.945 V) | 49 to 229 |
| ff | 125 | ring | 76.4 (band 0, 1.1 V) | 22.2 (band 0, 0.65 V) | 45 to 92 |
| ff | 125 | ideal sink | 67.7 (band 0, 0.945 V) | 17.3 (band 0, 0.945 V) | 59 to 136 |

With the ideal sink on a 50 mV grid of VCTRL (current interpolated from the ring's points) at both temperature ends of tt, ss and ff, the least figures are 61.4 degrees at ff -40 C, 0.55 V and 13.9 dB at tt -40 C, 0.85 V. Every loop gain crosses unity once. The crossover with the ideal sink is 1.23 to 1.49 times that with the ring at the same point, where it was up to 3.17 times before. The lowest crossover, 8.6 to 11.1 MHz at ss -40 C and VCTRL = 0.45 V, is the input pair's, whose tail runs in triode there (the failure note on the LDO offset sagging at the bottom of the window), and it was 9.3 to 11.1 MHz with the ring's load before this change too.

A 10 uA load step in 0.5 ns with the ideal sink settles without ringing at ff -40 C (150 and 540 uA at 0.945 V, 73 uA at 0.45 V), ss -40 C (28 uA at 0.45 V), ss 125 C (61 uA at 0.45 V) and tt -40 C (846 uA at 1.274 V), and VREG moves at most 13 uV peak to peak 250 ns after the step. VREG dips by 8.1 mV at ss -40 C and 6.8 mV at ff -40 C at 0.45 V, where the first compensation dipped by 63 and 36 mV and overshot by 23 and 27 mV, and at 0.945 V with 150 uA at ff -40 C it had grown into a steady oscillation (scratch transients on the schematic, trap integration, 20 ps step). After EN, VREG comes within 3 mV of its final value in 1.3 to 2.1 us, as before, since RF and CF set that time.

## Offset reference loop

The loop of MR1 to MR4, broken at the gate of MR2 in the same way, has 70.7 to 74.9 degrees of phase margin with a crossover of 138 to 289 MHz at both temperature ends of tt, ss and ff, with 31.6 to 34.2 dB of loop gain at DC. Its phase stays above -180 degrees up to 20 GHz, so it has no gain margin to read below that. It was not changed.

## Closed-loop pole and offset

Bench ``ldo`` now loads one copy of the LDO with a res_high_po_0p69 of L = 1 um (about 1 kohm) to a level 0.4 V below the expected VREG, which draws about 0.4 mA with about 1 mS of slope as the ring does at VMID, and a second copy with 0.4 mA from an ideal sink. ``ldo_pole_hz`` is the lesser of the two poles, and ``vos_v`` and ``vos_supply_gain`` are read with the ring's load (``signoff sim`` of bench ``ldo``, schematic):

| corner | temp (C) | vos_v (V) | vos_supply_gain (V/V) | pole, ring's load (MHz) | pole, ideal sink (MHz) | peaking, ring / sink (dB) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.3135 | 0.0266 | 183 | 282 | 0.03 / 0.03 |
| tt | 125 | 0.3262 | 0.0268 | 102 | 178 | 0.02 / 0.02 |
| ss | -40 | 0.3120 | 0.0374 | 136 | 192 | 0.02 / 0.02 |
| ss | 125 | 0.3218 | 0.0283 | 81 | 131 | 0.01 / 0.02 |
| ff | -40 | 0.3160 | 0.0225 | 242 | 412 | 0.03 / 0.12 |
| ff | 125 | 0.3383 | 0.0330 | 120 | 220 | 0.02 / 0.02 |

The earlier load, a res_high_po_0p35 of L = 0.8 um to ground, drew about 0.7 mA at VMID. With the ring's 0.4 mA, V_OS reads 1 to 7 mV higher (0.3228 against 0.3262 V at tt 125 C), and 0.3383 V at ff 125 C leaves 12 mV to the 0.35 V bound. With the first compensation the same bench read a pole of 87 to 277 MHz with the ring's load, but 9.1 to 24.2 dB of peaking with the ideal sink.

## Tracking

With the ring as its load, bench ``ring`` at tt reads ``vreg_tracking`` of 10.82 mV at -40 C and 2.99 mV at 125 C, where the first compensation read 19.67 and 4.48 mV in the same bench (``signoff sim`` of bench ``ring`` at tt, schematic, both runs from the same tree). Band 15 at 0.45 V runs at 57.8 MHz at -40 C against 54.4 MHz before, because VREG sags less there. The other rows of the bench are met, with no band stopped at 0.45 V, band centring of 1.99 steps and no divider error. Most of the sag in band 15 that the failure note on VREG sagging at the bottom of the window when cold traced to the ring's light load was therefore the poorly damped loop. The ring bench was run at tt only.

## Regulated range

VREG follows VCTRL up to the level where the pass device leaves saturation. The table gives the VCTRL at which dVREG/dVCTRL falls below 0.9 and 0.5, with VDD - VREG there, from DC sweeps of VCTRL in 5 mV steps with the ring's measured current in band 15 as a function of VREG for the load (scratch runs on the schematic, each process at each supply). VHI + 50 mV is 1.213, 1.274 and 1.335 V at 1.71, 1.8 and 1.89 V.

| VDD (V) | temp (C) | VDD - VREG at VHI + 50 mV (V) | VCTRL where the gain falls below 0.9 (V) | VDD - VREG there (V) | VCTRL where the gain falls below 0.5 (V) | VDD - VREG there (V) |
|---|---|---|---|---|---|---|
| 1.71 | -40 | 0.182 to 0.185 | 1.315 | 0.083 to 0.087 | 1.340 to 1.350 | 0.061 to 0.064 |
| 1.71 | 125 | 0.174 to 0.177 | 1.275 to 1.295 | 0.098 to 0.116 | 1.335 | 0.068 to 0.069 |
| 1.8 | -40 | 0.207 to 0.211 | 1.395 to 1.400 | 0.087 to 0.093 | 1.425 to 1.430 | 0.066 to 0.067 |
| 1.8 | 125 | 0.199 to 0.203 | 1.360 to 1.375 | 0.105 to 0.119 | 1.415 to 1.420 | 0.071 to 0.075 |
| 1.89 | -40 | 0.232 to 0.236 | 1.480 | 0.090 to 0.096 | 1.505 to 1.515 | 0.070 to 0.072 |
| 1.89 | 125 | 0.225 to 0.229 | 1.445 to 1.460 | 0.108 to 0.122 | 1.500 to 1.505 | 0.077 to 0.079 |

Each range covers the ss, tt and ff transistors at that supply, and the lowest VCTRL is at ff 125 C. The regulated range therefore ends 62 mV above VHI + 50 mV at 1.71 V, 86 mV above it at 1.8 V and 110 mV above it at 1.89 V. At VHI + 50 mV, V_OS is within 10 mV of its value at VMID at every point. Its fall of up to 9.1 mV there at ff 125 C is the slope of the offset over VCTRL and not dropout. Above the 0.5 point the ring follows VDD and K_VCO falls.
