# Phase-step deck started in lock

The reference phase step was first run as its own deck, started with VCTRL, the R1-C1 node and VREG at the lock point of a separate lock deck. The preset VCTRL differed from the voltage that the loop settled at by 2.7 mV (tt, schematic), which is 0.7 % of the ring's frequency. Once the PFD was enabled, that frequency error grew into a 420 ps excursion of the FB-minus-REF offset before any step was applied, so the step response could not be compared with the model's. The two decks also cost twice the simulated time, about 1160 CPU seconds each on a loaded machine.

The step now follows the lock in one deck. The loop closes with the reference 1 ns ahead, is judged for lock over 32 cycles once the model's offset from that start has stayed within 20 ps, and the reference edges move by 0.5 ns one cycle later. The step response is taken over the next 40 cycles and compared with the model's sampled stepper from its own lock point.
