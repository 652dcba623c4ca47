* ks_inv_2: inverter, drive 2
* ------------------------------------------------------------------------------------------
* ks_inv_2.spice   schematic source of the inverter
* ------------------------------------------------------------------------------------------
.subckt ks_inv_2 A VGND VNB VPB VPWR Y
* one finger each
XMN  Y  A  VGND  VNB  sky130_fd_pr__nfet_01v8  w=1.3  l=0.15
XMP  Y  A  VPWR  VPB  sky130_fd_pr__pfet_01v8  w=2    l=0.15
.ends
