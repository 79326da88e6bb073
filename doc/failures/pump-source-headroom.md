# Pump source headroom at the top of the window

With OUT at 1.35 V and the supply at 1.71 V the source has 0.36 V. The drop is shared by four parts in series: the mirror M11 (its drain CMP held by the source regulator at the level of the replica XC, so VDD - CMP is the source-gate voltage of the VCP diode M6 less that of the cascode M4), a half branch (M12 and M13, gates on GP), R1 (the current of M13 crosses it on its way to UP1) and the output switch, which carries both half branches. Of the 0.36 V at ss, 1.71 V, 125 C and 1.25 times the bias (51 uA a side), the budget gives these drops 0.30 V, with every device saturated and the regulators' low-frequency loop gain at least 60 dB.

## Cause

The low-threshold steering switches (pmos 4/0.35 um, doc/failures/pump-charge.md, attempt 23) drop twice what the standard 4/0.15 um pmos did. At ss, 125 C and 1.25 times the bias their drop at 1.35 V is 0.103 V, the mirror keeps 0.242 V (its vdsat is 0.177 V, and 0.296 V while the source still regulates at 1.20 V), and M12 and M13 are left with 13 and 5 mV. The source regulator then loses the loop altogether: GP sits at ground, CMP is 53 mV above XC, and the loop gain reads -113 dB at 1.35 V (-21 dB at 1.0 times the bias). The extracted pump reads pump_mismatch 0.873 % there (`signoff run signoff/pump.toml` on commit 0e188d5 with these switches drawn), against 1 %. At 0.45 V the sink is short in the same way: its mirror M18 keeps 0.303 V (vdsat 0.251 V), the standard 1 um nmos switch 0.134 V, and the sink regulator reads 57.6 dB.

## Attempts

Figures are from scratch DC decks of the pump schematic, with an ideal bias current into IB and OUT held by a source at 0.45 to 1.35 V in 0.15 V steps in both switch states. The loop gain of each regulator is read at 1 Hz with a voltage source in series with the half branches' gates (GP or GN), which the gates load with no DC current, so the loop is broken without moving its operating point. The mismatch is the largest |source - sink| over those seven levels as a share of I_CP at 0.9 V. The two points named are ss, 125 C at 1.25 times the bias (hot) and ss, -40 C at 0.75 times (cold).

| attempt | change | source loop gain, hot (dB) | sink loop gain, hot (dB) | VDD - CMP hot / cold (mV) | mismatch hot / cold (%) |
|---|---|---|---|---|---|
| start | low-threshold pmos, standard 1 um nmos, M6 3/2 | -112.8 | 57.6 | 242 / 141 | 0.904 / 0.354 |
| 1 | M6 4.5/2 | 15.4 | 53.2 | 238 | 0.142 |
| 2 | M6 6/2 | 62.3 | 40.8 | 203 | 0.133 |
| 3 | M6 12/2 | 71.2 | -74.5 | 133 | 1.068 |
| 4 | M6 6/2, nmos switches 2 um | 62.3 | 72.2 | 203 / 102 | 0.131 / 0.574 |
| 5 | M6 8/2, nmos switches 2 um | 68.3 | 70.2 | 172 | 0.113 |
| 6 | M6 3/1, nmos switches 2 um | 67.5 | 70.7 | 178 / 76 | 0.117 / 1.015 |
| 7 | M6 3/1.2, nmos switches 2 um | 62.0 | 72.2 | 204 / 93 | 0.131 / 0.683 |
| 8 | M6 6/2, VCN diode M9 0.8/2 | 58.5 | 74.7 | 211 | 0.449 |
| 9 | M6 6/2, M9 1/2 | 41.5 | 76.6 | 230 | 1.015 |
| 10 | M6 6/2, low-threshold nmos switches 1 um | 62.3 | 59.8 | 203 / 102 | 0.131 / 0.574 |
| 11 | M6 6/2, low-threshold nmos switches 1.5 um | 62.3 | 70.7 | 203 | 0.131 |
| 12 | M6 5.5/2, low-threshold nmos switches 1 um | 58.5 | 61.2 | 213 | 0.135 |

A wider VCP diode raises VCP, and with it CMP, XC and XP, so the three mirrors M1, M3 and M11 keep equal drain voltages closer to VDD. The source regulator's gain has a cliff between 4.5 and 6 um. Above 6 um M11 enters triode at the hot point itself (172 mV against its 184 mV vdsat at 8 um), and at 6 um it already sits at its vdsat at the cold end, as does the sink regulator's tail M2 of pump_amp, whose drain also follows VCP, so the mismatch there rises from 0.35 to 0.57 %. A wider VCP diode also lowers the sink's gain at 0.45 V, because the replica current that sets YN drops a little and CMN rises 9 mV. A wider or low-threshold nmos switch gives that back. A larger VCN diode (M9) lowers CMN but puts M18 in triode, and through VGN and M10 it pulls VCP down again. The 2 um standard nmos was drawn (DRC and LVS clean) and taken out again with the standard nmos itself, whose drive overlap could not hold both the charge at ss, -40 C and the charge at the lock point (doc/failures/pump-charge.md, attempts 23 and 24). The low-threshold nmos of 1 um gives back most of the sink's gain.

The drawn design has M6 at 6/2 um and the low-threshold switch pair of attempt 25.

## Budget of the drawn design

Each drop at OUT = 1.35 V with the source on, in mV, with the device's own vdsat where it has one (schematic DC as above, the drawn design with the nulling resistors of pump_amp). The loop gains are the least over the window and both switch states.

| corner, temperature, bias | VDD - CMP (M11, vdsat) | M12 (vdsat) | M13 | R1 | switch | source loop gain (dB) | sink loop gain (dB) | mismatch (%) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 0.75x | 110 (104) | 298 (72) | 291 | 7 | 42 | 80.3 | 83.0 | 0.088 |
| tt, -40 C, 1.0x | 122 (118) | 271 (81) | 260 | 10 | 57 | 79.6 | 82.6 | 0.138 |
| tt, -40 C, 1.25x | 134 (131) | 243 (89) | 230 | 13 | 72 | 78.8 | 82.1 | 0.172 |
| tt, 125 C, 0.75x | 209 (141) | 185 (103) | 177 | 8 | 55 | 76.0 | 78.6 | 0.058 |
| tt, 125 C, 1.0x | 214 (160) | 161 (114) | 150 | 11 | 75 | 75.1 | 77.2 | 0.047 |
| tt, 125 C, 1.25x | 222 (177) | 133 (126) | 119 | 14 | 94 | 73.5 | 72.8 | 0.031 |
| ss, -40 C, 0.75x | 102 (107) | 208 (74) | 200 | 9 | 49 | 79.6 | 83.2 | 0.574 |
| ss, -40 C, 1.0x | 114 (122) | 179 (84) | 167 | 12 | 67 | 78.6 | 82.6 | 0.570 |
| ss, -40 C, 1.25x | 126 (135) | 149 (92) | 134 | 15 | 84 | 77.2 | 81.9 | 0.567 |
| ss, 125 C, 0.75x | 179 (144) | 118 (107) | 109 | 9 | 63 | 75.2 | 78.7 | 0.159 |
| ss, 125 C, 1.0x | 190 (163) | 85 (126) | 73 | 12 | 84 | 71.3 | 75.4 | 0.132 |
| ss, 125 C, 1.25x | 203 (180) | 50 (178) | 36 | 14 | 106 | 62.3 | 59.8 | 0.131 |
| ff, -40 C, 0.75x | 120 (101) | 384 (70) | 377 | 6 | 36 | 80.5 | 82.8 | 0.392 |
| ff, -40 C, 1.0x | 131 (115) | 359 (79) | 351 | 8 | 49 | 80.0 | 82.4 | 0.268 |
| ff, -40 C, 1.25x | 143 (128) | 334 (87) | 323 | 11 | 62 | 79.3 | 81.9 | 0.185 |
| ff, 125 C, 0.75x | 247 (139) | 244 (101) | 237 | 7 | 49 | 75.8 | 78.3 | 0.425 |
| ff, 125 C, 1.0x | 247 (157) | 226 (111) | 217 | 9 | 66 | 75.3 | 77.3 | 0.309 |
| ff, 125 C, 1.25x | 252 (173) | 204 (121) | 192 | 12 | 84 | 74.5 | 75.5 | 0.235 |

The drawn pump reads pump_mismatch as follows (`signoff run signoff/pump.toml`, extracted, largest of its three bias currents at each point, limit 1 %). It ends SIGNOFF PASS, with DRC and LVS clean and the layout fault caught by LVS.

| point | tt | ss | ff |
|---|---|---|---|
| -40 C | 0.169 | 0.403 | 0.044 |
| 125 C | 0.060 | 0.062 | 0.050 |

The same DC deck on the extracted netlists of that run (0.45, 0.9 and 1.35 V in both switch states, the loop broken at the half branches' gate fingers) gives loop gains of at least 73.6 dB at every point but ss, 125 C, 1.25 times the bias, where the source reads 64.0 dB at 1.35 V and the sink 63.8 dB at 0.45 V. The drops there at 1.35 V are 204 mV for M11, 56 and 42 mV for M12 and M13, 14 mV for R1 and 100 mV for the switch.

The attempt before this change read 0.873 % at ss, 125 C (1.25 times the bias) and 0.018 to 0.087 % elsewhere. The schematic's mismatch differs from the extraction's by up to 0.35 % (0.392 against 0.044 % at ff, -40 C, 0.75 times the bias, bench `pump` of signoff/pump.toml with `--schematic`), so the drops above are the schematic's and the mismatch row is judged on the extraction only.

## What remains

The budget does not close at ss, 125 C and 1.25 times the bias. The saturation voltages alone add to 0.43 V there (M11 0.180, M12 about 0.125 where it is saturated at 1.05 V, R1 0.014 and the switch 0.106 V), against 0.36 V, so M12 and M13 run in triode at 1.35 V (50 and 36 mV across them), and the source regulator still reads 62.3 dB there. At the cold end the mirrors sit at their vdsat (M11 102 mV against 107 mV at ss, -40 C, 0.75 times), where VCP does not follow the mirror's vdsat over temperature. The sink regulator reads 59.8 dB at 0.45 V at the hot point on the schematic, 0.2 dB short of its 60 dB, and 63.8 dB on the extraction. The regulator's own devices keep their headroom there: its common-gate input at CMP (M6 of pump_amp) has 0.73 V across it against a vdsat of 0.16 V, and its output device M9 1.21 V. The mismatch stays within 0.41 % on the extraction and 0.58 % on the schematic at every point, so the specification's 1 % holds, and the regulators' 60 dB, which ranks below it, holds on the extraction with 3.8 dB to spare and is missed by 0.2 dB at one point on the schematic.

Closing the budget needs about 0.1 V more: mirrors of roughly twice the W/L (M1, M3, M5 and M11 together, and M7 and M18 for the sink, for about 0.12 V of vdsat at 56 uA), wider half branches, and a VCP bias that tracks the mirror's vdsat over temperature (a triode-biased replica in place of the plain diode). Each is a new drawing of the mirror rows, and the switch drop cannot shrink without more channel charge at the ends of the window. None of this was tried here.
