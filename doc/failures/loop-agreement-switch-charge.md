# Phase error agreement with the low-threshold switches

The loop's static offset is the model's prediction, -(I_source - I_sink) / I_CP x tau_reset, plus whatever the block benches do not carry. With the standard steering switches the rest was small, and phase_error_agreement read 0.35, 4.34 and 3.50 ps at tt, ss and ff (clean-clone CI run of commit 940bfe2). With the low-threshold switches, the 1.5 um drive pull-up and the new compensation it missed its 5 ps at every corner, until the dummy switches of "Fix" below.

## Measurement

Clean-clone CI runs of commits 989df2f and 7bf7fa7 (equal figures), bench `loop`, extracted pump, the other blocks from their schematics. The parts are those of "Parts of the loop's static offset".

| figure | tt | ss | ff |
|---|---|---|---|
| static_phase_error_ps | 6.89 | 8.19 | 7.27 |
| predicted_phase_error_ps | -0.011 | 0.234 | -0.110 |
| phase_error_gap_ps | 6.88 | 8.43 | 7.16 |
| offset_pump_ps | -6.88 | -7.26 | -7.33 |
| offset_skew_ps | 0.77 | 0.52 | -0.09 |
| offset_rest_ps | -0.78 | -1.45 | 0.15 |
| pump_lead_ps | -7.66 | -8.71 | -7.18 |
| pump_own_charge_fc | +0.288 | +0.261 | +0.362 |
| icp_locked_ua | 41.8 | 35.9 | 49.4 |
| vctrl_locked_v | 0.932 | 0.878 | 0.974 |

The whole gap is the pump's part. In the loop the pump delivers no net charge only with DN rising about 7 ps before UP at its inputs, which means its own charge per pulse pair is +0.26 to +0.36 fC there. Bench `charge` reads -0.037, +0.001 and -0.111 fC at 0.90 V at tt, ss and ff in the same run, so about 0.3 fC of the loop's own charge does not appear in the block bench.

## Cause

The charge bench holds OUT with an ideal source, while in the loop OUT is the filter. A scratch copy of bench `charge` at tt (the run deck and extracted pump of the same CI run, OUT at 0.93 V, two pulse pairs judged, 2 ps step) read -0.0286 fC per pulse pair with the ideal source and +0.263 fC with OUT held instead by 1.1 pF beside 5.4 kohm and 47 pF, the filter's C2, R1 and C1, charged to 0.93 V, with the same figure on both pulse pairs. The loop's own charge at tt is +0.288 fC. So the bench's ideal source hides about 0.29 fC that a capacitive OUT sees: each pulse pair moves OUT by some millivolts through C2, which the idle node REF cannot follow within the pulse, and the channel charge that the switches share between OUT and the half branches then no longer cancels. The low-threshold pmos switch (4 x 0.35 um) carries about 2.3 times the gate charge of the standard one (4 x 0.15 um), which fits the larger effect now, though the standard switches were not run this way.

## Where the charge goes

Scratch copies of bench `charge` on the extraction of the same run (tt, OUT at 0.93 V, OUT held by the filter's C2, R1 and C1): while a pulse pair's output switches turn on and off, their gates' feedthrough moves OUT by 2.5 to 3.5 mV through C2. The half-branch nodes UP1, UP2, DN1 and DN2 (about 0.1 pF each) follow OUT while their switches are on, and keep the dip when the switches turn off, which leaves about 0.29 fC a pulse pair that an ideal OUT does not. The extra charge against the ideal source goes as 1/C2:

| C2 | extra charge, fC |
|---|---|
| 0.3 pF | +0.68 |
| 1.1 pF (the filter) | +0.29 |
| 4 pF | +0.09 |
| 20 pF | +0.02 |

A larger C2 is not free (it moves the filter's third pole and area), and the dip is the output switches' own gate charge, so the fix takes that charge up where it is made. The same scratch bench with the capacitive OUT also read the charge over the window larger than the ideal source did: +1.0 fC at tt, 1.35 V and +1.25 fC at ff, 125 C, 1.35 V, -0.72 fC at ff, 125 C, 0.45 V.

## Fix

Dummy switches on OUT (attempt 26 of doc/failures/pump-charge.md): for each side a low-threshold pmos and nmos with drain and source on OUT, which turn off as that side's output switches turn on and on as they turn off. They are driven from the side's idle nmos switch gate (SRN) through two small inverters, so that SRN, which sets the switches' overlap, carries one 1 um inverter's gate and nothing else. Bench `charge` now holds OUT through the filter cell, charged to the level, as the loop does, in place of the ideal source.

Variants, each scratch copies of bench `charge` with the capacitive OUT at the loop's lock points (tt 0.93 V, ss 0.878 V, ff 0.974 V), fC a pulse pair:

| variant | tt | ss | ff | other points |
|---|---|---|---|---|
| no dummies | +0.26 | | | tt 1.35 V +1.0; ff 125 C 1.35 V +1.25, 0.45 V -0.72 |
| pmos 2 um on SRP, the idle pmos switch's gate, nmos 0.5 um on SRN, the idle nmos switch's gate | -0.067 | -0.040 | -0.105 | tt 1.35 V +0.35; ff 125 C 1.35 V +0.53, 0.45 V -0.735; SRP cannot be reached beside OUT in the layout |
| pmos 2 um from one inverter of SRN, nmos 0.5 um on SRN | -0.025 | +0.031 | +0.006 | loading SRN moves the ff charge by about -0.15 fC a fF |
| two inverters from SRN, pmos 2 um, nmos 0.5 um (as drawn, schematic wiring) | -0.083 | -0.022 | -0.118 | tt 1.35 V +0.129; ff 125 C 1.35 V +0.039, 0.45 V -0.886 |
| as drawn, extracted, pmos 2 um | | | -0.201 | |
| as drawn, extracted, pmos 1.5 um | +0.010 | +0.033 | -0.125 | |
| as drawn, extracted, pmos 1.2 um | +0.061 | +0.085 | -0.068 | |

The drawn 2 um pmos read -0.087 fC at tt, 0.90 V on bench `charge` (signoff sim with the new OUT). With the skew and rest parts of the loop's offset above, 1.5 um put the estimated gap at 0.25, 1.85 and 2.6 ps at tt, ss and ff, the most even of the three widths, and was drawn. DRC and LVS clean, 126 devices, the cell's area unchanged (11138 um2); `signoff run signoff/pump.toml` ends SIGNOFF PASS with pump_mismatch at most 0.403 % and the layout fault caught.

## Result

Bench `loop` on the drawn pump with the dummies, commit 8cc0c50 (`signoff sim signoff/sevtile.toml loop --corner C`, extracted pump, the other blocks from their schematics):

| figure | tt | ss | ff |
|---|---|---|---|
| static_phase_error_ps | 0.35 | 2.23 | 0.24 |
| phase_error_agreement, ps | 0.33 | 2.47 | 0.34 |
| pump_lead_ps | -1.15 | -2.71 | 0.22 |
| pump_net_charge_fc | -0.027 | -0.054 | -0.017 |
| vctrl_locked_v | 0.932 | 0.878 | 0.974 |

phase_error_agreement is met at all three corners, against 6.88 to 8.43 ps before. Bench `charge` with the filter on OUT now reads at 0.90 V +0.005, +0.045 and -0.136 fC at tt, ss (125 C) and ff (-40 C); at ff the window is not monotonic near the lock point (-0.071 fC at 0.80 V, -0.160 fC at 0.95 V, +0.109 fC at 1.10 V), and the loop there reads -0.017 fC. The charge over the window is in doc/failures/pump-charge.md, attempt 26.
