Sevtile reference edge noise: the PFD's REF and FB input stages held at their trip points behind the 50 ohm source

* flip-flops held in reset, so that the sweeps to the trip points see no state change
* IB tied to vdd, since the reset and window ramps stay idle here
xpfd ref fb 0 vdd up upb dn dnb phe vdd 0 pfd

vref refsrc 0 dc 0 ac 1
rref refsrc ref 50
vfb fbsrc 0 dc 0 ac 1
rfb fbsrc fb 50

vdd vdd 0 {vdd}
.end
