# VREG offset sags at the bottom of the window when cold

## Cause

With the ring as its load, VREG - VCTRL at VCTRL = 0.45 V is 21 to 24 mV below its value at VMID at -40 C (23.8 mV at tt, 21.4 mV at ss, 20.5 mV at ff, ring bench, schematic), against 20 mV. The offset rises steadily with VCTRL (0.292 to 0.310 V from 0.45 to 1.2 V at ss -40 C in a DC sweep with a 2 kohm load).

The error amplifier's tail was taken for the cause, but a DC sweep of VCTRL from 0.45 to 1.3 V with the bench's 1.2 mA resistive load shows otherwise. At ss -40 C the offset at 0.45 V is 12.9 mV below its value at VMID. Of this, 8.6 mV is the current of MR5, which rises by 2.9 % (110.2 to 113.4 uA) as its drain, the feedback node, moves from 0.45 to 0.855 V. The amplifier's input error (FB - VCTRL) moves by 4.3 mV only, although the tail is left with 4 mV and runs in triode. tt and ff -40 C read 12.4 and 12.0 mV, with 3.2 and 2.4 mV from the amplifier. With a diode-connected nfet_01v8_lvt as load, whose current rises with VREG as the ring's does, the sag is 9.7 mV at ss -40 C and the amplifier's share 1.2 mV. These are scratch runs outside sign-off on the schematic. The ring bench reads about twice the DC sag, so the rest comes from the ring's switching load, which a DC sweep does not show.

## Attempts

Widening the input pair to 32 um and the tail to 8 um cut the DC sag at ss -40 C from 17 to 13.6 mV. Lengthening the offset sink MR5 from 2 to 4 um (same W/L) only cut the DC slope from 17 to 15 mV and raised V_OS by 40 mV to 0.345 V, too close to its 0.35 V bound, so it was not kept.

A third attempt first widened the input pair to 128 um and the tail mirror (MB3 and MB4) to 32 um. The tail at VCTRL = 0.45 V only rose to 8 to 22 mV, because the pair's gate-source voltage at -40 C is nearly the whole 0.45 V at any width, and the DC sag fell by 2.4 to 2.7 mV (to 10.0, 10.2 and 9.9 mV at tt, ss and ff). The pair's capacitance on the mirror node raised the peaking of VREG to 15 to 16 dB at -40 C, so it was not kept. No sizing of an nfet_01v8_lvt pair saturates its tail at 0.45 V when cold, and the amplifier's whole share is below 5 mV in any case.

An nfet_01v8_lvt cascode between the feedback node and MR5, with its gate on G1, was tried next. It left MR5 too little drain voltage, which cut V_OS to 0.22 to 0.28 V, and its capacitance on the feedback node raised the peaking to 3.4 to 6.8 dB at -40 C (40 to 160 um at 0.5 um). It was not kept. MR5's gate sits at about 0.78 V, so with the feedback node at 0.45 V it has too little drain headroom for a cascode.

In the same attempt MR3 and MR4 were lengthened to 4 um for the supply gain of V_OS (the failure note on V_OS following the supply). That change leaves the DC sag as it was (12.5, 13.1 and 12.1 mV at tt, ss and ff -40 C) and was kept.

## Status

After the third attempt the ring bench at tt -40 C reads tracking_mv = 24.07 against 20 mV, with vos_v = 0.3135 V, no band stopped at 0.45 V and band centring 2.205 steps (``signoff sim``, schematic, 7.5 minutes). The row stays open. Averaging VREG over the second half of each of that run's points gives a sag at 0.45 V of 10.2 mV in band 0, 15.9 mV in band 7 and 23.8 mV in band 15, so the sag grows as the ring's current falls. A DC sweep with a light load (a diode-connected nfet_01v8_lvt of 1 um at 1 um, whose current was not measured apart from the supply current of 0.37 to 0.44 mA, LDO and bias included) still reads only 11.9 to 12.4 mV at -40 C, with 2.3 to 3.8 mV from the amplifier, so about half of the sag in band 15 comes from the ring's switching current at light load. With that light load the peaking of VREG at VMID is 7.7 to 9.9 dB at -40 C against 2.0 to 2.7 dB at 1.2 mA, which the LDO bench does not see, and it is the first suspect for that part.

Two steps remain. The LDO must be stable at the ring's lightest load, for example with a minimum load current on VREG, and the offset sink must hold its current with its drain at 0.45 V. A wider MR5 and MR1 at the same ratio would lower MR5's saturation voltage, so that a cascode fits above it with the feedback node at 0.45 V.

The light-load peaking was later ended by the pole-splitting compensation of doc/failures/ldo-compensation.md. With it the ring bench at tt reads vreg_tracking 10.82 mV at -40 C and 2.99 mV at 125 C (`signoff sim signoff/sevtile.toml ring --corner tt`, schematic, on commit 0e188d5 with the new LDO), against 19.67 and 4.48 mV with the capacitor from the pass gate to VDD.
