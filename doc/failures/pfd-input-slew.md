# pfd input stage followed the input edge

## Cause

With a kit inv_2 as the first input inverter, the delay from the pin's 50 % point grew by 0.15 to 0.18 ps for every picosecond of slower 10-90 % edge at tt. The FB buffer in the divider is an inverter, whose edge moves by about 20 % over the corners while the reference edge stays at 100 ps, so the skew would have reached about 4 ps at ss and ff.

## Fix

The first input inverter is now built from own devices with a strong pull-down (W = 4 um) and a minimum pull-up. Only rising inputs matter to the flip-flops, and the rising-input trip point then sits near mid-rail. The sensitivity fell to about 0.02 ps/ps at tt and 0.05 ps/ps at ss. The pull-up of the divider's PFD feed was then sized for a 100 ps edge at tt into this stage. It is now sized for the slowest case, as below.

## Feed edge at ss, 1.71 V, -40 C

### Cause

With a 2 um pull-up in the feed's last stage (xpfd2p in spice/divider.spice), FB reached the PFD pin with a 130 ps edge at ss, 1.71 V, -40 C and high passives, against REF's 100 ps, and pfd_skew read -3.84 ps against its limit of 2 ps. REF's edge is the same at every condition, while the inverter's edge is slowest there. The input stage also follows the edge far more at that crossing than at tt. In the sweep below the skew moved by about 0.15 ps for every picosecond of FB edge at ss, 1.71 V, -40 C, by 0.085 ps/ps at tt and by 0.045 ps/ps at ff. These exceed the sensitivities given under Fix above, and the difference was not taken apart.

### Attempts

The pull-up's width was swept with the first stage and the pull-down unchanged. Each figure comes from a scratch copy of the pfd testbench that ran only its skew and reset passes, on the schematic netlists (schematic pump), and gives pfd_skew in ps with FB's 10-90 % edge in parentheses. Two of these runs (2.6 um at tt and ff) were stopped from outside before they printed.

| xpfd2p width | ss, 1.71 V, -40 C, passives high | tt | ff |
|---|---|---|---|
| 2 um | -3.84 (130 ps) | -0.41 (103 ps) | -0.66 (90 ps) |
| 2.4 um | -1.16 (111 ps) | 0.70 (89 ps) | -0.17 (77 ps) |
| 2.5 um | -0.62 (107 ps) | 0.93 (86 ps) | -0.06 (74 ps) |
| 2.6 um | -0.11 (104 ps) | none | none |
| 3 um | 1.62 (93 ps) | 1.89 (75 ps) | 0.50 (64 ps) |
| 4 um | 4.46 (76 ps) | 3.23 (63 ps) | 1.44 (51 ps) |
| 5 um | 5.99 (68 ps) | 3.93 (57 ps) | 1.96 (45 ps) |

A stronger last stage slowed by a kit resistor in series was not tried. Such a resistor is at its high corner at this crossing, so it would slow FB's edge there together with the transistors, and the sizing alone met the row.

### Fix

The pull-up is 2.5 um, which puts FB's edge at 107 ps at ss, 1.71 V, -40 C and lets it run faster at the other corners. At tt and ff the stage follows the edge less, so the faster edge costs at most 1.2 ps there. The first stage is unchanged, so the load on the divider's mod0 node is the same. The whole pfd testbench gives the skews below (ps). The corners come from `signoff sim` of bench pfd (schematic PFD, divider and bias, extracted pump), in build/signoff-pfd-tt, -ss and -ff. The crossings come from `scripts/crossings.py --bench pfd --jobs 2` on the schematic netlists. All of these ran on the divider of commit a5f1d34. The 2 um row is from earlier runs, the corners from `signoff sim` and the crossings from `make crossings` on commit 8c928e8.

| pull-up | tt | ss | ff | ss, 1.71 V, -40 C, high | ff, 1.71 V, 125 C, low | ss, 1.71 V, 125 C, low | ff, 1.89 V, -40 C, high |
|---|---|---|---|---|---|---|---|
| 2 um | -0.15 | -0.63 | -0.50 | -3.84 | -0.32 | -1.04 | -0.65 |
| 2.5 um | 1.19 | 1.17 | 0.10 | -0.62 | 0.64 | 0.76 | -0.06 |
| FB edge with 2.5 um | 86 ps | 104 ps | 74 ps | 107 ps | 86 ps | 104 ps | 74 ps |
