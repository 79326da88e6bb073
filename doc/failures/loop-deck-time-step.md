# Loop deck's edges at a 20 ps step

## Cause

Once the pump's net charge was small, the loop bench at tt read a static phase error of -5.82 ps and a gap of 5.79 ps against the 5 ps of phase_error_agreement (`signoff sim signoff/sevtile.toml loop --corner tt`, pump with the 1.1 um drive pull-up), and its parts put -3.10 ps in the skew at the PFD's pins, where bench `pfd` reads -0.15 ps. The lock deck runs at a largest step of 20 ps, and the simulator takes that step straight across FB's edge at the PFD's pin, which is about 100 ps from 10 to 90 %.

The whole top at the lock point with FB from the divider (scripts/offset_parts.py, case `divider`, 12 judged cycles at a set lead of -6 ps, tt) read the skew at the pins as:

| deck | skew (ps) | sd over the cycles (ps) | accepted points |
|---|---|---|---|
| 20 ps largest step | -2.08 | 2.84 | 15258 |
| 5 ps largest step | -0.19 | 0.06 | 59252 |
| 20 ps, REF with a corner every 5 ps on its rising edges | -0.38 | 0.24 | 18317 |

Cubic interpolation of the 20 ps table read -2.77 ps with an sd of 2.75 ps, so the error lies in the points themselves and not in reading the crossing between them.

## Fix

Each rising edge of the deck's REF source carries a PWL corner every 5 ps from 40 ps before its 125 ps ramp to 40 ps after it (sevtile/step.py). The ramp is the same straight line, but ngspice keeps a breakpoint at every corner, so its step stays at or under 5 ps while REF and, once locked, FB cross mid-rail. In lock the two edges are within a few ps of each other, so FB's edge is resolved as well. On every edge this cost about 20 % more points in the scratch deck, where a 5 ps largest step everywhere would cost four times as many, so the decks carry the corners only where they are judged: on the last 34 cycles of the lock deck, and in the step deck from 11 cycles before the step on. Tests check the corners' spacing and that the ramp and its midpoint are unchanged.

To hold the loop bench's time, the reference step now runs on its own deck beside the lock deck, as the plan has it, started in lock from the same corrected state, so the lock deck ends with its judged cycles (sevtile/decks.py, tests/test_step_deck.py).

## Left open

In the clean-clone CI run of commit 2f6ab53 the lock deck's offset stepped from about -7 ps to -2 ps where the corners begin, two cycles before the judged ones (lock plot, tt), and the judged cycles then spread by 4.0 ps at tt where the run with corners on every edge spread by 0.73 ps. The finer steps change the ring's own phase as well as the reading of the crossing, and the loop takes several cycles to follow. The mean moved little (static phase error 1.72 ps against 1.86 ps). The corners should begin some ten cycles before the judged cycles. That was not run.
