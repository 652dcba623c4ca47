* ks_sablxor2: SABL XOR/XNOR, dual-rail, precharged while CLK = 0 (kslib, template t16)
* X = A^B and Y = !(A^B) while CLK = 1 and the data have left the spacer; X = Y = 0 while CLK = 0.
* Schematic source, written from the circuit and never from the layout (architecture section 4,
* design review F3, F8 and F14). Sense Amplifier Based Logic after Tiri and Verbauwhede.
* - Sense amplifier: two cross-coupled inverters MPX/MNX (node sx) and MPY/MNY (node sy); the
*   nfets' sources sit on the DPDN's two outputs dx and dy. MPPX and MPPY precharge sx and sy
*   while CLK = 0; through MNX and MNY, dx and dy charge to about vdd less an nfet threshold.
* - DPDN, the enhanced fully connected XOR network (six nfets): dx reaches cm when A^B (A.B_N
*   through v, A_N.B through u); dy when !(A^B) (A.B through u, A_N.B_N through v). For every valid
*   input both inner nodes u and v are joined to dx or dy.
* - MBAL: the always-on nfet that joins dx and dy (gate on VPWR). In every evaluation it
*   discharges the side that did not evaluate as well, so every inner node starts each cycle at
*   the same level and no charge is left from the cycle before (design review F3).
* - MF: the clocked foot, from cm to VGND.
* - Output inverters: X = !sx, Y = !sy; both 0 in precharge.
* The true half (sx, dx, X) and the false half (sy, dy, Y) have the same devices and sizes.
* Every nfet is at least 0.42 um wide (design review F14); every L = 0.15 um.
.subckt ks_sablxor2 A A_N B B_N CLK VGND VNB VPB VPWR X Y
* precharge pfets
XMPPX sx CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPPY sy CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sense amplifier: cross-coupled inverters over dx and dy
XMPX sx sy VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPY sy sx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNX sx sy dx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNY sy sx dy VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* balancing nfet, always on
XMBAL dx VPWR dy VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DPDN, upper level: dx to v on A, dx to u on A_N; dy to u on A, dy to v on A_N
XMAX dx A v VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMANX dx A_N u VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAY dy A u VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMANY dy A_N v VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DPDN, lower level: u to cm on B, v to cm on B_N
XMB u B cm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBN v B_N cm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* clocked foot
XMF cm CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverters
XMPOX X sx VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNOX X sx VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPOY Y sy VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNOY Y sy VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
