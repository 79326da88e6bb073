# Loop deck judged on the filter zero's tail

With the re-centred filter the loop deck at tt (schematic) was first judged once the model's offset from the 1 ns start stayed within 20 ps, 38 reference cycles after the loop closed. The transistor offset overshot to -256 ps and then crept back with the slow time constant of the filter zero (R1 C1 = 254 ns), so over the judged cycles it still moved from -65 to -40 ps. LOCK's 50 ps bound failed on the first of those cycles and the static phase error read 48 ps with a spread of 26 ps.

Two causes were found. The model's lock point put VCTRL 2.7 mV above the voltage at which the transistor ring runs at 937.5 MHz, which added a frequency error to the phase error, and the 20 ps bound left the deck inside the tail. Before the deck, a run with the loop open now measures the FB period at the model's lock point and moves VCTRL, the R1-C1 node and VREG by the frequency error over K_VCO (-2.2 mV at tt). The deck is judged once the model's offset stays within 5 ps of its final value, and that count is doubled, because with the 5 ps bound alone (56 cycles at tt) the transistor offset still crept from -42 to -27 ps over the judged cycles. The first clean-clone sign-off run after that read a spread of 16 ps at tt and 9 ps at ss.
