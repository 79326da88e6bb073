# pfd complement lines ran ahead of the true lines

## Cause

The narrow pull-down of the output drivers' first stage (the NAND of Q and g, 0.8 um in series) gives q_up_1 and q_dn_1 a slow falling edge. The inverter into UPB (MU3, a 2 um PMOS) starts as soon as that edge falls below VDD minus the PMOS threshold, while the pass gate into UP passes the edge to an inverter that trips near mid-rail. UPB then fell 38 ps before UP rose at tt (quick deck, extracted pump), against 25 ps with the first build, and DNB the same against DN.

## Fix

MU3 and MD3 are 1.3 um. UPB now falls 1 ps after UP rises at tt, 9 ps before at ss and 6 ps after at ff, and rises 13, 37 and 5 ps before UP falls (the first build: 25, 17 and 29 ps, and 32, 53 and 14 ps).
