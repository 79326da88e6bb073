# Band search counter too slow for FB at the slow corner

The first run of the control logic through the stock OpenROAD flow missed setup in the FB domain by 2.39 ns at the slow corner (ss, 1.60 V, -40 C, 5 % derate, FB at 3.1 ns). The trial counter was a 9-bit binary count that stopped at 511, with its Gray image taken from the incremented value. Synthesis built the increment from the kit's half adders, so the carry rippled through all nine bits, and the test for 511 was a chain of AND gates on the counter's enable.

Without the half-adder map the flow ended at -0.92 ns, and a period target for abc (ABC_CLOCK_PERIOD_IN_PS) left the netlist as it was. The structure had to change in the RTL. The count now runs in three groups of three bits. Registers flag each lower group at 7 and the whole count at its top, so a carry passes one group in a cycle, and each Gray bit toggles where the carry stops instead of being taken from the new count. The counter counts exactly as before (40,000 random gate cycles with clears against the old description in Icarus, outside the repository), and the logic bench passes. The routed block then met setup at the slow corner with 0.33 ns to spare.
