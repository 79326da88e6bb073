# Pump mismatch spread over the fixed-seed samples

## Cause

The clean-clone sign-off run read these 20 mismatch samples of the pump testbench (extracted pump, tt), in %: 1.69 1.84 7.09 2.08 2.57 1.75 2.38 1.50 1.42 2.64 2.32 1.55 2.50 0.19 1.09 2.03 2.82 2.52 7.76 4.39. The pump_mismatch_spread row allows 3 %.

Samples 3 and 19 were run again alone, from the decks of a signoff sim run with their seeds. Source and sink stay flat over 0.45 to 1.35 V to within 0.01 uA (43.26 against 40.30 uA in sample 3, 40.72 against 44.00 uA in sample 19). No device leaves saturation and no node reaches a rail at any output voltage, so the outliers are plain static offsets between the two currents.

Each device's share was found from its sensitivity. A 1 mV source in series with one gate at a time, in a scratch copy of the schematic netlist, shifts that device's threshold in DC, and the change of the source minus sink current was read at 0.45, 0.9 and 1.35 V (tt, 27 C). It is the same at the three voltages. The kit's mismatch model draws a threshold shift of sigma = A / sqrt(W L) for each instance, with A = 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 (the matching constants of the combined sky130 models, where the nfet also has factors within 6 % of one in W and L). The share of a device is its sensitivity times its sigma.

| device | W/L (um) | sigma VT (mV) | sensitivity (%/mV) | share (%) |
|---|---|---|---|---|
| XM7 | 8/1 | 1.25 | 1.48 | 1.85 |
| XM3 | 24/1 | 1.20 | 1.38 | 1.65 |
| XM18 | 18/1 | 0.82 | 1.32 | 1.08 |
| XM11 | 54/1 | 0.80 | 1.21 | 0.97 |
| amplifier XM7 | 2/1 | 2.80 | 0.17 | 0.47 |
| amplifier XM2 | 6/1 | 2.39 | 0.17 | 0.40 |
| amplifier XM1 | 2/0.5 | 4.31 | 0.05 | 0.23 |
| XM8 | 8/0.5 | 1.90 | 0.06 | 0.11 |
| amplifier XM6 | 6/0.5 | 3.38 | 0.03 | 0.10 |

Every other device shares less than 0.06 %. XM1 has no share, because it sets both currents. The root sum square is 2.95 %, which agrees with the spread of the 20 samples. The four mirror devices run at a gm/ID of 11 to 15 per volt, near weak inversion, where only a larger gate area reduces the spread. The sink copies IB through XM3 and XM7 at 20 uA before XM18 scales it to 45 uA, so the smallest devices of the pump were in the sink's reference.

## Fix

XM3 and XM7 now carry the full 45 uA and each is the size of its partner (XM11 and XM18), so the four devices share equally. XM3 and XM11 are 18 fingers of 7.75/2 um, and XM7 and XM18 are 9 fingers of 4.75/4 um. Their cascodes XM4 and XM8 grow with them. The sink's reference branch draws 25.6 uA more, which adds 46 uW at tt (pump and bias supply 353.7 against 379.0 uA, schematic, OUT at 0.9 V).

IB and VGN also bias the L = 1 current sources of the two amplifiers and of XM5 and XM10. The first attempt drew every pump mirror at twice its length and width. IB and VGN then moved by 25 and 30 mV, the L = 1 copies ran 32 % off, and the nominal mismatch became 8.5 % (schematic, tt), so it was not kept. XM1 therefore stays the 24/1 diode of IB, and the widths of the new pairs are trimmed until IB and VGN are those of the earlier design (0.647 and 0.731 V at tt). The drain headroom of XM7 and XM18 falls from 66 to 36 mV, because the longer devices need more overdrive for the same gate voltage.

The source pair shares one row over the buffer, common-centroid to a ninth of a column (XM3 and XM11 as ABBA groups of drain columns, one dummy at each end), with XM1 and XM5 in an L = 1 row beside it. The sink pair is one interdigitated row that runs on under the buffer, with XM10 and the start-up diode at its left end, and the reference line returns above it.

## Attempts

Figures are pump.mismatch_pct of the pump testbench at tt. Sigma is the root sum square of the shares, from the sensitivities of the schematic.

| design | nominal (%) | sigma (%) | worst of 20 samples (%) |
|---|---|---|---|
| before | 0.006 (extracted) | 2.95 | 7.76 (extracted) |
| 1, every pump mirror at L = 2 | 8.5 (schematic) | 1.25 | not run |
| 2, XM7 and XM18 at 27/2 | 0.12 (extracted) | 1.26 | 4.62 (extracted) |
| 3, XM7 and XM18 at 42.75/4 | 0.17 (extracted) | 1.03 | see below |

In attempt 2, 19 samples read 2.03 % or less and sample 5 read 4.62 %. Its device currents (extracted pump, OUT at 0.9 V) split the 1.84 uA between the sink pair (XM18 1.70 % below XM7, 0.77 uA), the source pair (XM3 1.12 % below XM11, 0.51 uA) and the two amplifier current sources (0.52 uA). Each is a draw of 1.2 to 2 sigma of its own, all of one sign.

## What remains

The amplifier's current sources XM2 and XM7 share 0.39 and 0.44 % and are now the largest single terms after the source pair. They are L = 1 copies of IB and VGN, so the next step is to draw them as one and two unit fingers of the new pairs (7.75/2 and 4.75/4 um) in the amplifier cell.
