# LDO closed-loop peaking with a large output capacitor

The first LDO had a 1.8 pF MIM capacitor on VREG and only the pass gate's own capacitance on the amplifier output. The two poles sat close together, and the closed-loop response from VCTRL to VREG peaked by 20 to 30 dB near 100 MHz at tt (AC sweep with a 10 kohm load, schematic).

The amplifier output was made the dominant pole, with a 20 x 20 um MIM capacitor from the pass gate to VDD, and the capacitor on VREG was reduced to 10 x 10 um. A 100 uA bleed from VREG kept the pass device's gm, and with it the output pole, up when the ring draws little current. The -3 dB frequency was 94 MHz at ss and 178 MHz at ff with at most 1.2 dB of peaking over the corners and both temperature ends (benches/ldo.sp, schematic).

That compensation held its margin only through the ring's conductance, and it was later replaced by a Miller capacitor with a nulling resistor from the pass gate to VREG (the failure note on the LDO being stable only through the ring's conductance).
