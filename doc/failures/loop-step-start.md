# Phase-step deck started in lock

The reference phase step was first run as its own deck, started with VCTRL, the R1-C1 node and VREG at the lock point of a separate lock deck. The preset VCTRL differed from the voltage that the loop settled at by 2.7 mV (tt, schematic), which is 0.7 % of the ring's frequency. Once the PFD was enabled, that frequency error grew into a 420 ps excursion of the FB-minus-REF offset before any step was applied, so the step response could not be compared with the model's. The two decks also cost twice the simulated time, about 1160 CPU seconds each on a loaded machine.

The step now follows the lock in one deck. The loop closes with the reference 1 ns ahead, is judged for lock over 32 cycles once the model's offset from that start has stayed within 20 ps, and the reference edges move by 0.5 ns one cycle later. The step response is taken over the next 40 cycles and compared with the model's sampled stepper from its own lock point.

## Again as its own deck

The frequency error that spoiled the first step deck is now taken out before any deck runs: an open-loop run measures the FB period at the model's lock point, with the band plates started where they settle, and VCTRL, the R1-C1 node and VREG are moved by the error over K_VCO (doc/failures/loop-settle-tail.md, doc/failures/loop-offset-parts.md). From that corrected state the power deck already held lock from a start with REF on FB. Once the lock deck's REF edges carried 5 ps corners (doc/failures/loop-deck-time-step.md), the single deck of lock and step grew past half of the loop bench's time limit, so the step again runs on its own deck beside the lock deck, as the plan has it. It starts in lock from the corrected state with REF's 50 % crossing on the first feedback edge, holds lock for 16 cycles after the loop closes at 60 ns, and then takes the 0.5 ns step. In the first run at tt (`signoff sim signoff/sevtile.toml loop --corner tt`) its offset went from -3 ps at the close to +16 ps and back to +8 ps at the step, so the offset taken off before the step still moved by about 5 ps over the 10 cycles that the comparison averages, 1 % of the step.
