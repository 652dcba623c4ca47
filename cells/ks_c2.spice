* ks_c2: Muller C-element, two inputs (kslib, template t16)
* Y follows A when A = B and holds otherwise. Schematic source, written from the circuit and never
* from the layout (architecture section 4, design review S1 and R1).
* - C-core: series pfets MPA, MPB pull `state` up when A = B = 0; series nfets MNA, MNB pull it down
*   when A = B = 1. So state = !C(A, B).
* - Keeper loop, wholly inside the cell: state -> MPI/MNI (fb) -> MPK/MNK back onto state. The keeper
*   inverter is weak by its length: W = 0.42 um, L = 1.0 um.
* - Y is driven from state by its own inverter MPO/MNO, outside the loop: Y = !state = C(A, B).
* Widths: core and output pfets 1.0 um, core and output nfets 0.65 um, loop inverter 0.42 um,
* every L = 0.15 um but the keeper's. Every nfet is at least 0.42 um (design review F14).
.subckt ks_c2 A B VGND VNB VPB VPWR Y
* C-core: VPWR - MPA - pu - MPB - state - MNB - pd - MNA - VGND
XMPA pu A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPB state B pu VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNB state B pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA pd A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* keeper loop: the loop inverter, then the weak keeper inverter driving state
XMPI fb state VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI fb state VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPK state fb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMNK state fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
* output inverter, outside the loop
XMPO Y state VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNO Y state VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
