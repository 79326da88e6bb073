* window comparators on the filter voltage
.subckt window VCTRL IBHI IBLO HI LO VMID VDD VSS

* ladder, 0.32 : 0.18 : 0.18 : 0.32 of 600 kohm
XRTOP VDD VHI VSS sky130_fd_pr__res_high_po_0p35 L=192.0
XRUPPER VHI VMID VSS sky130_fd_pr__res_high_po_0p35 L=107.57
XRLOWER VMID VLO VSS sky130_fd_pr__res_high_po_0p35 L=107.57
XRBOTTOM VLO VSS VSS sky130_fd_pr__res_high_po_0p35 L=192.0

* flags
XHI VCTRL VHI IBHI HI VDD VSS comparator
XLO VLO VCTRL IBLO LO VDD VSS comparator
.ends window
