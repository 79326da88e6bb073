# Bias start-up stuck at slow process and -40 C

With EN tied to a supply ramping over 50 us, the bias settled at 2.4 uA instead of 17 uA at ss and -40 C. The start-up device (M23) was connected from the PMOS gate node to the NMOS gate node of the constant-gm core. At that corner the NMOS gate only reached 0.6 V, which was not enough for M21 to pull the start-up node low, so M23 stayed on and held both gate nodes together in a second operating point.

M23 now pulls the PMOS gate node to VSS instead, so a stuck start-up drives the core harder until the NMOS gate rises and turns the start-up off. M21 was widened to 2 um and the M20 pull-up lengthened to 20 um to lower the detection threshold. The bias testbench at ss -40 C (schematic) now gives 17.7 uA from both the slow ramp and EN rising.
