* ks_inv_2: inverter, drive 2 (kslib, template t16)
* Y = !A. Schematic source, written from the circuit and never from the layout.
* One finger each: nfet W = 1.30 um, pfet W = 2.00 um, L = 0.15 um.
.subckt ks_inv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
