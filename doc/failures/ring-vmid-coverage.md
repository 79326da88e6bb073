# Fastest band below 937.5 MHz at the mid-window voltage at slow and typical process

The architecture's band budget asks for band 0 above 937.5 MHz, with half a band step to spare, at VMID at every corner and temperature end. The ring bench (schematic, with the LDO and clkbuf) gives band 0 at VMID as 849 MHz at tt 27 C and -40 C, 831 MHz at tt 125 C, 604 MHz at ss 125 C and 497 MHz at ss -40 C. The fast corner meets it (1232 MHz at ff -40 C, 1073 MHz at ff 125 C). The pull-up is a pfet_01v8_lvt at its minimum length of 0.35 um, and at 0.855 V and ss -40 C it runs with almost no overdrive. Without any band capacitors the ring alone reaches only about 700 MHz there (ideal-supply sizing sweep), so no cap bank size fixes it.

The specification's rows still hold. Band 0 reaches 1474 MHz or more at 1.35 V at every corner and end, band 15 stays below 437 MHz at VMID, and adjacent bands overlap by 87 % or more. At 937.5 MHz the loop locks in band 0 near VCTRL = 0.93 V at tt and near 1.05 V at ss -40 C, so the locked voltage sits above mid-window at the slow corner. Not fixed in this cut. Two ways out are an LDO gain above one (VREG = k VCTRL) or a fixed offset between VCTRL and VREG, and both change the architecture.
