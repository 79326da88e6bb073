# Phase error agreement with the low-threshold switches

The loop's static offset is the model's prediction, -(I_source - I_sink) / I_CP x tau_reset, plus whatever the block benches do not carry. With the standard steering switches the rest was small, and phase_error_agreement read 0.35, 4.34 and 3.50 ps at tt, ss and ff (clean-clone CI run of commit 940bfe2). With the low-threshold switches, the 1.5 um drive pull-up and the compensation of this build it misses its 5 ps at every corner.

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

## Not done

No design change has been tried on this row yet. The next steps are a charge bench that holds OUT through the filter cell rather than an ideal source, and then the drive overlap, the switch sizes or dummy charge on the output switches tuned against it. The row stays open in signoff/pending with these figures. The standard switches meet it but leave the dead band of "Pump net charge at the ends of the output window" (1.69 fC at 0.60 V at ss, 1.71 V, -40 C), which the specification's 30 ps cannot carry.
