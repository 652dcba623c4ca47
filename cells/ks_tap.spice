* ks_tap: well tap, one site
* ------------------------------------------------------------------------------------------
* ks_tap.spice   schematic source of the well tap
* ------------------------------------------------------------------------------------------
.subckt ks_tap VGND VPWR
* No devices: the ntap and the ptap are wires from VPWR and VGND to the wells.
.ends
