# Pump drawing after the stability change

## Cause

The buffer's output source M15 was doubled to 18 fingers of 6/1 um and both regulators' Miller capacitors were enlarged from 12 x 12 to 17 x 17 um in the schematics (see the failure note "Pump regulators and idle-node buffer ringing"). The drawing still had 9 fingers and the smaller capacitors, so LVS refused exactly these three devices.

## Fix

In pump_buffer, M15 stays one row without dummies and runs on to the right over the place of the compensation capacitor XC1. XC1 is moved down beside the output nmos M16, with its zero resistor XR1 between them, and the load capacitor XC2 stays under M15. The buffer keeps its 70.4 x 28.85 um, so the OUT and REF wiring of the top cell is unchanged. In the first extraction the metal2 bar from M16 to the buffer's output port ran under XC1's bottom plate and put 3.1 fF between REF and the buffer's node Z. The bar now steps down to the port below the capacitor, which leaves 0.5 fF.

In pump_amp, each capacitor is drawn 18.86 x 17.4 um with its bottom plate's contact strip. They are placed 20.05 um apart, the least spacing that keeps each strip 1.34 um from the other capacitor's capm. The cell grows from 33.45 x 26.0 to 39.45 x 31.0 um, to the left and downwards, because its right edge and top are fixed by the top cell. The first redraw left GN's metal2 strap short of the via onto XC1's bottom plate, which LVS reported as an extra net, and the strap was extended.

The pump is now 173.1 x 64.4 um (11138 um2, was 167.1 x 64.4 um and 10752 um2). DRC has zero errors, LVS matches 110 devices and 8 ports, and the extraction holds 1322 fF of wiring (was 1250 fF). UP, UPB, DN and DNB each run 6 um longer past the wider amplifier and carry 15.11 to 15.14 fF (was 13.97 to 13.99 fF). REF gains 8.6 fF, most of it from M15's longer drain strap beside its VDD strap and gate line.

## Figures at tt

All runs are `signoff sim` at tt with the bias block and the PFD from their schematics. The earlier drawing was extracted with its own device sizes (M15 of 9 fingers, 12 x 12 um capacitors), on commit 98071b8 with the present schematics. The redrawn column is commit 6ed486f.

| figure | schematic pump | earlier drawing | redrawn pump |
|---|---|---|---|
| charge_fc_045 (fC) | -0.071 | +0.026 | +0.035 |
| charge_fc_090 (fC) | -0.008 | +0.065 | +0.050 |
| charge_fc_135 (fC) | +0.060 | -0.052 | -0.046 |
| charge_window_fc (fC) | 0.071 at 0.45 V | 0.560 at 0.70 V | 0.593 at 0.70 V |
| pump_mismatch, -40 and 125 C (%) | | | 0.041, 0.025 |
| ringing_ua (uA) | | | 0.044 |

The row pump_charge_window (at most 0.08 fC) is met on the schematic and missed on both drawings. The drawn pump's charge rises to -0.59 fC at 0.70 V and +0.35 fC at 1.10 and 1.15 V and is small elsewhere. The same 0.70 V point run with Gear integration reads -0.598 fC, so the peak is not an artefact of the integration. Its cause was not looked into here.

The 0.044 uA of bench `settle` comes from the state with UP and DN both high at 0.45 V, where i(VOUT) flips sign at every 1 ns step of the trapezoidal integration and decays slowly. The same run with Gear integration reads a flat 2.74 nA, with 2 fA peak to peak, so the regulators and the buffer settle. The row's figure on the extracted pump is therefore set by the integration method, and it was not run at ss or ff here.

## Later change

The nulling resistors that pump_amp gained afterwards, and the longer XR1 and taller XC1 of pump_buffer, are drawn inside the same outlines, so the pump keeps 173.1 x 64.4 um. They are described in "Pump regulator and buffer compensation", section "Drawing".
