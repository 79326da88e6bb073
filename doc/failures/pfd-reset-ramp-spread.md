# pfd reset pulse kept the gate-delay spread with a bias-current ramp

## Cause

The reset delay of the first build was three kit inverters, so tau_reset followed the transistors (0.310 ns at ff, 0.582 ns at the ss, 1.71 V, -40 C crossing with the extracted pump as load). Making the NOR that detects both outputs high a current-starved stage, its pull-up a PMOS source mirrored from the bias current, did not cut the spread by itself. With the source at 20 to 40 uA the reset pulse still ran from 0.22 to 0.41 ns over the seven corners and crossings, a ratio of 1.8 (quick deck: REF and FB from equal 50 ohm sources, extracted pump, scratch runs outside sign-off). Three parts of the path kept following the transistors:

- the flop's own reset to Q delay, 103 ps at ff and 201 ps at ss -40 C, which stayed in the pulse;
- the gate that sensed the ramp. With a slow ramp at its input, the kit NOR (and a balanced own NOR or inverter tried after it) tripped at 0.52 to 0.68 VDD depending on corner and temperature, and its delay into the flops' reset pins ran from 32 to 138 ps;
- the ramp's own capacitance, mostly junctions and the next gate, which was 1.3 times larger at ss -40 C than at ff.

## Fix

The flops no longer end the pulse. The first stage of each output driver is a NAND of Q and the detector output g, so UP and DN fall as soon as g falls, and the flops are reset from g through an and2 with PFD_EN. The ramp node carries a PMOS capacitor (1.75 x 1 um, in inversion over the whole ramp) and the detector is an inverter with a strong pull-down (2.6 um NMOS, 0.65 um PMOS), whose static trip point moves only between 0.39 and 0.43 VDD over the corners and which pulls g down hard once it trips. The ramp then follows the res_high_po current alone, 1.33 times longer at the high resistor corner than at the low one, and the transistors' part is taken out by the NAND's pull-down, which is narrow (0.8 um in series) so that the rising path is slower at slow corners by about the time the fixed gates of the reset path lose there. A pull-down of 0.42 um over-corrected (0.19 ns at ss with low resistors, where the gate ended UP before it had finished rising), 0.55 um left 0.31 to 0.48 ns, and 0.8 um with the capacitor at 1.75 um gives 0.33 to 0.45 ns on the pfd testbench (see doc/pfd.rst for the corner figures).
