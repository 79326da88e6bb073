# VREG offset sags at the bottom of the window when cold

## Cause

With the ring as its load, VREG - VCTRL at VCTRL = 0.45 V is 21 to 24 mV below its value at VMID at -40 C (23.8 mV at tt, 21.4 mV at ss, 20.5 mV at ff, ring bench, schematic), against 20 mV. The offset rises steadily with VCTRL (0.292 to 0.310 V from 0.45 to 1.2 V at ss -40 C in a DC sweep with a 2 kohm load), and the error amplifier's tail is still short of saturation at 0.45 V when cold.

## Attempts

Widening the input pair to 32 um and the tail to 8 um cut the DC sag at ss -40 C from 17 to 13.6 mV. Lengthening the offset sink MR5 from 2 to 4 um (same W/L) only cut the DC slope from 17 to 15 mV and raised V_OS by 40 mV to 0.345 V, too close to its 0.35 V bound, so it was not kept.

## Status

Not met at -40 C. An input stage that keeps its tail in saturation at 0.45 V at every corner (for example a native or level-shifted pair) is the next step.
