# pfd characterised against the wrong load

## Cause

The first PFD testbench loaded UP, UPB, DN and DNB with 10 fF each, while the pump hung a 4 um PMOS and a 1 um NMOS gate on each UP line and a 2 um PMOS and a 1 um NMOS gate on each DN line. The bench passed pfd_skew, but in the first transistor loop UP reached the pump 9.3 ps after DN for coincident inputs, and the static phase error read 33.4 ps at tt and 38.9 ps at ss.

## Fix

Every steering switch of the pump is now a transmission gate of a 2 um PMOS and a 1 um NMOS, and each has a half-size dummy transmission gate (1 um PMOS, 0.5 um NMOS, ends shorted) on the opposite phase. Each of the four lines then carries 3 um of PMOS and 1.5 um of NMOS gate. In the PFD testbench the PFD drives the real pump with its output held at 0.9 V, and in the charge testbench the real PFD drives the pump.

With the real PFD driving the real pump (charge testbench, tt), UP now rises 1.6 ps after DN at 0.9 V and 0.1 ps after it at 0.45 V.

| figure (PFD testbench, schematic, 2 ps step) | tt | ss | ff |
|---|---|---|---|
| skew_ps | 1.01 | 0.64 | 0.29 |
| tau_reset_ns | 0.423 | 0.569 | 0.324 |
| UP-to-DN width difference (ps) | -1.13 | -0.43 | -0.56 |
| UP rise to UPB fall (ps) | 7.36 | 5.39 | 7.33 |
| DN rise to DNB fall (ps) | 9.84 | 8.22 | 9.15 |

The complement lines still fall 5 to 10 ps after the true lines rise. The note on the pump's net charge shows that this moves the charge by only about a quarter of what it is worth in time.

## Testbench step

The PFD testbench first ran with a 20 ps maximum step. A rerun of the same deck with a 2 ps step read a skew of 1.01 ps at tt where the coarse run read 4.54 ps, and 0.64 ps at ss where it read 0.85 ps. The deck now holds the step at 2 ps, which costs about 2 minutes of ngspice a corner.
