# CI ran 62 minutes

## Cause

The clean-clone run of .ci/run took 3730 s on the CI machine, over its 60-minute bound. Two things set it. The model bench ran its block benches two at a time (the PFD bench beside the pump, LDO and ring sweeps in a row), so it took 10.6 minutes a corner, and the filter fault reruns it at three corners. The pump bench spent 70 s a sample on two DC sweeps of 93 points, each of which needed gmin stepping, and its 23 runs held back the loop bench, which sign-off starts after the ring, pump and window rows.

## Fix

The model and loop benches now run every block bench side by side, one ngspice thread each, with the three ring temperatures apart, so the PFD bench sets their time. The model bench took 5.1 minutes at tt (signoff sim with five other simulations running), with every row equal to the earlier run but jitter_n15, which moved by 0.0001 ps with the PFD's reset width. The pump bench sweeps VOUT in 30 mV steps, which land on all seven judged points, and took about 28 s a run. Its 20 samples gave the same mismatch as the 10 mV sweep to four decimals.

## Again over 60 minutes

The clean-clone run of commit 41b1d75 took 3684 s. The spec check took 2518 s and the fault runs 14 minutes after it. The loop bench (35.8 min at ss) set the spec check's time, and sign-off started it 6 minutes into the check, after the pump bench's 23 runs, because it came after the block benches in signoff/sevtile.toml. Its block benches took 8 minutes under the check's load, set by the PFD bench, whose phase-window flag runs the model does not read, and the filter fault reruns the model bench, with the same PFD bench, at three corners.

The model and loop benches now run the PFD deck only up to its flag runs (sevtile/blocks.py, tests/test_blocks_pfd.py). The loop bench was also moved to the top of signoff/sevtile.toml, but in the clean-clone run of commit 2f6ab53 sign-off still started it 6.6 minutes into the spec check, after the pump bench's runs, so the order does not set when it starts, and it was put back. At ff that copy ran 178 s where the whole deck ran 330 s (ngspice on the bench's own run.sp, the two side by side). tau_reset is the same, 0.35411 ns.

The clean-clone run of commit 2f6ab53 then took 3707 s here, again over 60 minutes: spec 2807 s, the loop bench 40.2 min at ff. The ring bench, which neither commit changed, ran 13.3 and 14.4 min in the two runs here against 10.3 min in the last CI run on record, so this machine ran 29 to 40 % slower than that one. On the loop, splitting off the step deck shortened the lock deck but added its own 0.97 us, which under the check's full load competes for the same cores, so the loop bench's CPU time grew. It stays the longest bench and over half of its 55-minute limit. Starting it earlier in the check, or merging the step back into the lock deck with the corners kept on the judged edges, are the next steps; neither was run.

## With the band plates held

Once the ring's off plates were held (doc/failures/ring-band-plates.md), the lock deck no longer waits for their drift. It is judged after the model's own settling count with no factor on it, it starts 0.5 ns from lock instead of 1 ns, the open-loop run that started the plates is gone, and the runs that tune VCTRL and find the first FB edge are 8 cycles and one reference period long. At ss the deck's offset then settles as the model has it: -7.9 ps at 830 ns, -5.3 ps at 1086 ns and -2.9 ps at the end, with the judged cycles' first half at -5.1 ps and their second at -3.3 ps (signoff sim of bench loop at ss with the first plate sizing). The lock deck took 83,000 accepted points at tt and ss and 71,000 at ff, against 145,000 at ss before, and about 1,000 to 1,080 CPU seconds each. The step deck beside it took 740 to 850 s and the power deck 270 to 380 s. The ring bench now deals its points to two sessions side by side. The clean-clone run of commit 94b97a0, run alone on this machine, took 3947 s (65.8 minutes) and 419.8 CPU minutes (user and system time of every process that .ci/run waited for, printed by it). The specification check took 2898 s, its fault runs 869 s after it, and the pump's configuration and the tests the rest. The loop bench took 37.4 minutes at tt, 36.6 at ss and 36.9 at ff: 7.2 to 7.8 minutes for its block benches, then the lock deck (936 to 978 CPU s), the step deck (742 to 811 s) and the power deck (344 to 428 s) side by side, each getting about half a core, since the check kept 14 to 17 processes runnable on 8 cores for its first 40 minutes. Sign-off ran at most eight benches at a time and started the loop bench 9.8 minutes into the check, after the ring bench and the pump bench's first runs, and the charge bench 32 to 37 minutes in (creation times of the run folders); the loop bench at tt and the charge bench at ff ended within a minute of the check's end.

So the aims of 20 minutes for the loop bench and 40 minutes for CI are not met. The second is bounded by the CPU time itself: 420 CPU minutes take at least 52 minutes on 8 cores, however the runs are ordered, and a smaller machine takes longer in proportion. Meeting it needs about a third less simulation. The largest parts are the loop bench (about 3 x 2,600 CPU s with its block benches), the ring bench at six corners, the model bench (also run again at three corners by the filter fault) and the charge bench. The next steps are the lock and power decks merged (supply currents by block in the lock deck), the model bench's block benches shared with the fault's rerun, and fewer ring points where the model does not read them; none of these was run.

## Where the CPU time goes

Each bench was then run at tt by a `signoff sim signoff/sevtile.toml BENCH --corner tt` of its own on commit 5742d59, three such commands at a time (the loop and model benches side by side at the end, on a lightly loaded machine), with the shell's `time` giving the user and system time of all its processes:

| bench | wall at tt | CPU minutes at tt | in CI |
|---|---|---|---|
| loop | 17.1 min (block benches 3.0 min) | 32.9 (lock deck 674 s, step deck 526 s, power deck 253 s) | three corners |
| ring | 5.7 min | 18.0 (both temperature ends) | three corners |
| model | 8.6 min (block benches 6.9 min, noise 1.6 min) | 15.0 | three corners, and again at three for the filter fault |
| pump | 2.5 min | 12.1 (tt and 20 mismatch samples) | once, with ss and ff |
| drift | 3.3 min | 9.5 (both temperature ends) | three corners |
| charge | 9.4 min | 8.7 | three corners |
| pfd | 4.4 min | 4.4 | three corners |
| flow | 3.7 min | 3.7 | once |
| settle, glitch, window, ldo, filter, bias | under 1.2 min each | 2.0 together | three corners |

These add to about 335 CPU minutes for the check and its faults at three corners, against 420 measured in the CI run, so the same simulations cost about a quarter more CPU time when 14 to 17 of them share the 8 cores (the lock deck took 674 s alone and 936 to 978 s in CI, on the same 77,685 points at tt). Beside one other bench, the loop bench took 17.1 minutes at tt, within its 20; it is the check's load that doubles it. Even perfectly packed, 335 CPU minutes take 42 minutes on 8 cores, so CI's 40 minutes need about a third less simulation, not another order of the benches. The loop bench is a third of the whole (about 99 CPU minutes) and the model bench with its fault rerun about 90. Steps in the order of their gain, none run yet: the power deck's split by block taken from the lock deck itself (about 13 CPU minutes), the loop bench's block benches, which repeat the model bench's pump, PFD and LDO runs at the same corner (about 26), the model bench's ring curves at the temperature ends, which repeat the ring bench's sweeps, and a shorter drift bench.

## The same figures from less simulation

Five changes take out simulation that no row needed, each checked against the figures it gave before (`signoff sim signoff/sevtile.toml BENCH --corner tt` on commits 66078b5 and 35bb13e, one to three benches at a time):

- The power deck is gone. ngspice's .probe puts a current probe on the VDD pin of each block in the lock deck, and the groups are averaged over the lock deck's own judged cycles. At tt the groups read 1.1885, 1.049, 0.12643, 0.64953 and 0.42486 mW against the power deck's 1.188, 1.049, 0.1264, 0.6499 and 0.4249 mW in the clean-clone run of commit 94b97a0, and power_gap reads -4.5e-5 %, the kit buffers on the bench's own source. The lock deck took 77,687 accepted points against 77,685 without the probes, and its static phase error read 0.38 ps.
- The model's and the loop's copy of the PFD deck runs its measured pass at a 10 ps step in place of 2 ps, since they take tau_reset alone: 0.41063 against 0.41116 ns at tt, 0.46851 against 0.46890 at ss and 0.35443 against 0.35459 at ff (ngspice on copies of the model bench's PFD deck), in 40 to 70 % of the time.
- The ring's 0.45 V points settle for 50 ns in place of 120 and run for a ring at 0.7 times the fit in place of 0.5. In the clean-clone run of commit 94b97a0 every 0.45 V point at the six corner and temperature points read within 0.04 % in frequency and 0.8 mV in VREG from 50 ns on as at the end of its run, the rings ran at 0.75 to 1.19 times the fit, and vreg_tracking, recomputed from the same tables cut to the new length, moved by at most 0.02 mV. A point whose run shows too few clock edges, or a floor point with fewer than two FB edges, runs again with twice its cycles before it counts as stopped. The ring bench at tt then wrote 322,644 table rows against 433,729 and met the same rows with the same figures (vreg_tracking 19.68 mV on commit 66078b5 and 19.67 mV with KLU, range_low 54.366 and 110.154 MHz at the two temperature ends). The model bench's ring points now run in one sweep a temperature, and its noise runs take the PFD input stages' jitter once a corner, where they ran it again for each ratio.
- The drift bench runs each temperature end as one run: 1.1 us in band 7, 2.02 us in band 8 and 2.02 us in band 7 again, each change judged over its own 0.3 to 2 us, in 5.14 us of simulated time where the two runs took 6.44 us. The change from 7 to 8 reads as before (2.4228 against 2.42276 ppm/us at tt, 125 C); the change back now starts from a ring that has run 2 us in band 8, not from the DC solution.
- Every transient deck of the check that lacked it now uses KLU. On copies of the decks the PFD deck took 121 against 148 CPU seconds with the same figures, a model ring session 57 against 62 s with frequencies within 5e-5, and the drift deck 15 % less. With KLU the drift at tt, -40 C moved from -0.88 to +0.70 ppm/us up and from -1.02 to -0.79 ppm/us down, against a limit of 20: a ring's phase carries its rounding on, so at this level the figure is the simulation's own floor. The charge bench gave the same four figures to the printed digits (-0.116705, -0.0147823, -0.036199 and 0.120992 fC at tt).

A test of 30 steps a ring period in the drift bench, in place of 50, read -12.35 ppm/us before the change at tt, -40 C, where 50 steps read -0.55, and was not kept.

The model bench's rows moved by at most 0.1 % at tt (bandwidth_n8 3.7005 against 3.7036 MHz, jitter_n8 7.2141 against 7.2184 ps), from the shorter 0.45 V runs of its ring shape. At tt, one to three benches at a time, the ring bench took 12.3 CPU minutes against 18.0, the model bench 9.8 against 15.0, the drift bench 7.4 against 9.5, the PFD bench 3.4 against 4.4 and the charge bench 7.3 against 8.7, each the user and system time of the whole signoff sim command, with sign-off's own extraction of the pump where the bench holds it.

The clean-clone run of commit 940bfe2, run alone on this machine with an empty HOME and the stock python3, took 2780 s (46.3 minutes) and 293.8 CPU minutes, against 3947 s and 419.8 CPU minutes for commit 94b97a0: the specification check 2029 s, its three fault runs 589 s after it, and the pump's configuration and the tests the rest. signoff/pump.toml ended SIGNOFF PASS and signoff/sevtile.toml SIGNOFF OPEN with the same two charge rows open (spec 47 of 49). The loop bench took 24.0, 23.7 and 24.3 minutes at tt, ss and ff, against 36.6 to 37.4: its block benches 240 to 265 s, its lock deck 747 to 792 CPU s on 71,039 to 82,950 accepted points, the step deck beside it 580 to 653 s. Sign-off started it 7.8 minutes into the check, after the six ring runs and the pump bench's 23 runs, which took 40 to 90 s each on two of the eight workers, and it ended 1.7 minutes before the check, with the charge bench, which started 24 minutes in, ending last. band_drift read at most 4.33 ppm/us (ss, -40 C), against 3.03 before: the change back from band 8 now starts from a ring that has run there 2 us, and at this level the figure follows the solver's rounding (above).

So both aims are still missed: CI by 6.3 minutes of its 40 and the loop bench by about 4 minutes of its 20. 294 CPU minutes need at least 37 minutes on 8 cores, so 40 minutes of wall time would also need the check's critical path shortened: the loop bench starts only once the pump bench's samples have passed through the two workers that the ring runs leave free, and the fault runs add 9.8 minutes after the check. The lock deck (about 770 CPU s a corner) and the step deck (about 620 s) are now 40 % of the check, and the model bench with its fault rerun about 20 %. Not run: a loop bench that needs no block benches of its own, and the pump's mismatch samples without dynamic gmin stepping at each DC point. In the CI run every DC point of a sample stepped gmin; a copy of one sample's deck (tt, sample 2), run by ngspice outside sign-off with the same compatibility mode, gave the same icp_ua and mismatch_pct (40.65510 uA, 1.203534 %) in 32 CPU s with no gmin stepping, and a larger itl2 only slowed it, so what makes sign-off's run step gmin was not found.

## The loop-gain bench and the charge at both temperature ends

Bench `loops` and the row pump_charge_ends at both temperature ends came in with the repairs of the pump, LDO and bias loops. The clean-clone run of commit 989df2f, run alone on this machine with an empty HOME and the stock python3, took 2745 s (45.8 minutes) and 301.6 CPU minutes, against 2780 s and 293.8 CPU minutes for commit 940bfe2, and its specification check took 2101 s. That run ended SIGNOFF FAIL on phase_error_agreement, which was then listed in signoff/pending, and the clean-clone run of commit 7bf7fa7 gave the same figures in 2845 s (47.4 minutes) and 305.8 CPU minutes, its check 2154 s, and ended SIGNOFF OPEN.

Bench `loops` ran six times (both temperature ends of tt, ss and ff), each 146 to 225 CPU seconds by its own count (ngspice's sessions and the bench's own process), about 17 CPU minutes in all, and at most 3.1 and 2.6 minutes of wall time in the two runs (ss, -40 C) against its 15. About half of each run is the pump's 240 AC analyses (114 of 225 s at ss, -40 C), because every `ac` solves its operating point again from gmin stepping, and the rest is the pump's and the LDO's two tightly solved operating-point sessions and the ring's load runs.

Bench `charge` ran nine times: the corner's own temperature and both ends. At ss and ff one end is the corner's own temperature, so sign-off runs the same point twice there, and two of the nine runs repeat another (ss and ss at 125 C, ff and ff at -40 C, with equal figures). Each run is one ngspice session of the 19 levels with one settling pulse pair a level, and took 442 to 594 s of wall time under the check's load in the first run (longest 9.5 minutes in the second). Where the one-run CPU cost of 7.3 minutes at tt holds, the nine runs cost about 66 CPU minutes, of which the two repeats are about 15.

Not run: the charge levels split across sessions, and the loop-gain bench's AC analyses from one stored operating point.

With OUT held through the filter cell and the dummy switches in the pump (commit 8cc0c50), one run of bench `charge` at tt took 407.6 s of user and 2.7 s of system time, run alone with one thread (the run deck and netlist of `signoff sim signoff/sevtile.toml charge --corner tt`, under /usr/bin/time), and gave the same figures as that run; the filter and the dummies did not add to the bench's cost. Under load, with the loop bench at three corners and the charge bench at nine points on 8 cores (15 ngspice processes), each charge run took about 21 minutes of wall time, against the default 30-minute limit of a run.

## With the pump's dummy switches

The clean-clone run of commit 535b136 (the pump's dummy switches, bench `charge` with OUT held through the filter), run alone on this machine with an empty HOME and the stock python3, took 3378 s (56.3 minutes) and 383.2 CPU minutes, against 2845 s and 305.8 CPU minutes for commit 7bf7fa7; its specification check took 2854 s against 2154. signoff/pump.toml ended SIGNOFF PASS and signoff/sevtile.toml SIGNOFF OPEN with the five charge rows open (spec 49 of 54). The loop bench took 35.5 to 36.3 minutes of wall time (wall_s 2130 to 2176 s), its lock deck 1088 to 1181 CPU s on the same 71,067 to 83,041 accepted points that took 610 to 645 s in the run of commit 7bf7fa7, its step deck 848 to 961 s, and its block benches 301 to 347 s of wall time against 240 to 265. The charge bench's longest run took 16.5 minutes, the model bench's 8.7, the PFD bench's 7.8, the ring bench's 7.7 and the drift bench's 7.4.

The dummies' own share was measured apart: the lock deck of that run at tt, cut to 300 ns, took 149.5 CPU s with the pump of commit 535b136 and 130.9 s with the extraction of the pump before the dummies (commit ee78bba, `signoff extract`), on 15,476 and 15,489 accepted points, each run alone with one thread. So the twelve devices add about 14 % to a loop deck, about 1.5 CPU minutes a corner, and the charge bench's run at tt took 407.6 CPU s against 7.3 minutes before (above). The rest of the rise, in every bench alike, is the machine under the check's load: the same work took about 1.2 to 1.6 times its time in the earlier runs. Two benches now run past half of their limits under CI's load, the loop bench (36.3 of 55 minutes) and the charge bench (16.5 of 30), and CI's CPU minutes stand at 383 against the 220 that the next repairs aim for; none of that was cut here.
