* ks_sablxor2: SABL XOR/XNOR, dual-rail, precharged while CLK = 0
* ------------------------------------------------------------------------------------------
* ks_sablxor2.spice   schematic source of the SABL XOR
* ------------------------------------------------------------------------------------------
.subckt ks_sablxor2 A A_N B B_N CLK VGND VNB VPB VPWR X Y
* precharge
XMPPX  sx  CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
XMPPY  sy  CLK   VPWR  VPB  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15

* sense amplifier
XMPX   sx  sy    VPWR  VPB  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
XMPY   sy  sx    VPWR  VPB  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
XMNX   sx  sy    dx    VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
XMNY   sy  sx    dy    VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15

* balance: always on, so the idle side discharges every cycle
XMBAL  dx  VPWR  dy    VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15

* DPDN, fully connected: for every valid input both u and v are joined to dx or dy
* upper level
XMAX   dx  A     v     VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
XMANX  dx  A_N   u     VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
XMAY   dy  A     u     VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
XMANY  dy  A_N   v     VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
* lower level
XMB    u   B     cm    VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
XMBN   v   B_N   cm    VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15

* clocked foot
XMF    cm  CLK   VGND  VNB  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15

* output inverters
XMPOX  X   sx    VPWR  VPB  sky130_fd_pr__pfet_01v8  w=1     l=0.15
XMNOX  X   sx    VGND  VNB  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15
XMPOY  Y   sy    VPWR  VPB  sky130_fd_pr__pfet_01v8  w=1     l=0.15
XMNOY  Y   sy    VGND  VNB  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15
.ends
