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

XM3 and XM7 now carry the full 45 uA and each is the size of its partner (XM11 and XM18), so the four devices share equally. XM3 and XM11 are 18 fingers of 7.75/2 um, and XM7 and XM18 are 9 fingers of 4.75/4 um. Their cascodes XM4 and XM8 grow with them. The sink's reference branch draws 25 uA more, so pump and bias take 378.8 against 353.7 uA at tt (schematic, sourcing into OUT at 0.9 V), 45 uW more.

IB and VGN also bias L = 1 current sources in the amplifier, in the buffer and in XM5 and XM10. The widths of the new pairs are trimmed until IB and VGN sit where the L = 1 design put them (0.647 and 0.731 V at tt), with XM1 kept as the 24/1 diode of IB, so those sources keep their currents at tt. The amplifier's XM2 and XM7 take their current out of the sink and the source, so they must follow the tails over process and temperature as well. XM2 and XM5 of the amplifier are therefore two fingers each of the source tail's unit and XM7 of the amplifier one finger of the sink tail's unit. XM10 and the amplifier's XM10 stay L = 1 devices, because their currents only bias the cascode and the second stage. The drain headroom of XM7 and XM18 falls from 66 to 36 mV at tt, because the longer devices need more overdrive for the same gate voltage.

The source pair shares one row over the buffer, common-centroid to a ninth of a column (XM3 and XM11 as A B B A groups of drain columns, one dummy at each end), with XM1 and XM5 in an L = 1 row beside it. The sink pair is one interdigitated row that runs on under the buffer, with XM10 and the start-up diode at its left end, and the reference line returns above it. The cell grew from 156.5 x 46.3 to 160.5 x 54.1 um (7243 to 8680 um2).

## Attempts

Figures are pump.mismatch_pct of the pump testbench. Sigma is the root sum square of the shares, from the sensitivities of the schematic at tt. The corner figures are the six points of signoff/pump.toml (tt, ss and ff at -40 and 125 C, extracted pump).

| design | tt nominal (%) | six points (%) | sigma (%) | worst of 20 samples at tt (%) |
|---|---|---|---|---|
| before | 0.006 | 0.018 to 0.318 | 2.95 | 7.76 |
| 1, every pump mirror at L = 2 | 8.5 (schematic) | not run | 1.25 | not run |
| 2, trimmed pairs, XM7 and XM18 at 27/2 | 0.12 | not run | 1.26 | 4.62 |
| 3, XM7 and XM18 at 42.75/4 | 0.17 | 0.64 to 2.57 | 1.05 | 2.94 |
| 4, amplifier sources from the tail units | 0.01 | 0.002 to 0.339 | 0.88 | 2.27 |

1. Every pump mirror at twice its length and width moved IB and VGN by 25 and 30 mV, so the L = 1 sources of the amplifier and buffer ran 32 % off. Not kept.
2. In attempt 2, 19 samples read 2.03 % or less and sample 5 read 4.62 %. Its device currents (extracted pump, OUT at 0.9 V) split the 1.84 uA between the sink pair (XM18 1.70 % below XM7, 0.77 uA), the source pair (XM3 1.12 % below XM11, 0.51 uA) and the amplifier's two current sources (0.52 uA). Each is a draw of 1.2 to 2.2 sigma of its own, all of one sign.
3. Attempt 3 met the 20 samples, but the amplifier's L = 1 sources XM2 and XM7 did not follow the longer tails away from tt, and the mismatch rose to 1.56 and 1.26 % at tt, 2.57 and 0.95 % at ss and 0.64 and 1.97 % at ff (-40 and 125 C), four of six points above the 1 % of pump_mismatch. Not kept.
4. With the amplifier's sources drawn from the tail units the six points read 0.036, 0.010, 0.118, 0.339, 0.012 and 0.002 % in the same order, against 0.055, 0.038, 0.144, 0.318, 0.018 and 0.042 % before. I_CP at those points is 40.5, 40.9, 35.1, 35.5, 48.1 and 48.4 uA, against 41.5, 39.5, 35.4, 33.9, 49.8 and 47.2 uA before, because the L = 2 tails follow the L = 1 diode XM1 differently over temperature.

## Result

The 20 samples of the final design read (%, extracted pump, tt, signoff sim of bench pump): 0.07 0.95 1.61 0.96 2.14 1.09 1.77 0.64 0.15 0.23 2.27 0.09 0.30 0.53 0.76 0.29 0.30 2.26 0.42 0.27. Their rms is 1.13 %, above the 0.88 % that the shares predict, and the worst leaves 0.73 % to the limit.

| device | W/L (um) | sigma VT (mV) | sensitivity (%/mV) | share (%) |
|---|---|---|---|---|
| XM3 | 139.5/2 | 0.35 | 1.52 | 0.53 |
| XM11 | 139.5/2 | 0.35 | 1.34 | 0.47 |
| XM7 | 42.75/4 | 0.25 | 1.23 | 0.31 |
| XM18 | 42.75/4 | 0.25 | 1.11 | 0.28 |
| amplifier XM1 | 2/0.5 | 4.31 | 0.05 | 0.21 |
| amplifier XM2 | 15.5/2 | 1.05 | 0.19 | 0.19 |
| amplifier XM7 | 4.75/4 | 0.79 | 0.13 | 0.10 |

## What remains

The longer rows changed the switching on the extracted pump. The earlier and the final extracted pump were both run in the charge and glitch testbenches of this commit (tt, schematic PFD, bias and inverters).

| figure (extracted pump, tt) | before | after |
|---|---|---|
| charge_fc_045 (fC) | +0.523 | -0.081 |
| charge_fc_090 (fC) | +1.131 | +0.684 |
| charge_fc_135 (fC) | -0.568 | -1.080 |
| sink excess charge (fC) | 5.88 | 7.94 |
| source excess charge (fC) | 8.04 | 8.27 |
| sink peak above level (uA) | 39.9 | 38.5 |
| source peak above level (uA) | 10.5 | 10.3 |

The PFD testbench with the final extracted pump reads a pfd_skew of -0.14 ps and a tau_reset of 0.41 ns, against -0.15 ps and 0.41 ns in the note on the drawn pump's gate lines. The schematic of the final design reads 1.02 and 2.69 fC of excess charge (sink and source), against 1.04 and 2.61 fC in the note on the switching glitch, so the rise of the sink's excess comes from the layout. Scratch copies of the extracted glitch run with groups of capacitors removed gave 1.84 and 3.75 fC without those of the four switch gate lines, 3.80 and 8.31 fC without those inside the amplifier (and of GN and GP), and no change without those of CMN and CMP or of IB, VGN and the cascode nets. The gate lines' own capacitance grew by only 3 %, so the cause is not yet found. The charge rows stay open, and charge_fc_135 is 0.5 fC further from its limit.

The largest shares are now the source pair's. L = 4 there would about halve them, as it did for the sink pair, but the row would be about 160 um long, so the next step is to fold it into two rows.
