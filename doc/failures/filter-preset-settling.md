# Preset settling after the filter was resized

## Cause

The ring bench measured an oscillator gain of 2.5 GHz/V at 937.5 MHz (tt), well above the 1.5 GHz/V that the first filter was sized for, so R1 was cut to 3.2 kohm and C1 raised to 85 pF to keep the bandwidth near 3.5 MHz with the zero at a sixth of it. The preset path then had to charge 85 pF through the switched VMID divider and the R1-C1 preset gates, and the filter bench read 283 ns at tt and 401 ns at ss (from C1 and VCTRL at 0 V to within 5 mV of VMID), against the 300 ns that the relock budget gives the preset.

## Fix

The divider resistors were shortened from 4.1 to 1.5 um and their switches widened in proportion, and the R1-C1 preset gates were widened by half, keeping their 0.3 um length for leakage at 125 C. The filter bench then reads 232 ns at ss, 162 ns at tt and 109 ns at ff (schematic, `scripts/run_deck.sh CORNER benches/filter.sp`). The divider draws about 2 mA, but only while PRESET is high.
