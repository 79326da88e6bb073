# Pump switching glitch

## Cause

In the set-up of the charge pump paper (section 4), DN was pulsed for 2 ns at 100 MHz with 100 ps edges, UP held off and OUT held at 0.9 V (schematic, tt). The sink current of the first cut peaked at 114 uA against its 41 uA level, and each pulse carried 4.1 fC more than its current times its width, where the paper reports glitches under 20 uA. The steering switches were unequal (a 4 um PMOS and a 1 um NMOS on UP, a 2 um PMOS and a 1 um NMOS on DN) and had no charge cancellation. The sink's source-coupled devices (M19 and M20, 4 um) also sat at the edge of triode with OUT at 0.45 V, so their common-source node dipped 15 mV at every switch change.

## Fix

Every steering switch is a transmission gate of a 2 um PMOS and a 1 um NMOS, with a half-size dummy transmission gate (ends shorted) on the opposite phase at OUT and at the idle node. M19 and M20 are 12 um wide, and the resistors that tie the half branches are the 1.41 um res_high_po, whose smaller drop leaves more headroom. With OUT at 0.45 V (tt) M19 now has 0.17 V across it and the common-source node moves by about 2 mV when the current changes branch.

The glitch testbench measures the set-up above for the sink and, with UP pulsed and DN held off, for the source. Its figures are printed as stretch rows.

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| sink level (uA) | 41.2 | 34.0 | 50.0 |
| sink peak above level (uA) | 21.9 | 12.1 | 39.6 |
| sink excess charge per pulse (fC) | 1.04 | 1.41 | 0.41 |
| source level (uA) | 40.9 | 33.6 | 49.4 |
| source peak above level (uA) | 11.3 | 10.0 | 15.9 |
| source excess charge per pulse (fC) | 2.61 | 2.20 | 2.19 |

The sink peak at tt and ff is still above the paper's 20 uA. The excess charge is taken against the 50 % points of the switch gate, so part of it is the delay from the gate's midpoint to the moment the current changes branch.
