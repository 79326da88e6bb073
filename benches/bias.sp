* bias testbench
.param r1len=4.56

* supply ramp, then enable
Vdd vdd 0 pwl(0 0 20u {vdd})
Ven en 0 pwl(0 0 30u 0 30.1u {vdd})
Xbias en ibpump ibldo ibhi iblo ibpfd vdd 0 bias

* consumer diodes
Vpump vdd spump 0
Vldo vdd sldo 0
Vhi vdd shi 0
Vlo vdd slo 0
Vpfd vdd spfd 0
Xpump ibpump ibpump spump spump sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2
Xldo ibldo ibldo sldo sldo sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2
Xhi ibhi ibhi shi shi sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2
Xlo iblo iblo slo slo sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2
Xpfd ibpfd ibpfd spfd spfd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2

* second copy with en tied to a slow supply ramp
Vslow vslow 0 pwl(0 0 50u {vdd})
Xslow vslow slowpump slowldo slowhi slowlo slowpfd vslow 0 bias
Vslowpump vslow sslow 0
Xslowpump slowpump slowpump sslow sslow sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2
Xslowldo slowldo slowldo vslow vslow sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2
Xslowhi slowhi slowhi vslow vslow sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2
Xslowlo slowlo slowlo vslow vslow sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2
Xslowpfd slowpfd slowpfd vslow vslow sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2

* R1-like resistor under a 1 uA test current
Itest 0 rtest 1u
Xr1 rtest 0 0 sky130_fd_pr__res_high_po_0p35 L={r1len}

.option method=trap klu
.tran 20n 70u

.meas tran off_a avg i(Vdd) from=25u to=29u
.meas tran icp_a avg i(Vpump) from=60u to=70u
.meas tran ildo_a avg i(Vldo) from=60u to=70u
.meas tran ihi_a avg i(Vhi) from=60u to=70u
.meas tran ilo_a avg i(Vlo) from=60u to=70u
.meas tran ipfd_a avg i(Vpfd) from=60u to=70u
.meas tran ramp_a avg i(Vslowpump) from=60u to=70u
.meas tran r1_v avg v(rtest) from=60u to=70u
.meas tran off_ua param='-off_a*1e6'
.meas tran icp_ua param='icp_a*1e6'
.meas tran ildo_ua param='ildo_a*1e6'
.meas tran ihi_ua param='ihi_a*1e6'
.meas tran ilo_ua param='ilo_a*1e6'
.meas tran ipfd_ua param='ipfd_a*1e6'
.meas tran ramp_icp_ua param='ramp_a*1e6'
.meas tran r1_kohm param='r1_v/1u/1000'
.meas tran icp_r1_v param='icp_a*r1_v/1u'
.end
