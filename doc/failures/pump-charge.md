# Pump net charge at the ends of the output window

The pump_charge testbench (schematic, pulse pairs of 0.4 ns every 16 ns) must give a net charge of at most 0.08 fC per pulse pair at 0.45, 0.9 and 1.35 V. At 1.35 V and an I_CP of 40 uA, 1.6 fC is worth about 40 ps of static phase error, which is more than the 30 ps limit.

## Cause found in the first buffer

The first idle-node buffer was a single-stage amplifier with both input pairs. A DC sweep of the idle pump (schematic, tt, 27 C) put the idle node 5.3 mV above OUT at 0.45 V, 1.9 mV below it at 0.9 V and 18.4 mV below it at 1.35 V. The error falls by about 13 mV per volt, which is a loop gain of about 75, and it steepens above 1.25 V where the NMOS pair loses its drain headroom. The charge figures follow the error at about 65 fC per volt, because every switch change moves the branch nodes (DN1, DN2, UP1, UP2) by that error and the charge shared with OUT does not come back. An earlier version with single NMOS and PMOS switches was worse (-1.5 fC at 1.35 V), because neither NMOS switch of the sink conducted around the crossing of DN and DNB at 1.35 V. The switches are now transmission gates.

## Attempts

Figures are charge_fc_045, charge_fc_090 and charge_fc_135 in fC, from the schematic at tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

| design | tt | ss | ff |
|---|---|---|---|
| single-stage buffer | +0.468, +0.022, -1.138 | +0.482, -0.054, -1.605 | +0.473, +0.103, -0.751 |
| attempt 1 | -0.287, -0.001, -0.138 | not run | not run |
| attempt 2 | +0.213, +0.043, -0.045 | +0.155, -0.010, -0.149 | +0.209, +0.112, -0.078 |
| attempt 3 | +0.214, +0.051, -0.021 | +0.144, +0.006, -0.101 | +0.211, +0.121, -0.062 |
| ideal follower | +0.239, +0.057, -0.004 | +0.197, +0.018, -0.082 | +0.238, +0.116, -0.043 |

1. A second stage was added. The first stage keeps both input pairs and folds them 1:1 into a high-impedance node, and a class-A common-source stage with a 50 uA PMOS source drives the idle node, Miller compensated by a MIM capacitor with a res_high_po nulling resistor. The NMOS pair became standard Vt and the PMOS mirrors lvt, so the NMOS pair stays saturated at 1.35 V. The loop gain rose to 70 to 77 dB, but the unequal drain voltages of the folding mirrors left a systematic offset of -11.5 mV at 0.45 V and -2 to -3 mV elsewhere (tt).
2. Every mirror of the first stage was cascoded with the gate taken from the cascode drain, so each mirror pair sees the same drain voltage. The offset fell to between -0.4 and -0.9 mV over 0.4 to 1.4 V at every corner, and the loop gain is 84 to 93 dB.
3. The PMOS input pair was made twice as long to cut the offset from its unequal drain voltages (now -0.13 mV from 0.55 to 1.4 V and -0.47 mV at 0.45 V, tt). The class-A source went down to 45 uA and the cascode bias to 2.5 uA a branch, so the pump stays under 0.5 mW at ff.

## What remains

The buffer is no longer the limit. The last row of the table comes from a run in which an ideal voltage follower took the buffer's place, as a measurement only, and every miss of attempt 3 is within 0.06 fC of it. The rows that stay unmet are charge_fc_045 at all three corners (+0.14 to +0.21 fC), charge_fc_090 at ff (+0.121 fC) and charge_fc_135 at ss (-0.101 fC).

At 0.45 V the charge enters during the pulse, not in the settling after it. The sink's common-source node (CMN) dips by 15 mV when the current moves from DN2 to DN1, against 1.4 mV at 1.35 V, because the sink's source-coupled devices (M19 and M20 of the pump) sit at the edge of triode there. With the pump idle at 0.45 V (tt), M19 has 0.14 V across it against a vdsat of 0.141 V, since DN1 sits 100 mV below OUT after the idle switch and R2. The fix belongs to the pump core and was not tried here. Its result must then be measured again at every corner.

## With the real PFD and the new switches

The charge testbench is now driven by the real PFD, with REF and FB coincident from equal 50 ohm sources, so the pump sees the PFD's own reset pulses (about 0.42 ns at tt). The first-cut figures above came from kit inverters and are not comparable with those below.

4. The steering switches became equal transmission gates with half-size dummies, and the sink's source-coupled pair was widened for headroom at 0.45 V, as described in the note on the switching glitch. The figures below are for this design.

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| charge_fc_045 | -0.248 | -0.122 | -0.420 |
| charge_fc_090 | +0.564 | +0.500 | +0.301 |
| charge_fc_135 | -0.434 | -0.626 | -0.001 |
| mismatch_pct (pump bench) | 0.0065 | 0.479 | 0.0095 |

At ss the source falls from 34.00 to 33.85 uA at 1.35 V, which sets the mismatch there. The likely cause is the larger drop of the narrower PMOS switches, because the same pump with 4 um switches read 0.0247 % at ss.

Zero-volt sources in series with the source switch, the sink switch and each dummy at OUT (tt, scratch copy of the testbench) split the charge. The dummies pass under 0.003 fC per pulse pair. The source delivers 16.63, 17.19 and 16.88 fC at 0.45, 0.9 and 1.35 V and the sink takes 16.88, 16.63 and 17.32 fC, which is 405, 419 and 411 ps of the 41 uA current against 411, 405 and 422 ps. The UP and DN widths at their 50 % points differ by less than 2 ps at every level, so the error lies in when each switch pair actually takes the current, not in the PFD's pulses. With OUT at 0.9 V the source's branch nodes sit about 0.3 V above OUT, so its PMOS switches carry most of the current, and the sink's sit about 0.2 V below OUT, so its NMOS switches do. A likely cause, not yet shown by a run, is that near the crossing of UP and UPB (or DN and DNB) both paths of a half branch are nearly off, so the current charges the branch node and leaves by whichever path opens first, and that this happens differently in the PMOS-led source and the NMOS-led sink.

5. The complement drivers of the PFD were resized so that UPB and DNB cross UP and DN at different points (second inverter PMOS 1.0, 1.5 and 2.0 um, complement driver NMOS 0.65, 1.0 and 1.3 um, tt). Over six sizings the crossing skews moved by up to 25 ps, but the charge at each level moved by at most 0.28 fC and stayed between -0.43 and +0.74 fC. Taken out.

6. The steering transmission gates were resized in a scratch copy of the testbench (tt), with the dummies left as drawn: the source's PMOS 2 to 4 um with its NMOS 0.42 to 1 um, and the sink's PMOS 1 to 2 um with its NMOS 1 to 2 um, in four sizings. The charge moved by at most 0.2 fC and stayed between -0.45 and +0.73 fC. Taken out.

The widths above point at which device of a gate carries the current. Where the gate-source voltages make the NMOS device the stronger one (the source at 0.45 V, the sink at 0.45 and 0.9 V), the switch takes the current for 17 to 23 ps less than its gate's pulse at the 50 % points. Where the PMOS device is the stronger (the source at 0.9 and 1.35 V, the sink at 1.35 V), the switch stays within 5 ps of the pulse. The net charge then follows from which device leads in the source and in the sink at each level. This was read from the tt run only. At 1.35 V both switches are led by their PMOS devices, yet the source takes the current for 11 ps less than the sink. There the source's branch nodes (UP1, UP2) sit at 1.47 to 1.52 V during the pulse pair, while its common-source node (CMP) stays at 1.58 V, so M12 and M13 have only 0.06 to 0.11 V across them (tt, scratch run). This is the source's counterpart of the sink's headroom at 0.45 V, and it matches the fall of the source current at 1.35 V at ss.

7. To make every switch led by its PMOS device, the PMOS devices were widened in the same scratch copy (tt): the sink's PMOS to 4 and 6 um, and both PMOS devices to 4 and 6 um with NMOS devices of 0.42 to 0.5 um. With both PMOS devices at 4 or 6 um the charge at 0.45 V fell to +0.003 and +0.011 fC, but at 0.9 V it rose to +0.70 and +0.77 fC and at 1.35 V it stayed at -0.35 fC. Over the four sizings the charge at 0.9 V stayed between +0.52 and +0.77 fC, so something other than the leading device sets it there. Not kept, because 0.9 V and 1.35 V stay far outside the limit.

The charge testbench's 5 ps step was checked against a 1 ps step at tt (-0.254, +0.560 and -0.446 fC), within 0.012 fC. The rows stay unmet after seven attempts. The next step is a switch pair whose crossing keeps one path of each half branch conducting (make before break) for both the PMOS-led source and the NMOS-led sink, or a lower switch drop so that both devices of each gate conduct near the crossing.

## Figures after attempt 3

| figure | tt | ss | ff |
|---|---|---|---|
| mismatch_pct (pump bench) | 0.0069 | 0.0247 | 0.0091 |
| icp_ua | 41.03 | 34.01 | 49.58 |
| pump supply, idle at 0.9 V (mW) | 0.379 | 0.297 | 0.486 |
| buffer loop gain (dB, at 0.45 / 0.9 / 1.35 V) | 87 / 94 / 92 | 84 / 90 / 88 | 90 / 97 / 96 |
| buffer phase margin (degrees) | 75 / 63 / 62 | 71 / 62 / 65 | 75 / 61 / 62 |

## On the extracted layout

The rows were tried again with the drawn pump in the charge testbench (schematic PFD and bias, extracted pump, signoff sim at tt). The first extraction read -1.48, +0.40 and -3.32 fC at 0.45, 0.9 and 1.35 V.

8. The four switch gate lines were reordered so that each has one neighbour of the other phase, shielded on both sides and drawn to equal lengths, and CMN was moved off them into metal4: -1.53, +3.62 and -0.12 fC, with pfd_skew back at -0.63 ps.
9. The lines paired by phase and swapped between the rows: +0.88, +2.09 and +0.86 fC, but a skew of 15.1 ps, so not kept.
10. The PFD's last two stages and pass gates doubled for the lines' 20 fF: +0.52, +1.13 and -0.57 fC, kept.

The causes and the split of the extracted capacitances are in doc/failures/pump-layout-gate-lines.md. The rows stay unmet. The remaining part on the layout comes from the wiring of UP1, UP2, DN1 and DN2 between the half branches and the switch rows, about 8 fF each.

## Make before break

The charge that attempts 1 to 10 left comes from the switches breaking before they make. UP and UPB cross at mid-rail while each half-branch node sits 0.1 to 0.3 V from OUT, so near every crossing both of its switches are nearly off, the 40 uA charges the node (UP1, UP2, DN1 and DN2 jumped 0.12 to 0.27 V on the extracted pump) and leaves by whichever path opens first. The figures below are the largest magnitude of the net charge per pulse pair over the sweep of 0.45 to 1.35 V (scratch copies of the charge testbench, schematic, real PFD, one pulse pair after one of settling, which read within 0.003 fC of three after two).

11. A driver in the pump for each of UP and DN. The output switch's gates come from a NAND and a NOR of the line and the complement line delayed by three inverters, so the incoming switch turns on at once and the outgoing one about 130 ps later. The node swings fell to 30 to 40 mV and the charge to 0.53 fC (tt, at 1.35 V). With one inverter of delay it was 0.26 fC. The NAND and NOR outputs differed in pulse width by 3.3 ps (425.0 against 421.7 ps), and the PMOS-led source followed one and the NMOS-led sink the other.
12. Each switch's two gates taken from one node, through two inverters for the PMOS and through a pass gate and an inverter for the NMOS, as in the PFD's outputs. The two gates' pulse widths then agreed within 0.03 ps. The overlap, set by a skewed first inverter, has an optimum. At tt it read 0.81 fC with 140 ps of overlap, 0.35 fC with 80 ps, 0.15 to 0.27 fC with 50 ps, 0.10 to 0.12 fC with 25 ps, 0.28 fC with none and 0.80 fC with 30 ps of gap. Too long an overlap halves the switch drop for a while and moves the node, and too short a one lets it jump.
13. The ends of the window at ss (1.71 V, 125 C) were set by headroom. Where a half branch runs near triode, every change of its node voltage moves its current, and the source gained charge at 1.35 V (+0.46 fC) and the sink at 0.45 V (-0.23 fC). Wider switch PMOS devices and wider half branches (doc/failures/pump-crossing-headroom.md) brought both ends within 0.11 fC.

Larger switches (a 6 or 8 um PMOS) moved the charge at both ends by up to 1 fC in opposite directions, and removing the half-size dummies changed it by under 0.01 fC, so the dummies are gone. With the drive of attempt 12 (a 1.5/1 first inverter for about 25 ps of overlap at tt), 4 um PMOS and 1 um NMOS switches, and the half branches of attempt 13, the charge testbench reads -0.089, -0.103 and -0.105 fC at worst at tt, ss and ff (signoff sim, schematic, 100 ps input edges), against 0.08 fC. The largest half-branch node swing over a pulse pair is 39 mV at tt, most of it the drops of R1 and the switches, where it was 0.12 to 0.27 V before.

What is left has two parts. At ff and ss the sink's reference pair (M7 and M18) sits at the edge of triode and the sink regulator holds CMN 2 mV off YN, so the sink current is 0.16 % high at ff and 0.10 % low at ss, which is 0.03 to 0.05 fC over a pulse pair. At 0.45 V the sink takes more than the source at every corner (-0.07 to -0.10 fC). There the rising and the falling edge each move about 0.5 fC between source and sink (tt), and their difference remains.

## The overlap on the layout

On the drawn pump with the PFD whose reset follows the bias current, the drive of attempt 12 read 0.40 to 0.46 fC over the sweep at tt, ss and ff (clean-clone CI run of commit 999e5f4), against 0.09 to 0.10 fC on the schematic. The overlap on the layout was 20 to 35 ps between the 50 % points of the incoming and the outgoing switch's gates (tt, 0.9 V, scratch run), about the schematic's, but with the layout's wiring on the branch nodes and the gates that overlap no longer gave the least charge. Why the optimum moved was not taken apart.

14. The skewed first inverter's pull-up was swept from 1.0 to 1.5 um in copies of the extracted netlist with only that width changed (scratch runs of the charge testbench, real PFD, tt). The worst net charge over the sweep read 0.25 fC at 1.0 um (at 1.10 V), 0.124 fC at 1.1 um, 0.16 fC at 1.2 um (at 0.70 V), 0.26 fC at 1.3 um and 0.43 fC at 1.5 um. A narrower pull-up slows the first inverter's rising output and so lengthens the overlap. At 1.1 um the incoming switch's gates cross mid-rail 55 to 70 ps before the outgoing one's (tt, 0.9 V), and the node swings stay under 40 mV. The schematic and the layout now have 1.1 um, DRC and LVS clean with the cell's area unchanged, and bench `charge` on the new extraction reads:

| figure (fC) | tt | ss | ff |
|---|---|---|---|
| charge_fc_045 | -0.117 | -0.182 | -0.199 |
| charge_fc_090 | -0.015 | +0.022 | -0.018 |
| charge_fc_135 | -0.036 | +0.046 | -0.003 |
| charge_window_fc | 0.121 (1.10 V) | 0.182 (0.45 V) | 0.199 (0.45 V) |

(`signoff sim signoff/sevtile.toml charge --corner tt`, then ss and ff, extracted pump, schematic PFD and bias.) The rows at 0.9 and 1.35 V are met at every corner, and the window and the row at 0.45 V are not. The net charge is negative almost everywhere, with two minima: at 0.45 V, where the sink's half branches approach triode, and at 1.10 to 1.20 V (-0.12 to -0.17 fC), where the switch's PMOS and NMOS devices hand the current over. Moving the whole curve by a fixed charge, for instance by widening UP against DN in the PFD, would still leave 0.11 to 0.12 fC at ss and ff, because the curve spans 0.23 to 0.24 fC there.

15. To see whether the sink's headroom sets the charge at 0.45 V, the sink half branches (M19 and M20, 24 um) were set to 18 and 36 um in copies of the new extracted netlist, only the device widths changed (scratch runs as in attempt 14). At 0.45 V the charge read -0.112, -0.117 and -0.131 fC at tt and -0.172, -0.182 and -0.201 fC at ss for 18, 24 and 36 um, and the minimum at 1.10 to 1.20 V moved by under 0.02 fC. More headroom makes it worse and less helps by 0.01 fC, so the half branches' drain capacitance on DN1 and DN2, not their headroom, is the larger part there, and the width is not the lever. Not kept.

The rows pump_charge_045 and pump_charge_window stay unmet with the figures of attempt 14 (signoff/pending). The next step is to take apart, edge by edge, the charge that DN1 and DN2 share with OUT at each switch change at 0.45 V, and the handover between the switches' PMOS and NMOS devices at 1.10 to 1.20 V.

## At the crossings

The crossings (doc/crossings.rst) run the schematic pump. The charge testbench was also run at the crossings on copies of the extracted netlist, at 0.45 to 1.35 V in 0.1 V steps and at a few levels between (scratch runs, real PFD). The worst net charge per pulse pair read, for the 1.5 um and the 1.1 um pull-up:

| crossing | 1.5 um | 1.1 um |
|---|---|---|
| ss, 1.71 V, -40 C, passives high | 0.585 fC (0.60 V) | 1.74 fC (0.60 V) |
| ff, 1.71 V, 125 C, passives low | 0.61 fC (0.45 V) | 0.68 fC (0.45 V) |
| ss, 1.71 V, 125 C, passives low | 0.56 fC (0.55 V) | 0.48 fC (0.45 V) |
| ff, 1.89 V, -40 C, passives high | 0.26 fC (0.85 V) | 0.21 fC (0.45 V) |

At ss, -40 C and 1.71 V the charge has a narrow peak near OUT = 0.6 V (+0.24, +1.74 and +0.56 fC at 0.55, 0.60 and 0.65 V with 1.1 um; 1.41 and 1.09 fC at 0.60 V with 1.2 and 1.3 um). There the source's branch nodes sit near 0.85 V, where a transmission gate of standard-threshold devices at 1.71 V and -40 C conducts least: the sum of the two thresholds is close to the supply. The charge jumps by 1.9 fC at the end of the pulse, while the incoming and outgoing switches of the source both turn over slowly. A longer overlap makes the peak higher, so the 1.1 um pull-up that the sign-off corners need makes it worse there, while the three other crossings barely move.

16. The four switch NMOS devices were widened from 1 to 2 um. The schematic and the layout were changed and the layout was DRC and LVS clean, but the sweeps used a copy of the extracted netlist with only those widths changed. The peak moved from 0.60 to 0.70 V and kept its height (+1.85 fC). The worst charge at tt fell to 0.076 fC over six levels and at ss to 0.13 fC over the whole sweep, at ff it rose to 0.25 fC (-0.25 fC at 0.45 V), and ff, 1.71 V, 125 C still read 0.65 fC. Not kept, and the schematic and layout went back to 1 um.

The peak is the transmission gate's dead band and needs switches whose two devices both conduct near mid-rail at ss and -40 C, for instance the kit's low-threshold devices, with the drive's overlap set again for them. This was not tried here; attempts 17 to 19 below do it. At the peak the static phase error would be 1.74 fC over I_CP, 44 ps at 40 uA, above the specification's 30 ps, if the loop locked with VCTRL within about 50 mV of 0.6 V at ss, 1.71 V and -40 C. The 1.1 um pull-up is kept because it holds the sign-off corners within 0.20 fC where the 1.5 um one read 0.40 to 0.46 fC, and at the crossings the two differ only at this peak; the crossing stays listed in signoff/pending.

## Low-threshold steering switches (RV22)

These switches were taken out again after attempt 22, as described under "Back to the standard switches" below.

The eight steering switches became the kit's low-threshold devices: pfet_01v8_lvt, whose shortest gate is 0.35 um, and nfet_01v8_lvt at 0.15 um. All eight stay alike, so the output and idle channels of each driver see equal loads, and the design has no dummies since attempt 13. A DC sweep of one transmission gate (pmos 4 um, nmos 1 um, gates fully on, 1 mV across it, ss, 1.71 V, -40 C) shows the dead band they remove: the standard devices conduct 0.027 mS with the node at 0.8 V and 0.004 mS at 0.9 V, the low-threshold ones at least 0.168 mS over 0.2 to 1.5 V, about the standard gate's least at tt (0.119 mS at 0.9 V). With 2 um of nmos the least is 0.21 mS, with an 8 um pmos 0.25 mS. A low-threshold nmos beside a standard pmos still falls to 0.014 mS at 1.0 V, because the nmos stops near 0.85 V there, so both devices must be low-threshold.

Figures below are the worst magnitude of the net charge per pulse pair over 0.45 to 1.35 V in 0.1 V steps at tt, ss and ff, and in 0.05 V steps at ss, 1.71 V, -40 C (ss_cold), from scratch copies of the charge testbench run one level per ngspice process (they read the same figures as `signoff sim` on the same netlist: -0.117 and -0.121 fC at 0.45 and 1.10 V on the extraction of attempt 14).

17. On the schematic (tt and ss_cold) the low-threshold switches with the 1.1 um pull-up removed the peak at ss_cold (worst 0.23 to 0.8 fC, away from 0.6 V) but gave the charge a slope with OUT at tt: -0.15 fC at 0.45 V and +0.64 fC at 1.35 V with a 4 um pmos, +0.37 fC with 3 um, +1.22 fC with 6 um. A shorter overlap (1.5 and 2.0 um pull-up) steepened it (+0.99 and +0.98 fC at 1.35 V), a longer one (0.8 to 0.9 um) flattened it at tt (0.11 to 0.30 fC) but left +0.93 to +0.99 fC at 1.35 V and -0.31 fC at 0.45 V at ss. The schematic read far from the layout at ss even with the standard switches (-0.33 and +0.52 fC at 0.45 and 1.35 V against -0.18 and +0.05 fC extracted), so the sizes were set on the extraction.

18. Sizes and overlap on the layout: the switches were redrawn (attempt 19) with a 4 um and a 3 um pmos, each extracted, and the pull-up and switch widths were then changed in copies of the extracted netlist, as in attempt 14. ss_cold was run with reltol=1e-5 (see below why).

| switches (pmos / nmos, um), pull-up | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| standard 4 / 1, 1.1 (attempt 14) | 0.121 | 0.182 | 0.199 | 1.74 |
| lvt 4 / 1, 0.9 | 0.246 | 0.498 | 0.160 | |
| lvt 4 / 1, 1.1 | 0.116 | 0.233 | 0.374 | 0.277 (0.70 V) |
| lvt 4 / 1, 1.3 | 0.140 | 0.113 | 0.394 | 0.167 (1.35 V) |
| lvt 4 / 1, 1.4 | | 0.105 | 0.418 | |
| lvt 4 / 1, 1.5 | 0.148 | 0.178 | 0.288 | 0.163 (0.90 V) |
| lvt 4 / 1, 1.7 | | 0.320 | 0.228 | |
| lvt 4 / 1, 1.3, second and fourth inverters doubled | 0.127 | | 0.424 | |
| lvt 3 / 1, 0.9 | 0.271 | 0.667 | 0.157 | |
| lvt 3 / 1, 1.1 | 0.111 | 0.319 | 0.251 | 0.420 (0.75 V) |
| lvt 3 / 1, 1.3 | 0.125 | 0.104 | 0.303 | 0.224 (0.75 V, 0.55 to 1.10 V only) |
| lvt 3 / 1, 1.5 | | | 0.279 | |
| lvt 3 / 0.5, 1.1 | | | 0.270 | |
| lvt 2 / 1, 1.1 | 0.112 | 0.425 | 0.220 | 0.628 (0.75 V) |
| lvt 4 / 2, 1.1 | | | | 0.321 (0.80 V, 0.55 to 1.10 V only) |
| lvt 3 / 2, 1.1 | | | | 0.472 (0.85 V, 0.55 to 1.10 V only) |

A narrower pmos lowers the charge at ff and 1.35 V but brings back part of the dead band at ss_cold (0.42 fC with 3 um, 0.63 fC with 2 um, both near 0.75 V), and the nmos width moves neither end. No sizing held every corner within 0.2 fC: the ff end at 1.35 V and the ss end at 1.35 V move in opposite directions with the overlap. The 4 um pmos with the 1.5 um pull-up was kept, the least worst corner with ss_cold within 0.2 fC. The overlap on the drawn pump is then 23 to 36 ps between the mid-rail crossings of the incoming and the outgoing switch's gates (tt, 0.9 V, both edges, pmos and nmos gates).

19. Drawn: the switches are generated as the low-threshold devices; the two pmos switches stand back to back between the drive's channels, and their 0.35 um gates need the drive cell 0.2 um wider (27.45 um). DRC 0 and LVS match in Magic and the kit's KLayout deck, the cell's area is unchanged (11138 um2), and `signoff run signoff/pump.toml` ends SIGNOFF PASS with the layout fault still refused by LVS. Bench `charge` on this extraction (`signoff sim signoff/sevtile.toml charge --corner tt`, then ss and ff, commit ae93606, schematic PFD and bias):

| figure (fC) | tt | ss | ff |
|---|---|---|---|
| charge_fc_045 | -0.121 | -0.087 | -0.274 |
| charge_fc_090 | -0.034 | +0.004 | -0.114 |
| charge_fc_135 | +0.152 | -0.176 | +0.290 |
| charge_window_fc | 0.152 (1.35 V) | 0.176 (1.35 V) | 0.290 (1.35 V) |

The rows pump_charge_090 (at ff) and pump_charge_135 (at every corner), which the standard switches met, are now missed. At tt bench `pfd` (the pump's inputs as its load) still reads pfd_skew -0.16 ps and tau_reset 0.409 ns, the stretch rows of bench `glitch` read 48.9 and 39.0 uA and 3.98 and 4.63 fC (sink and source), bench `pump` reads a mismatch of 0.0067 % (20 samples 0.15 to 1.90 %, sigma 0.51 %) and bench `settle` 3e-9 uA of ringing. signoff/pump.toml reads pump_mismatch 0.018 to 0.087 % at five of its six points and 0.873 % at ss, 125 C with 1.25 times the bias current (limit 1 %), where the standard switches read at most 0.43 %: the 0.35 um pmos switch drops more at 1.35 V and 51 uA, so the source's half branches lose headroom there.

### At the crossings

| crossing | schematic, standard (make crossings, 8c928e8) | schematic, lvt (scripts/crossings.py --bench charge) | extracted, standard (scratch) | extracted, lvt (scratch) |
|---|---|---|---|---|
| ss_cold: ss, high passives, 1.71 V, -40 C | 2.09 fC (0.60 V) | 0.81 fC (1.35 V) | 1.74 fC (0.60 V) | 0.485 fC (1.35 V); 0.176 fC (0.95 V) where the run is settled; 0.162 fC with reltol=1e-5 |
| ff_hot: ff, low passives, 1.71 V, 125 C | 0.76 fC | 0.95 fC (1.35 V) | 0.68 fC (0.45 V) | 0.628 fC (0.45 V) |
| ss_low: ss, low passives, 1.71 V, 125 C | 0.91 fC | 0.91 fC (1.35 V) | 0.48 fC (0.45 V) | 0.212 fC (1.35 V) |
| ff_high: ff, high passives, 1.89 V, -40 C | 0.18 fC | 1.09 fC (1.35 V) | 0.21 fC (0.45 V) | 0.274 fC (0.45 V) |

The schematic columns come from scripts/crossings.py, which runs the charge bench with the crossing's header on build/cells.spice (the schematic pump, as `make crossings` does); the lvt run was `scripts/crossings.py --bench charge -o build/crossings-pump.rst`, so doc/crossings.rst was left as it was. The extracted columns are scratch runs of the same deck with the crossing's header (scripts/header.py) and the extracted pump in place of its schematic. The schematic of the lvt pump carries the slope with OUT of attempt 17 and reads 0.8 to 1.1 fC at every crossing, so the schematic crossings judge a pump that the layout does not have.

The dead band is gone: at ss_cold the extracted pump reads between -0.176 and +0.112 fC from 0.45 to 1.30 V. Its 0.485 fC at 1.35 V is not the pump's steady charge. At ss_cold alone the operating point that ngspice finds at the default tolerance is off the equilibrium at some levels, and the source regulator (CMP and GP, in pump_amp) then rings at about 31 MHz with a decay time near 200 ns: with the PFD held off, CMP swings 11 to 17 mV peak to peak over the first 50 ns and still 1.7 to 2.1 mV after 350 ns at 0.6, 1.05, 1.1 and 1.2 V (lvt switches, schematic), and not at all at 1.0 V or at any level of the three corners and the other crossings. The judged pulse pair then alternates from cycle to cycle (+0.618, -0.611, +0.277, -0.501 and +0.133 fC over five pairs at 1.05 V), and at 1.35 V on the extraction the first pair reads 71.9 fC and the next four +0.485, +0.112, +0.014 and +0.303 fC. With reltol=1e-5 or gear integration the ringing is not started and the levels read +0.114 fC (1.35 V) and -0.162 fC at worst. The same start shows in the standard pump's schematic at 0.70 V (-0.49, +0.52, -0.41 fC over three pairs), so it is older than the switches. In the lvt schematic's ss_cold run it moves the levels from 1.00 to 1.20 V (-0.32, +0.10, +0.23, +0.01, -0.25 fC); with reltol=1e-5 the same schematic reads a smooth -0.06 to +0.05 fC up to 1.00 V and then the schematic's slope, +0.744 fC at 1.35 V. The settle bench runs with gear and reltol=1e-6 at the three corners only, so no row sees it. The regulator belongs to pump_amp, outside this change.

ff_hot (-0.628 fC at 0.45 V, -0.68 fC with the standard switches) and ff_high (-0.274 fC at 0.45 V) keep the low end of the window that ff has at sign-off; the idle pump at ff_hot passes under 0.011 fC over the same 16 ns at 0.45 to 1.35 V, so it is switching charge, not leakage.

### The charge at 0.45 V, edge by edge

Each switch pair's far side was given a zero-volt source in copies of the extraction (both switches of the source's output gate, of the sink's output gate, and of each idle gate at REF), and the charge through the output gates was integrated from 17 ns to the middle of the UP (DN) pulse and from there to 33 ns. Less the source's (sink's) settled current times the time from the 50 % crossing of UP (DN) to the window's edge, each window gives how late the current follows that edge. The same copies with the half branches' gates tied off (no current at all) give the charge that the switches alone put into OUT per cycle, which was taken from each window before the timing was read. At 0.45 V:

| | tt | ss | ff |
|---|---|---|---|
| net charge | -0.120 | -0.087 | -0.274 |
| switches alone, source's output gate | -0.039 | -0.039 | -0.100 |
| switches alone, sink's output gate | -0.039 | -0.037 | -0.101 |
| source current after UP's rise / fall (ps) | 179.7 / 174.0 | 233.3 / 218.2 | 134.6 / 132.7 |
| sink current after DN's rise / fall (ps) | 178.0 / 173.3 | 232.3 / 217.4 | 134.1 / 133.5 |
| rising edge (UP and DN rise, UPB and DNB fall) | -0.067 | -0.035 | -0.025 |
| falling edge (UP and DN fall, UPB and DNB rise) | +0.028 | +0.027 | -0.038 |

(fC, and ps where marked; the rows add to the net within 0.01 fC.) Two thirds of the charge at 0.45 V at tt and ss, and three quarters at ff, is put in by the output switches themselves, with no current flowing: -0.04 fC (tt, ss) and -0.10 fC (ff) from each of the two output gates, the same in the source and the sink, so it is the on and off transitions of the gate at OUT, not the branch nodes, and it grows with the nmos device's charge at the low end. The steering part is small and sits mostly at the rising edge: at tt the source's current starts 1.7 ps after the sink's (-0.067 fC) and stops 0.7 ps after it (+0.028 fC). The same split at 1.35 V gives +0.098 fC (tt) and +0.086 and +0.112 fC (ff) from the gates alone, now of the other sign, the pmos devices' share; at ss and 1.35 V the steering dominates (the falling edge -0.321 fC, the sink's current stopping 9 ps later than the source's), the headroom of the sink's half branches at the hot corner.

So the next lever for pump_charge_045, and for the high end, is the charge that each output gate leaves in OUT over one on-and-off cycle (the split of its channel charge between OUT and the branch node at turn-on and at turn-off), not the half branches.

## Back to the standard switches

The low-threshold switches of attempts 17 to 19 end the dead band but miss pump_charge_090 at ff and pump_charge_135 at every corner, two rows that the standard switches meet. Attempts 20 to 22 looked for a switch that does both, and none was found. The switches and the drive are therefore those of attempt 14 again, with standard devices (pmos 4/0.15, nmos 1/0.15 um), a 1.1 um first pull-up and the drawing of that attempt, restored unchanged.

Figures in attempts 20 to 22 come from scratch copies of the charge testbench on extracted netlists, one level per ngspice process, with the default tolerance. Each entry gives charge_fc_045, charge_fc_090 and charge_fc_135 in fC, and where the whole window was run, its worst magnitude. A device model was changed in a copy of the extraction only where the gate length stays (the nmos), so the geometry is the drawn one. Dummies were added to copies with no wiring of their own, and pull-ups were changed as in attempt 14.

20. Mixed devices. A DC sweep of one output switch that carries 40 uA from its branch node into OUT, gates fully on (ss, 1.71 V, -40 C, kit devices alone), shows which device must conduct. With standard devices the nmos carries the current with 0.13 V of drop up to OUT = 0.55 V and then runs out. The drop jumps to 0.41 V at 0.60 V and 0.49 V at 0.65 V, where the standard pmos takes the current only with the node near 1.0 V, and that jump is the peak at 0.60 V. A low-threshold nmos moves the jump to 0.70 to 0.75 V (0.26 to 0.39 V of drop), and 2 um of it to 0.80 V (0.28 V), because the standard pmos still needs about 1.0 V on the node. A low-threshold pmos beside the standard nmos keeps the drop under 0.26 V over the whole window (the low-threshold pair under 0.18 V). So the pmos must be the low-threshold device, and the earlier remark that both devices must be low-threshold does not hold.

| switches | tt | ss | ff | ss_cold (worst) |
|---|---|---|---|---|
| standard (restored) | -0.117, -0.015, -0.036, window 0.121 | -0.182, +0.022, +0.046, window 0.182 | -0.199, -0.018, -0.003, window 0.199 | +1.685 (0.60 V), and -0.550 at 1.20 V |
| low-threshold nmos, standard pmos | not run | not run | not run | +0.932 (0.70 V), and -0.592 at 0.95 V |
| standard nmos, low-threshold pmos 4/0.35 | -0.100, -0.006, +0.154, window 0.154 | -0.089, +0.089, -0.174, window 0.174 | -0.213, -0.077, +0.294, window 0.294 | -0.222 (0.85 V) |
| low-threshold pair (attempt 19) | -0.121, -0.034, +0.152, window 0.152 | -0.087, +0.004, -0.176, window 0.176 | -0.274, -0.114, +0.290, window 0.290 | -0.176 (0.95 V) |

The standard row is bench `charge` on the restored extraction (`signoff sim signoff/sevtile.toml charge --corner tt`, then ss and ff, commit b1e76ea), the same figures as attempt 14, and its ss_cold figure a scratch run of the same extraction. With reltol=1e-5 that run reads the same (+1.686 fC at 0.60 V, -0.530 fC at 1.20 V), so both peaks are the dead band and not the regulator's start described above. The peak is narrow (+0.235 and +0.559 fC at 0.55 and 0.65 V), and the earlier scratch run under "At the crossings" read 1.74 fC on a drawing with the same cells, a difference that was not traced. The one at 1.20 V is the sink's, whose branch nodes sit below OUT. The standard nmos with the low-threshold pmos ends the dead band about as well as the pair, and at 1.35 V it reads as the pair does, because the charge there is the pmos's.

21. Cancelling the switches' own charge. With no current in the half branches (their gates tied off), the output gates at ff and 1.35 V leave +0.340 fC per cycle in OUT with the low-threshold pmos and +0.043 fC with the standard one, whose gate is 0.15 um long against 0.35 um. The charge moved at each output gate edge is 4.0 fC against 1.45 fC. Dummies, with drain and source on one net, were added for each of the eight switches, so both channels of each driver keep equal loads (low-threshold pair, 1.5 um pull-up, 0.45, 0.90 and 1.35 V):

| dummies, nmos / pmos width (um) | ff | ss |
|---|---|---|
| none | -0.274, -0.114, +0.290 | -0.087, +0.004, -0.176 |
| at OUT and REF, gate from the complementary line (classic), 0.5 / 2 | -0.244, -0.035, +0.412 | |
| at the branch node, gate from the switch's own line, 0.5 / 2 | -0.363, -0.168, +0.465 | |
| the same, pmos 2 only | -0.263, -0.119, +0.526 | |
| at the branch node, complementary line, 0.5 / 2 | -0.146, -0.310, -0.102 | |
| the same, 1 / 2 | -0.033, -0.268, -0.059 | -0.167, +0.291, +0.518 |
| the same, pmos 2 only | -0.271, -0.394, -0.133 | |
| the same, nmos 0.5 only | -0.168, -0.046, +0.323 | |
| the same, pmos 2 in the source only | -0.288, -0.285, +0.084 | |
| the same, pmos 2 in the sink only | -0.259, -0.223, +0.076 | |
| the gate loads of 1 / 2 alone, channels on the supplies | -0.153, -0.056, +0.301 | -0.003, +0.056, -0.198 |

The classic dummies cannot cancel a net charge per cycle. A device with both ends on OUT gives back each cycle what it takes, and the net comes from the output switch moving a different share of its channel charge between OUT and its branch node at turn-on than at turn-off, the difference reaching REF through the idle switch. Dummies on the branch node do move the net. With the switch's own gate line they add to it, and with the complementary line they subtract from it at ff (1 / 2 um brought 1.35 V from +0.290 to -0.059 fC and 0.45 V from -0.274 to -0.033 fC). At ss the same dummies move it the other way (+0.518 fC at 1.35 V). With their gate loads alone 1.35 V barely moves at either corner, so it is the dummies' channel charge, not the drive's timing, whose effect changes sign between ff and ss. The pmos dummy also pulls 0.90 V at ff down, to -0.394 fC with 2 um. Not kept.

The gate loads alone raised the charge at 0.45 V by 0.08 to 0.12 fC at ss and ff (last row). This was seen with the low-threshold switches only and was not tried on the standard ones.

The no-current figures above are at the default tolerance, at which the output gates' own zero-volt sources carry 0.198 fC of the 0.340 fC. With reltol=1e-5 the net reads +0.316 fC and the sources carry all of it, so the per-gate split of attempt 19 (+0.086 and +0.112 fC at ff) is low by about a third, while the nets agree within 0.03 fC.

22. The overlap was set again for the standard nmos with the low-threshold pmos, in copies of its extraction with the pull-up changed.

| pull-up (um) | tt | ss | ff |
|---|---|---|---|
| 1.1 | -0.108, -0.023, +0.020 | -0.151, -0.055, +0.080 | -0.222, -0.017, +0.371 |
| 1.3 | -0.111, -0.007, +0.129 | -0.121, +0.048, -0.044 | -0.248, -0.021, +0.385 |
| 1.5 (attempt 20) | -0.100, -0.006, +0.154 | -0.089, +0.089, -0.174 | -0.213, -0.077, +0.294 |

With the complementary dummies of 1 / 2 um on the low-threshold pair, a 1.8 um pull-up read -0.084, +0.165, +0.096 fC at ss and -0.109, -0.331, -0.395 fC at ff. At ff and 1.35 V the charge stays between +0.29 and +0.39 fC with every overlap, as it did for the pair in attempt 18 (+0.12 to +0.42 fC).

### Outcome

A low-threshold pmos is needed against the dead band (attempt 20), and with it no size, overlap or dummy held pump_charge_135 within 0.08 fC at ff without losing ss. The best low-threshold design stays that of attempt 19 (pair of 4/0.35 and 1/0.15 um, 1.5 um pull-up): pump_charge_090 -0.034, +0.004 and -0.114 fC, pump_charge_135 +0.152, -0.176 and +0.290 fC at tt, ss and ff, and 0.176 fC at worst at ss_cold on the extraction. The standard switches keep pump_charge_090 and pump_charge_135 met at every corner, and pump_charge_045 and pump_charge_window read as they did before the low-threshold switches. `signoff run signoff/pump.toml` on commit b1e76ea ends SIGNOFF PASS. DRC has no violation, LVS matches 110 devices and 8 ports, the layout fault is caught by LVS, and pump_mismatch reads 0.018 to 0.087 % at five of its six points and 0.428 % at ss, 125 C (limit 1 %).

The dead band at ss, 1.71 V, -40 C stays, and with it the crossing's charge. The charge bench with the standard pump reads as follows at the crossings. The schematic figure at ss_cold comes from `scripts/crossings.py --bench charge --crossing ss_cold` on commit b1e76ea, the others from the document Crossings (`make crossings` on commit 8c928e8), whose pump schematic is the same.

| crossing | schematic | extracted (scratch, commit b1e76ea) |
|---|---|---|
| ss_cold: ss, high passives, 1.71 V, -40 C | 2.087 fC (0.60 V), pump_charge_090 -0.082 and pump_charge_135 +0.129 fC | 1.685 fC (0.60 V) |
| ff_hot: ff, low passives, 1.71 V, 125 C | 0.762 fC | 0.689 fC (0.45 V) |
| ss_low: ss, low passives, 1.71 V, 125 C | 0.910 fC | 0.476 fC (0.45 V) |
| ff_high: ff, high passives, 1.89 V, -40 C | 0.181 fC | 0.206 fC (0.45 V) |

At the peak the static phase error would be 1.69 fC over I_CP, about 42 ps at 40 uA against the specification's 30 ps, if the loop locked with VCTRL within about 50 mV of 0.6 V at that crossing. The source regulator's start at ss_cold, described under "At the crossings" above (pump_amp rings at about 31 MHz for about 200 ns from an inexact operating point at the default tolerance, so the judged pulse pair alternates in sign at some levels, and reltol=1e-5 or gear integration does not start it), belongs to pump_amp and was left as it is.

## Low-threshold switches again (RV25)

The dead band of the standard switches is worth 42 ps of static phase error where the loop can sit at ss, 1.71 V, -40 C, against the specification's 30 ps, while the rows that the low-threshold switches missed (pump_charge_090 and pump_charge_135) are the project's own 0.08 fC. The steering switches are therefore low-threshold devices again, and a row of 0.08 fC that they miss stays open with its figure. The rows that decide the switch and the drive are the specification's: pump_charge_ends (at most 0.6 fC over the window at both temperature ends of tt, ss and ff) and phase_error_agreement, whose budget holds the charge at the lock point near 0.9 V. At ss the sign-off corner's -40 C end is the crossing ss_cold (ss, high passives, 1.71 V, -40 C).

Figures in attempts 23 to 25 are bench `charge` on the extracted pump (`signoff sim signoff/sevtile.toml charge --corner C --at temp=-40,125`, schematic PFD and bias, starting from commit 0e188d5), or scratch copies of those runs' extracted netlists with only the named widths or device models changed and only the named levels run, as in attempts 20 to 22. Each entry is the largest magnitude over the window with its level, or the figure at the named level, in fC. The pump source's headroom change (M6 at 6/2 um) runs in all three, as described in doc/failures/pump-source-headroom.md.

23. The low-threshold pmos (4/0.35 um) with the standard nmos, drawn as in attempt 19, with the 1.1 um pull-up that attempt 22 read at -0.017 to -0.055 fC at 0.90 V, and the nmos switches widened to 2 um for the sink's loop gain at 0.45 V. DRC and LVS clean. ff, -40 C: 0.353 (1.35 V). ff, 125 C: 0.879 (0.45 V, -0.636 at 0.50 V). ss, -40 C: 0.798 (0.70 V), with +0.210, +0.360, +0.798 and +0.402 fC at 0.60 to 0.75 V. A remnant of the dead band stays where the standard nmos runs out, and the long overlap of the 1.1 um pull-up raises it, as it raised the standard switches' peak (At the crossings, above). Not kept.

24. Scratch copies of the extractions of attempt 23:

| change from attempt 23 | ss, -40 C | ff, 125 C, at 0.45 / 0.50 V |
|---|---|---|
| none | 0.798 (0.70 V) | -0.879 / -0.636 |
| nmos 1 um | +0.340, +0.889, +0.465, +0.201, +0.033 at 0.55 to 0.75 V | -0.861 / -0.590 |
| pull-up 1.3 um | +0.190, +0.499, +0.199 at 0.65 to 0.75 V | |
| pull-up 1.5 um | +0.051, +0.077, +0.289, +0.069 at 0.60, 0.65, 0.70, 0.75 V; -0.116 and -0.134 at 0.80 and 0.95 V | |
| nmos 1 um, pull-up 1.5 um | | -0.740 / -0.545 |
| low-threshold nmos 1 um, pull-up 1.5 um | +0.040, +0.077, -0.001, -0.125 at 0.60, 0.70, 0.80, 0.90 V | -0.789 / -0.579 |

With the standard nmos of either width the 1.1 um pull-up leaves 0.8 to 0.9 fC at ss, -40 C, above the 0.6 fC limit, so the overlap that the agreement row asked for cannot stay. With the 1.5 um pull-up the standard nmos read +0.089 fC at 0.90 V at ss in attempt 20, 0.067 fC more than the standard switches whose loop run used 4.34 of the agreement's 5 ps, while the low-threshold pair read +0.004 fC there in attempt 19. The pair with the 1.5 um pull-up was kept. At ff, 125 C and 0.45 V the pull-up moves the charge more than the nmos does (-0.861 fC with 1.1 um and -0.740 fC with 1.5 um, standard 1 um nmos; -0.879 fC with the 2 um nmos), and every variant misses 0.6 fC there.

25. Drawn: the low-threshold pair of attempt 19 (pmos 4/0.35, nmos 1/0.15 um, all eight switches alike), the 1.5 um pull-up, the 27.45 um drive cell, and M6 at 6/2 um with the well under it joined to the cascodes'. DRC and LVS clean, the cell's area unchanged (11138 um2). Bench `charge` on this extraction with the nulling resistors of pump_amp:

| point | charge_fc_045 | charge_fc_090 | charge_fc_135 | largest over the window |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | -0.101 | -0.062 | +0.156 | 0.156 (1.35 V) |
| tt, 1.8 V, 27 C | -0.114 | -0.037 | +0.166 | 0.166 (1.35 V) |
| tt, 1.8 V, 125 C | -0.367 | -0.050 | +0.086 | 0.367 (0.45 V) |
| ss, 1.71 V, -40 C | +0.025 | -0.124 | +0.190 | 0.190 (1.35 V) |
| ss, 1.71 V, 125 C | -0.085 | +0.001 | -0.077 | 0.091 (0.70 V) |
| ff, 1.89 V, -40 C | -0.259 | -0.111 | +0.299 | 0.299 (1.35 V) |
| ff, 1.89 V, 125 C | -0.780 | -0.151 | +0.201 | 0.780 (0.45 V) |

(`signoff sim signoff/sevtile.toml charge --corner tt`, then `--corner tt --at temp=-40,125`, `--corner ss --at temp=-40,125` and `--corner ff --at temp=-40,125`, fC.) With the idle-node buffer's later compensation (its C1 and R1 changed) the same bench reads 0.781 fC at ff, 125 C (0.45 V) and 0.091 fC at ss, 125 C (0.70 V), with -0.085, +0.001 and -0.079 fC at 0.45, 0.90 and 1.35 V (the runs of `signoff run signoff/pump.toml` with the same files ended SIGNOFF PASS). At the corners' own temperatures (tt 27 C, ss 125 C, ff -40 C) pump_charge_090 is met at tt and ss and missed at ff, pump_charge_135 is met at ss only, and pump_charge_045 and pump_charge_window are missed at all three, as with every earlier low-threshold design. The branch nodes move at most 52.7, 50.5 and 66.8 mV over a pulse pair (branch_swing, tt, ss, ff). At tt on the same extraction, bench `pfd` reads pfd_skew 1.18 ps and tau_reset 0.410 ns, bench `settle` 2e-9 uA of ringing, bench `glitch` 48.7 and 38.4 uA of glitch and 3.41 and 4.06 fC of excess charge (sink and source), and bench `pump` a mismatch of 0.0028 % at 41.79 uA, with 0.015 to 1.76 % over its 20 samples (sigma 0.51 %). `signoff run signoff/pump.toml` ends SIGNOFF PASS, with pump_mismatch at most 0.403 % (ss, -40 C) and the layout fault caught by LVS (doc/failures/pump-source-headroom.md).

The row pump_charge_ends is met at five of its six points and missed at ff, 125 C (1.89 V, low passives), where the window's low end reads -0.780 fC at 0.45 V. The same drawing without the nulling resistors read 0.291 (1.35 V) and 0.785 (0.45 V) at ff, -40 and 125 C, and 0.182 (1.35 V) and 0.100 (0.70 V) at ss, -40 and 125 C. At ss, 125 C the charge at 0.90 V is +0.001 fC, against +0.022 fC for the standard switches in the run that gave phase_error_agreement 4.338 ps. The loop bench was not run here (about 24 minutes a corner). If the loop's pump charge moved with the bench's figure, the offset would move by about +0.6 ps at ss's 34 uA, towards zero, and the gap would fall to about 3.7 ps, but the offset's parts from that run do not bear the bench out closely (offset_pump_ps -3.187 ps against the bench's +0.022 fC, about -0.65 ps), so the row needs the loop bench at ss.

### The charge at ff, 125 C and 0.45 V, edge by edge

Zero-volt sources were put in series with the far side of each switch pair (the source's and the sink's output gates at OUT, their idle gates at REF) in a copy of the extraction of attempt 25 without the nulling resistors (ff, 1.89 V, 125 C, 0.45 V, scratch run), and the charge through each output gate was integrated from 17 ns to the middle of its UP (DN) pulse and from there to 33 ns. A second copy had the half branches' gates tied off (GP to VDD, GN to VSS), so that no current flows and only the switches' own charge remains.

| | source's output gate | sink's output gate |
|---|---|---|
| switches alone, first / second window | +0.513 / -0.814 | +0.522 / -0.810 |
| switches alone, over the pair | -0.301 | -0.287 |
| with current, first / second window | +1.862 / +14.074 | -0.907 / -15.805 |
| steering, first / second window (switches alone taken off) | +1.349 / +14.888 | -1.429 / -14.995 |
| settled current (uA, idle gate before the pulse) | 48.72 | 48.74 |
| current follows the rising / falling edge by (ps) | 144.5 / 133.4 | 142.9 / 135.5 |

(fC unless marked; the UP and DN pulses are 344 ps wide at their 50 % points and coincide to 0.1 ps.) With no current the pump still leaves -0.605 fC per pulse pair in OUT, -0.588 fC of it through the two output gates, and the steering adds -0.187 fC: -0.080 fC at the rising edge (the source's current starts 1.6 ps after the sink's) and -0.107 fC at the falling edge (the sink's stops 2.1 ps after the source's). The parts add to -0.79 against the net -0.785 fC. So three quarters of the miss is the output gates' own charge, three times the -0.10 fC a gate read at ff, -40 C (attempt 19, default tolerance), and the row's 0.6 fC leaves no room for it at this point. Neither dummies (attempt 21) nor the nmos width (attempt 24) cancel a net charge per cycle. The next lever is how each output gate splits its channel charge between OUT and its branch node at turn-on and at turn-off, which was not tried.

## Dummy switches, and OUT through the filter (attempt 26)

The loop's own charge at its lock point was 0.26 to 0.36 fC above bench `charge`, because the bench held OUT with an ideal source (doc/failures/loop-agreement-switch-charge.md). The bench now holds OUT through the filter cell, charged to each level, and the pump has dummy switches on OUT: per side a low-threshold 1.5/0.35 um pmos and 0.5/0.15 um nmos with drain and source on OUT, driven in opposite phase to the output switches from the idle nmos switch's gate through two small inverters.

26. Drawn as above (commit 8cc0c50), DRC and LVS clean, area unchanged. Bench `charge` with the filter on OUT (`signoff sim signoff/sevtile.toml charge --corner C`, extracted pump, schematic PFD, bias and filter):

| point | charge_fc_045 | charge_fc_090 | charge_fc_135 | largest over the window |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | -0.265 | -0.031 | +0.234 | 0.265 (0.45 V) |
| tt, 1.8 V, 27 C | -0.256 | +0.005 | +0.224 | 0.256 (0.45 V) |
| tt, 1.8 V, 125 C | -0.495 | -0.006 | +0.185 | 0.495 (0.45 V) |
| ss, 1.71 V, -40 C | -0.145 | -0.125 | +0.267 | 0.267 (1.35 V) |
| ss, 1.71 V, 125 C | -0.194 | +0.045 | +0.073 | 0.194 (0.45 V) |
| ff, 1.89 V, -40 C | -0.397 | -0.136 | +0.313 | 0.397 (0.45 V) |
| ff, 1.89 V, 125 C | -0.905 | -0.118 | +0.281 | 0.905 (0.45 V) |

Scratch copies of the same bench on the pump without dummies read +1.0 fC at tt, 1.35 V, and +1.25 and -0.72 fC at ff, 125 C, 1.35 and 0.45 V, so with a capacitive OUT the dummies take up most of the charge at the top of the window. At the bottom they do not: at ff, 125 C, 0.45 V the charge is -0.905 fC against -0.72 without them (and -0.780 fC on the ideal-OUT bench of attempt 25). The likely reason, which was not measured apart: there the pmos dummy has only 0.45 V of gate drive when on, so it holds little channel charge, while the nmos dummy has its full drive; the pair is sized for the lock point near 0.9 V, where phase_error_agreement now reads 0.33 to 2.47 ps. The window's charge is a slope in OUT that a fixed dummy cannot cancel at both ends. This point was not taken apart edge by edge again.

pump_charge_ends is met at five of its six points and missed at ff, 125 C (0.905 fC against 0.6); pump_charge_045, pump_charge_135 and pump_charge_window miss their 0.08 fC at every corner, and pump_charge_090 at ff. The rows stay open in signoff/pending with these figures. The dummies are kept, since they meet the specification's phase_error_agreement, which the pump's own rows do not outrank. In the clean-clone CI run of commit 535b136 bench `glitch` read a sink glitch of 63.5 uA against 49.0 uA before the dummies (source 38.4 uA, excess charge 3.35 and 3.95 fC against 3.40 and 4.03 fC), a printed row with no limit.

At the crossings (make crossings on the charge, PFD and pump benches, commit 8cc0c50, doc/crossings.rst) the window reads 0.267 fC at ss, 1.71 V, -40 C (1.35 V), 0.194 fC at ss, 1.71 V, 125 C (0.45 V), 0.401 fC at ff, 1.89 V, -40 C (0.45 V) and 0.756 fC at ff, 1.71 V, 125 C (0.45 V), the last against pump_charge_ends' 0.6 fC: the same low end as at ff, 125 C in sign-off.
