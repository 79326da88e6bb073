* sevtile analog top
.subckt sevtile REF EN PFD_EN PRESET BAND0 BAND1 BAND2 BAND3 P0 P1 P2 CLK FB HI LO PHE VDD VSS
xbias EN IBPUMP IBLDO IBHI IBLO IBPFD VDD VSS bias
xpfd REF FBPFD PFD_EN IBPFD UP UPB DN DNB PHE VDD VSS pfd
xpump UP UPB DN DNB VCTRL IBPUMP VDD VSS pump
xfilter VCTRL PRESET VMID VDD VSS filter
xwindow VCTRL IBHI IBLO HI LO VMID VDD VSS window
xldo VCTRL EN IBLDO VREG VDD VSS ldo
xring VREG BAND0 BAND1 BAND2 BAND3 OSC VSS ring
xclkbuf OSC CLK CLKDIV VDD VSS clkbuf
xdivider CLKDIV P0 P1 P2 FBPFD FB VDD VSS divider

* estimated wire loads, 0.15 fF/um of minimum metal
cw_up UP VSS 3f
cw_upb UPB VSS 3f
cw_dn DN VSS 3f
cw_dnb DNB VSS 3f
cw_vctrl VCTRL VSS 15f
cw_vmid VMID VSS 10f
cw_vreg VREG VSS 10f
cw_osc OSC VSS 3f
cw_clkdiv CLKDIV VSS 5f
cw_fbpfd FBPFD VSS 5f
cw_ibpump IBPUMP VSS 8f
cw_ibldo IBLDO VSS 8f
cw_ibhi IBHI VSS 8f
cw_iblo IBLO VSS 8f
cw_ibpfd IBPFD VSS 8f
cw_phe PHE VSS 3f
.ends
