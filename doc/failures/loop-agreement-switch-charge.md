# Phase error agreement with the low-threshold switches

The loop's static offset is the model's prediction, -(I_source - I_sink) / I_CP x tau_reset, plus whatever the block benches do not carry. With the standard steering switches the rest was small, and phase_error_agreement read 0.35, 4.34 and 3.50 ps at tt, ss and ff (clean-clone CI run of commit 940bfe2). With the low-threshold switches, the 1.5 um drive pull-up and the compensation of this build it misses its 5 ps at every corner.

## Measurement

Clean-clone CI run of commit 989df2f, bench `loop`, extracted pump, the other blocks from their schematics. The parts are those of "Parts of the loop's static offset".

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

Not found yet. The charge bench holds OUT with an ideal source and drives REF and FB coincident, while in the loop OUT is the filter (C2 of 1.1 pF beside R1 and C1) and the pump's inputs arrive about 7 ps apart. The low-threshold pmos switch (4 x 0.35 um) carries about 2.3 times the gate charge of the standard one (4 x 0.15 um), so any difference in how that charge divides between OUT and the half branch, with a capacitive OUT against an ideal one, is larger now. Neither explanation has been checked by a run.

## Not done

No attempt has been made on this row yet: the drive overlap tuned against the loop's own offset rather than the charge bench, a charge bench with the filter as OUT's load, and dummy charge on the output switches. The row stays open in signoff/pending with these figures. The standard switches meet it but leave the dead band of "Pump net charge at the ends of the output window" (1.69 fC at 0.60 V at ss, 1.71 V, -40 C), which the specification's 30 ps cannot carry.
