* ks_tap: well tap, one site (kslib, template t16)
* ntap to VPWR, ptap to VGND. No devices: the taps are wires from the rails to the wells.
.subckt ks_tap VGND VPWR
.ends
