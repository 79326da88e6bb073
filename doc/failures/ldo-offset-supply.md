# V_OS following the supply at ss -40 C

Row ``ldo_offset_supply`` read 0.226 V/V at ss -40 C against its 0.05 V/V, while tt, ff and ss 125 C read 0.03 to 0.05 V/V (bench ``ldo``, schematic). The offset reference holds the gate-source voltage of MR1 across RREF through the follower MR2, whose drain hangs from the PMOS diode MR3. At ss -40 C MR3 needs about 0.89 V of source-gate voltage, so with VDD at 1.66 V MR2 had 7 mV across it and was in triode. The reference then lost its loop gain and G1 moved with the supply.

MR3 and MR4 were widened from 32 to 128 um at L = 2 um, which gives MR2 110 mV of drain headroom at 1.66 V and brings the row to 0.058 V/V at ss -40 C (0.041 to 0.045 V/V elsewhere). The rest follows the error amplifier's finite gain, since the pass device's gate moves about 0.5 V per volt of supply. A longer load for the amplifier (MA3 and MA4 at L = 1 um) only reached 0.056 V/V and raised the peaking of VREG to 3.6 dB, so it was not kept. The row stays open in signoff/pending.
