* pump net charge per up and down pulse pair, as in lock
VDD VDD 0 {vdd}
.param vout=0.9

* kit inverters give the pump real gate edges, both outputs of a pair from the same cell
VUPN UPN 0 pulse({vdd} 0 2n 100p 100p 0.4n 16n)
VUPP UPP 0 pulse(0 {vdd} 2n 100p 100p 0.4n 16n)
VDNN DNN 0 pulse({vdd} 0 2n 100p 100p 0.4n 16n)
VDNP DNP 0 pulse(0 {vdd} 2n 100p 100p 0.4n 16n)
XUP UPN 0 0 VDD VDD UP sky130_fd_sc_hd__inv_2
XUPB UPP 0 0 VDD VDD UPB sky130_fd_sc_hd__inv_2
XDN DNN 0 0 VDD VDD DN sky130_fd_sc_hd__inv_2
XDNB DNP 0 0 VDD VDD DNB sky130_fd_sc_hd__inv_2

XBIAS VDD IB VDD VDD VDD VDD 0 bias
XDUT UP UPB DN DNB OUT IB VDD 0 pump
VOUT OUT 0 {vout}

.option method=trap
.tran 2p 130n 0 5p

* five whole periods after two of settling
.control
let charge = vector(3)
let index = 0
foreach level 0.45 0.9 1.35
  alterparam vout=$level
  reset
  run
  meas tran net integ i(vout) from=33n to=113n
  let charge[index] = net/5*1e15
  let index = index + 1
end
let charge_fc_045 = charge[0]
let charge_fc_090 = charge[1]
let charge_fc_135 = charge[2]
print charge_fc_045
print charge_fc_090
print charge_fc_135
.endc
.end
