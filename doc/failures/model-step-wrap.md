# Model's phase step lost an edge where FB locks after REF

The first clean-clone sign-off run gave model_step_error_pct of 1078 % at ss and 1364 % at ff against 2.8 % at tt, though the transistor step responses looked alike at all three corners. The model's stepper frames each reference cycle from one REF edge to the next. At tt the model locked with FB a few femtoseconds before REF, and at ss and ff a few femtoseconds after it. There, FB's phase sat just below a whole cycle at the cycle's end, so advancing it by the step crossed the wrap between two cycles and one FB edge was skipped. The stepper then answered a 0.5 ns step with a slip, and the settling count taken from the same response was wrong too.

Where the step would cross the wrap, the stepper now takes the opposite step and negates its response, which holds for a step this small because the loop is linear there, and it reads the first response at the REF edge that the moved FB edge meets first. Applied to the waveforms of that run, the comparison gives 2.8 % at tt, 4.3 % at ss and 3.7 % at ff. A model test steps both ways from the tt and ff parameter cases.
