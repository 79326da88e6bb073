# LDO offset sagged at the bottom of the window

## Cause

The error amplifier's nfet_01v8_lvt input pair (8 um) needed about 0.45 V of gate-source voltage at ss -40 C, so with VCTRL = 0.45 V its tail node sat at 1.7 mV and the tail device was deep in triode. The loop gain fell, and VREG - VCTRL was 17 mV below its value at VMID (DC sweep with a 2 kohm res_high_po load, schematic, ss -40 C).

## Fix

The input pair is 32 um wide and nearer weak inversion, and the tail and its diode are 8 um wide for a lower saturation voltage. The sag fell to 13.6 mV at ss -40 C in the same sweep. The tail is still short of saturation there, so the remaining margin to the 20 mV tracking row is small at the cold slow end.
