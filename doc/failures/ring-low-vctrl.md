# Ring and clkbuf stall at the bottom of the window

Below about 0.6 V at tt and 0.75 V at ss -40 C the ring runs in weak inversion. At VCTRL = 0.45 V it runs near 6 MHz at tt (band 0). The clkbuf's AC coupling (6 x 6 um MIM into a self-biased inverter with a res_high_po of about 500 kohm) does not pass a waveform that slow, so CLK stops toggling. The ring bench then prints no freq_mhz at 0.45 V at any corner. The first feedback resistor of about 200 kohm failed in the same way, and it was lengthened from 160 to 400 um.

This does not block the range rows, because band 15 is below 500 MHz by VMID at every corner. In the loop, a VCTRL that falls this low gives no divider clock, so the PFD sees REF edges alone and raises VCTRL again. This recovery path has not been simulated. The decks that sweep the band rows start at VMID, or at 0.75 V at tt.
