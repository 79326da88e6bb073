# Layout fingers narrower than the schematic's

The first extraction of the drawn pump gave 2.9 % mismatch at tt, -40 C against 0.06 % on the schematic, with the source current 2.7 % higher. LVS had passed, because it compares total widths after merging parallel fingers, but the mirrors, cascodes and amplifier devices were drawn with fingers half as wide as the schematic's (a W=24 nf=4 mirror as eight 3 um fingers). The kit's models bin and apply narrow-width effects by the width of one finger, so the drawn devices were not the simulated ones.

Every transistor is now drawn with the schematic's finger width and count, and odd finger counts in an interdigitated array end on a dummy tied to that device's drain.
