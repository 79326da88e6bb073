Sevtile LDO bench: closed-loop response from VCTRL to VREG under the running ring's load
.param vctrl=0.9

xldo vctrl en ib vreg vdd 0 ldo

* kit resistor drawing the ring's mean current at 0.9 V in band 0 (about 90 uA, 10 kohm)
xload vreg 0 0 sky130_fd_pr__res_high_po_0p35 L=8.3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 dc {vctrl} ac 1

* bias sink until the bias cell is in the bench
iib ib 0 20u

.ac dec 40 100k 10g

.control
run
meas ac gain_db find vdb(vreg) at=100k
let corner = gain_db - 3
meas ac pole when vdb(vreg)=corner fall=1
meas ac peak max vdb(vreg)
let pole_mhz = pole/1e6
let peak_db = peak - gain_db
print pole_mhz peak_db
op
let vreg_v = v(vreg)
print vreg_v
.endc
.end
