# LDO input pair out of saturation at the top of the window

In the first cut of the LDO the error amplifier's mirror load and the IB diode were pfet_01v8 devices. Their |Vgs| at 10 to 20 uA is about 1.1 V at L = 0.5 um, so the mirror node sat near 0.66 V at 1.8 V. With VCTRL above 1.25 V the nfet_01v8_lvt input pair was driven deep into triode, the amplifier lost its gain, and VREG rose to about 1.7 V instead of following VCTRL (DC sweep at tt, ss and ff, schematic).

The mirror load, the IB diode and its mirror are now pfet_01v8_lvt. The mirror node sits near 1.16 V at ss 125 C, and VREG follows VCTRL within 6 mV from 0.4 to 1.4 V at tt, ss and ff (DC sweep with a 10 kohm load, schematic).
