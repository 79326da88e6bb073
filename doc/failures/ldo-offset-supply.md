# V_OS following the supply at ss -40 C

Row ``ldo_offset_supply`` read 0.226 V/V at ss -40 C against its 0.05 V/V, while tt, ff and ss 125 C read 0.03 to 0.05 V/V (bench ``ldo``, schematic). The offset reference holds the gate-source voltage of MR1 across RREF through the follower MR2, whose drain hangs from the PMOS diode MR3. At ss -40 C MR3 needs about 0.89 V of source-gate voltage, so with VDD at 1.66 V MR2 had 7 mV across it and was in triode. The reference then lost its loop gain and G1 moved with the supply.

MR3 and MR4 were widened from 32 to 128 um at L = 2 um, which gives MR2 110 mV of drain headroom at 1.66 V and brings the row to 0.058 V/V at ss -40 C (0.041 to 0.045 V/V elsewhere). A longer load for the error amplifier (MA3 and MA4 at L = 1 um) only reached 0.056 V/V and raised the peaking of VREG to 3.6 dB, so it was not kept.

## Cause of the remainder

The remaining 0.058 V/V was not the error amplifier. Splitting V_OS into the drop across RO and the amplifier's input error (FB - VCTRL) at ss -40 C, the input error moves 3.7 mV per volt of supply and the drop across RO 54 mV per volt. G1 moved 24 mV per volt, because the drain of MR4 follows VDD while the drain of the diode MR3 does not, so the mirror ratio and with it the current into MR1 change with the supply. The pass gate follows VDD at 1.07 V/V, which the mirror load of the amplifier provides by itself.

## Fix

MR3 and MR4 were lengthened to 4 um at 256 um (the same W/L), which halves their output conductance. G1 now moves 15 mV per volt at ss -40 C and the row reads 0.038 V/V there (bench ``ldo``, schematic, ``signoff sim`` at ss, tt and ff):

| corner | before, -40 C | after, -40 C | before, 125 C | after, 125 C |
|---|---|---|---|---|
| tt | 0.045 | 0.027 | 0.041 | 0.026 |
| ss | 0.058 | 0.038 | 0.045 | 0.028 |
| ff | 0.040 | 0.023 | 0.043 | 0.028 |

V_OS now reads 0.311 to 0.332 V over the six corners (0.303 to 0.338 V before). The closed-loop pole (157 MHz at ss 125 C) and the peaking (2.0 to 2.7 dB at -40 C) did not change. The reference starts more slowly, with G1 within 1 % of its final value 0.17 to 0.28 us after EN instead of 0.06 to 0.09 us, and VREG within 3 mV after 1.71 to 2.11 us instead of 1.62 to 2.00 us (scratch transient outside sign-off with a resistive load, tt -40 C and ss at both temperatures, schematic). Note that VREG was already outside 3 mV at the end of the 1.02 us bias wait before this change, because the RF and CF filter sets that settling.

In the crossing with ss transistors and low passives at 125 C the row reads 0.049 V/V (0.068 V/V before) and V_OS 0.349 V (0.346 V before), close to its 0.35 V bound (scratch runs outside sign-off with the crossing headers, schematic). The other crossings read 0.023 to 0.038 V/V.
