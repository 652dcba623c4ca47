* ks_c2: Muller C-element, two inputs, Y follows A when A = B
* ------------------------------------------------------------------------------------------
* ks_c2.spice   schematic source of the C-element
* ------------------------------------------------------------------------------------------
.subckt ks_c2 A B VGND VNB VPB VPWR Y
* C-core, state = !C(A, B)
XMPA pu    A     VPWR VPB sky130_fd_pr__pfet_01v8 w=1    l=0.15
XMPB state B     pu   VPB sky130_fd_pr__pfet_01v8 w=1    l=0.15
XMNB state B     pd   VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA pd    A     VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* keeper loop
* The loop's nfets are 0.42 um wide, the narrowest nfet with a model bin.
XMPI fb    state VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI fb    state VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* The keeper is weak by its length, L = 1 um. At L = 0.15 um it overpowers the core.
XMPK state fb    VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMNK state fb    VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1

* output inverter, outside the loop
XMPO Y     state VPWR VPB sky130_fd_pr__pfet_01v8 w=1    l=0.15
XMNO Y     state VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
