Sevtile loop-gain bench: the pump's regulators and idle-node buffer, swept by the control block that sevtile.loops appends
VDD VDD 0 {vdd}

XBIAS VDD IBP VDD VDD VDD VDD VDD 0 bias
XPUMP UP UPB DN DNB OUT IB VDD 0 pump

* the bias block's current is read here, and the extra sink raises it to 1.25 times
VSENSE IB IBP 0
IEXTRA IB 0 0

VUP UP 0 0
VUPB UPB 0 {vdd}
VDN DN 0 0
VDNB DNB 0 {vdd}
VOUT OUT 0 0.9

* the sessions that write the compared operating points tighten these further
.option reltol=1e-7 abstol=1e-15 vntol=1e-11 klu noopiter
