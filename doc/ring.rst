Ring oscillator, LDO and clock buffer
=====================================

The filter voltage VCTRL is the reference of an LDO whose output VREG supplies a three-stage inverter ring. VREG sits a fixed offset V_OS above VCTRL, so the ring runs in strong inversion over the whole window of 0.45 to 1.35 V while the gain from VCTRL to VREG stays one. A 4-bit binary bank of switched MIM loads on every stage selects one of 16 bands, and the clock buffer restores the ring's VREG swing to 1.8 V for CLK and for the divider.

LDO
---

The error amplifier compares VCTRL with a feedback node that sits V_OS below VREG. Its input pair is nfet_01v8_lvt, 32 um wide so that it works near weak inversion. With VCTRL at 0.45 V and -40 C the tail is left with 4 to 12 mV and runs in triode, but the amplifier's input error still moves by less than 5 mV over the window. The mirror load is pfet_01v8_lvt, so the pair stays in saturation with VCTRL at 1.35 V. The pass device is a pfet_01v8_lvt of 200 um at 0.35 um. The loop is compensated by pole splitting: a Miller capacitor (a 9 x 9 um MIM) in series with a nulling resistor of about 2.2 kohm runs from the pass gate to VREG, and a 10 x 10 um MIM across RO cancels the pole that RO makes at the feedback node. The crossover then follows the pass device's transconductance rather than the load's conductance, so the loop keeps its margin with the ring running and with the ring's current from an ideal sink, as before the ring starts (doc/failures/ldo-compensation.md).

The offset is an offset current through the feedback resistor RO. A reference current, the gate-source voltage of MR1 across RREF (six res_high_po units), is mirrored five times into MR5, which sinks it through RO (two units in parallel). V_OS is then a resistor ratio times a gate-source voltage, so it does not follow VDD. MR5's gate is filtered by RF (a res_high_po of 80 um) and CF (a 40 x 40 um MIM), a corner near 600 kHz, well below the loop bandwidth. The noise of the offset path reaches VREG with a gain of about 2.5 and has its own line in the jitter estimate (doc/model.rst). MR3 and MR4, the PMOS mirror of the reference, are 256 um wide at 4 um. The length keeps the mirror ratio, and with it G1, from following VDD through the drain of MR4, and the width keeps MR2's drain headroom at ss -40 C with the supply 50 mV low.

.. list-table:: LDO ports
   :header-rows: 1

   * - port
     - description
   * - VCTRL
     - reference, the loop filter voltage
   * - EN
     - enable, VREG pulled low when deasserted
   * - IB
     - bias current from the bias cell
   * - VREG
     - ring supply, VCTRL + V_OS
   * - VDD, VSS
     - supply, ground

Ring and band bank
------------------

Each stage is a pfet_01v8_lvt of 12 um at 0.35 um over an nfet_01v8_lvt of 4.5 um at 0.3 um. Every stage output carries four cap_mim_m3_1 loads of 1, 2, 4 and 8 units (a unit is 3 x 3 um, about 20 fF), each switched to ground by an nfet_01v8 driven from the 1.8 V band bit. The bottom plate of a load whose switch is off is held at the mean of its own stage node by a res_xhigh_po of 0.35 um, 136 um long for one unit (about 1 Mohm) and halved in length with each doubling of the load, so every plate settles with about the same time constant, 14 to 34 ns over the corners and temperature ends (bench ``drift``). At 300 MHz the resistor's impedance is 38 times the MIM's, so the off load stays the small series capacitance of the MIM and the switch's junction. Because the plate swings around its node's mean rather than around ground, it never falls below ground and the switch's drain junction stays reverse-biased. Without the hold the plate followed the node through the MIM, dipped to -0.39 V and was pumped through that junction for microseconds, so the ring drifted by about 2e-4 per us after every band change. With a switch on, the resistor loads its node with about VREG / 2R, 27 uA in all for band 15. Half these resistances loaded the starved ring too much at VCTRL 0.45 V at ss, -40 C, where bands 10 to 15 fell to 18 MHz. Band 0 is the fastest band. The bank ratio between band 0 and band 15 at VMID is near 5 at ss and tt and 5.0 at ff -40 C, because the devices' own load is a larger share at the fast corner. This covers the spread of band 0 at VMID, 1230 MHz at ss 125 C to 2327 MHz at ff -40 C.

Clock buffer
------------

The ring output is AC coupled through a 6 x 6 um MIM capacitor into a pfet_01v8 and nfet_01v8 inverter that is self-biased through a res_high_po feedback resistor of about 500 kohm. An inverter chain then drives CLK into 200 fF, and a separate inverter drives CLKDIV into the divider. With the offset, the ring runs at 24 MHz or more with VCTRL at 0.45 V in every band at every corner and temperature end, and the restorer passes it there.

Ring bench
----------

The bench (``python3 -m sevtile.ring``) contains the bias, the LDO, the ring, the clock buffer with its 200 fF load and the real divider. The points are dealt in turn to two ngspice sessions that run side by side, one thread each. Band and ratio bits and VCTRL are set with ``alter`` between transient runs, and each run writes CLK, FB, VREG and the supply current to a table that the Python side reads. A run is sized in ring periods from a rough fit of the tuning curve, with at least 50 steps a period and a step of at most 50 ps, because a coarser step stalls the TSPC divider in simulation. A run is long enough for a ring at half the fit's frequency, since the fit reads up to 1.8 times too fast at 1.35 V, ff, 125 C, and the long run also lets the LDO settle at the fast points. Points below 0.6 V settle for 50 ns before their cycles are counted and run for a ring at 0.7 times the fit: in the clean-clone CI run of commit 94b97a0 the 0.45 V points ran at 0.75 to 1.19 times the fit, and their frequency and VREG from 50 ns on read within 0.04 % and 0.8 mV of the end of their runs, which then settled for 120 ns and ran for half the fit. A point whose run shows fewer clock edges than it measures, or a floor point fewer than two FB edges, runs again with twice its cycles in a session of its own before it counts as stopped. A 200 fC kick starts the ring from its metastable point.

.. list-table:: Points and figures
   :header-rows: 1

   * - points
     - figure
   * - every band at 0.45 V, VMID and 1.35 V
     - lowest_mhz, highest_mhz, overlap_pct, falling_bands
   * - every band at 0.45 V, 14 ring periods with N = 8
     - floor_stopped_bands, the bands in which CLK or FB does not toggle
   * - every band at VMID (VDD / 2)
     - centring_steps, the lesser margin of band 0 above 937.5 MHz and band 15 below 500 MHz, each in its own band step
   * - bands 0, 7 and 15 from 0.45 V to VHI + 50 mV (0.68 VDD + 50 mV)
     - tracking_mv, the largest change of VREG - VCTRL from its value at VMID, and vos_v, its value at VMID in band 0
   * - band 0 at 1.35 V through the divider at N = 8 and N = 15
     - divider_errors, the divided periods that do not hold exactly N clock periods

Band drift bench
----------------

The drift bench (``python3 -m sevtile.drift``) holds the bias, the LDO at VMID, the ring and the clock buffer with its 200 fF load. The band bits come from kit buffers with 100 ps edges. The ring runs 1.1 us in band 7 and is then switched to band 8, and a second run beside it goes from band 8 to band 7. A straight line through the CLK periods from 0.3 to 2 us after the change gives the drift, the fractional change of frequency per us, and the worse of the two changes is judged. The same runs give the lowest point of every plate that the change opens and the time constant of its mean over each ring cycle.

.. list-table:: Drift bench rows, at both temperature ends of every corner
   :header-rows: 1

   * - row
     - figure
     - limit
   * - band_drift
     - drift_ppm_per_us, the larger magnitude of the two changes
     - at most 20 ppm/us
   * - plate_floor
     - plate_low_v, the lowest opened plate over the judged span
     - at least -0.1 V
   * - plate_settling
     - plate_tau_ns, the slowest opened plate's time constant
     - at most 50 ns

Results
-------

The figures below come from the ring bench on the schematic netlists at each corner's supply (1.8 V tt, 1.71 V ss, 1.89 V ff). Each was run with the corner's model header at the stated temperature, on a machine shared with other ngspice runs.

.. list-table:: Ring bench, schematic
   :header-rows: 1

   * - corner
     - V_OS (V)
     - band 0 at VMID (MHz)
     - band 15 at VMID (MHz)
     - centring (steps)
     - tracking (mV)
     - stopped bands at 0.45 V
     - divider errors
     - wall time (s)
   * - tt -40 C
     - 0.309
     - 1883
     - 322
     - 2.19
     - 23.8
     - 0
     - 0
     - 402
   * - tt 125 C
     - 0.323
     - 1502
     - 301
     - 1.97
     - 5.6
     - 0
     - 8
     - 272
   * - ss -40 C
     - 0.306
     - 1440
     - 208
     - 1.27
     - 21.4
     - 0
     - 6
     - 560
   * - ss 125 C
     - 0.318
     - 1230
     - 212
     - 1.08
     - 8.4
     - 0
     - 6
     - 328
   * - ff -40 C
     - 0.313
     - 2327
     - 468
     - 1.17
     - 20.5
     - 0
     - 0
     - 362
   * - ff 125 C
     - 0.335
     - 1795
     - 416
     - 2.92
     - 18.0
     - 0
     - 8
     - 261

K_VCO at VMID (0.9 V, tt 27 C, from VMID +-50 mV on the schematic) is 2488 MHz/V in band 0 (1699 MHz), 961 MHz/V in band 7 (555 MHz) and 541 MHz/V in band 15 (311 MHz). K_VCO / f is 1.46 to 1.74 per volt.

The clock runs and the divider counts with VCTRL at 0.45 V in every band, and the bands are centred with at least 1.08 of a band step to spare, at both temperature ends of every corner. Two rows are not met. VREG - VCTRL sags by up to 23.8 mV at the bottom of the window at -40 C (tt, ss and ff), against 20 mV, About 9 mV of it is the current of the offset sink MR5, which falls with its drain voltage, less than 5 mV is the error amplifier's input error, and the rest grows as the ring's current falls, so it is largest in band 15 (DC sweeps outside sign-off and the tt -40 C ring bench, schematic). The divider does not follow band 0 with VCTRL at 1.35 V at 125 C (2.02 to 2.51 GHz) and at ss -40 C (2.70 GHz), where it drops periods at N = 8 and N = 15. It divides correctly at 3.10 GHz at tt -40 C and 3.47 GHz at ff -40 C.

The tt -40 C run was made with the 3 x 3 um unit and the VREG average taken over its own integration span. The other five runs were made with the same circuit, and their figures were judged again from the same waveforms with that average.

These runs were made before CF grew from 20 x 20 to 40 x 40 um and MR3 and MR4 from 32 to 128 um and then to 256 um at 4 um. The ring bench was rerun after them at tt -40 C only, and read tracking_mv = 24.07, vos_v = 0.3135 V, no band stopped at 0.45 V and band centring 2.205 steps (``signoff sim``, schematic). The LDO bench read V_OS of 0.311 to 0.332 V over tt, ss and ff at -40 and 125 C after them, against 0.304 to 0.329 V before (LDO bench, schematic, ``signoff sim``), and sign-off's ring bench reruns every row on the present circuit.
