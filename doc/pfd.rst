Phase-frequency detector
========================

The PFD (cells/pfd.sch) is a tri-state detector of two kit dfrtp_1 flip-flops. REF and FB enter through identical input stages, an own inverter with a strong pull-down followed by a kit inv_2, so that both clocks see the same edge. Each flop's Q drives its output driver, which gives the true and complement lines UP and UPB (DN and DNB) to the pump, and a kit inverter that keeps the reset ramp and the phase window off Q (q_up_b, q_dn_b). The same circuit serves UP and DN, so the four lines carry equal loads inside the PFD.

.. list-table:: PFD ports
   :header-rows: 1

   * - port
     - description
   * - REF
     - reference, through 50 ohm with 100 ps edges
   * - FB
     - feedback from the divider's PFD buffer
   * - PFD_EN
     - low holds both flops in reset, so UP and DN stay low, and clears PHE
   * - IB
     - bias current (IBPFD of the bias cell, 20 uA sunk from the PFD)
   * - UP, UPB, DN, DNB
     - pump switch lines
   * - PHE
     - phase-window flag, to the logic
   * - VDD, VSS
     - supply, ground

Reset
-----

When both flops are set, q_up_b and q_dn_b are both low and the two series switches MB2 and MB3 connect the node both to MB1, a 40 uA source mirrored from IB by the diode MB0. The source charges the PMOS capacitor MB6 and the detector's gates, so both rises as a ramp. The detector (MB7, MB8) has a strong pull-down, so it trips near 0.4 VDD at every corner, and its output g falls fast. g is an input of the first stage of both output drivers, a NAND of Q and g, so UP and DN fall together as soon as g falls. g also resets both flops through an and2 with PFD_EN. Once a flop has reset, its q_b rises, MB4 or MB5 clears the ramp, g rises and the flops are released.

The ramp time is a capacitance times a voltage over the bias current. The bias forces VDD/2 across res_high_po, so the ramp follows the resistor corner and not the transistors: it is about 1.33 times longer with high resistors than with low ones. The gates of the path (the isolating inverter, the detector and the NAND's pull-up) are still slower at slow corners. Their part is taken out by the rising path: the NAND's pull-down is narrow (two 0.8 um NMOS in series), so UP and DN rise later after Q at slow corners by about the delay that the falling path loses there. Both edges of the pulse pass the same drivers after the NAND, so the rest of the output chain cancels. UPB's inverter MU3 is sized for the NAND's slow falling edge, so on the testbench UPB falls within 13 ps of UP's rise at tt, ss and ff (DNB and DN likewise). doc/failures/pfd-reset-ramp-spread.md gives the designs that were tried first.

Phase window flag
-----------------

PHE is high for a reference cycle in which one of UP and DN rose more than T_w before the other, whichever led. It detects the lead, not the pulse width. Two samplers, kit dfrtp_1 flops held in reset while PFD_EN is low, do the work:

- xW8 is clocked by UP delayed by T_w and samples q_dn_b, so it stores 1 when DN had not yet risen T_w after UP rose.
- xW18 is clocked by DN delayed by T_w and samples q_up_b, the reverse.

PHE is the OR of the two. The delay is a second ramp of the same kind as the reset's (MW1 to MW6, a 40 uA source into a 1.1 x 1 um PMOS capacitor and a detector with a strong pull-down), driven from q_up_b (q_dn_b), so T_w follows the same resistor and not the transistors. Each sampler is clocked once in every cycle, by its own side's rising edge, since both UP and DN rise in every cycle of a running PFD. PHE therefore takes that cycle's value within about 1.5 ns after the later of its REF and FB edges (1.27 ns at ss, 1.71 V, -40 C, 0.92 ns at tt, for the flag clearing after coincident edges), and it holds that value until the same point of the next cycle. A register clocked by the rising edge of REF reads the previous cycle's flag. While PFD_EN is low PHE is low.

T_w must exceed the locked lead (static phase error, a handover's 25 ps and jitter peaks) and stay at most 0.3 ns. The sampled level q_b returns high only after the reset has ended both pulses, so with coincident edges the samplers see the other side still high for tau_reset plus the flop's reset time, well beyond T_w, and PHE stays low. A loop that is off frequency by e moves its offset by e x 16 ns a cycle and can cross the window of 2 T_w without a flag, so over a quiet count Q of reference cycles only e below 2 T_w,max / (Q x 16 ns) escapes: 0.07 % with T_w,max = 0.27 ns and Q = 48.

Testbench
---------

Bench ``pfd`` (benches/pfd.sp) drives REF through 50 ohm with 100 ps edges and FB from the real divider at N = 15 through the analog top's 5 fF wire to the PFD, with the extracted pump as load, its output held at 0.9 V, and 5 fF on PHE. A first pass finds the divider's edges. The second pass, at a 2 ps step, places REF 3 ns ahead of an FB edge for the skew (REF pin to UP minus FB pin to DN) and on the next one for tau_reset, and reads PHE after the coincident edges. The flag runs then use the divider's first two rising edges, with PFD_EN raised 2 ns before the first, at a 10 ps step. Two runs check PHE low with REF 30 ps ahead of one edge and 30 ps behind the next, and high with 0.5 ns either way (phe_errors counts the failed checks, with the coincident edges of the second pass). Six more runs bisect the smallest lead at which PHE rises from 0.05 to 0.45 ns, REF ahead of the first edge for UP leading and behind the second for DN leading, to 6.25 ps. phe_window_up_ns and phe_window_dn_ns are the two thresholds (the top of each final bracket) and phe_window_ns the larger.

.. list-table:: PFD figures (schematic PFD, divider and bias, divider of commit a5f1d34). tt, ss and ff from ``signoff sim`` with the extracted pump, the four crossings from ``scripts/crossings.py --bench pfd`` with the schematic pump
   :header-rows: 1

   * - corner
     - tau_reset_ns
     - skew_ps
     - phe_window_ns (the larger of up and dn)
     - phe_errors
   * - tt, 1.8 V, 27 C
     - 0.411
     - 1.19
     - 0.238
     - 0
   * - ss, 1.71 V, 125 C, passives high
     - 0.469
     - 1.17
     - 0.269
     - 0
   * - ff, 1.89 V, -40 C, passives low
     - 0.355
     - 0.10
     - 0.213
     - 0
   * - ss, 1.71 V, -40 C, passives high
     - 0.517
     - -0.62
     - 0.263
     - 0
   * - ff, 1.71 V, 125 C, passives low
     - 0.397
     - 0.64
     - 0.219
     - 0
   * - ss, 1.71 V, 125 C, passives low
     - 0.399
     - 0.76
     - 0.213
     - 0
   * - ff, 1.89 V, -40 C, passives high
     - 0.463
     - -0.06
     - 0.269
     - 0

The divider's PFD feed is two inverters. The first has the logic feed's sizes (0.42 um NMOS, 0.84 um PMOS), so it adds no more load to the divider's mod0 node than that feed. The second drives FB through the top's 5 fF wire with a 2.5 um pull-up and a 0.42 um pull-down. Because REF's edge is 100 ps at every condition, the pull-up is sized for ss, 1.71 V, -40 C, where the feed's edge is slowest and where, of the three cases swept, the skew follows it most. FB's edge is 107 ps there and 74 to 104 ps at the other corners. The sweep and the earlier 2 um pull-up, which gave -3.84 ps at that crossing, are in the failure note on the PFD input stage following the input edge.

The pulse width depends on the load of the four lines, because the narrow NAND pull-down makes the rising path the slower one. With a light stand-in for a pump whose lines each drive one gate (a 1 um PMOS and a 1 um NMOS inverter at 0.15 um and 3 fF on each line, scratch runs), the testbench reads tau_reset from 0.370 ns (ff) to 0.515 ns (ss, 1.71 V, -40 C), T_w as above, and UPB falling 24 to 36 ps after UP rises. On such a pump MB6 and MU3 (MD3) are to be sized again. Final stages of 3.6 um PMOS and 1.3 um NMOS with a 0.65 um NAND pull-down and a 1.5 um capacitor gave nearly the same width on both loads (0.31 to 0.44 ns over the corners and crossings in a short deck), but UPB then rose 45 to 70 ps before UP fell on the present pump, so that sizing was not kept.

