* energy16: @TITLE@
* The first paper's 16-transition energy bench (architecture section 7), one ngspice session.
* Template: src/kappa_slice/energy.py fills each field written between at signs (kappa-slice energy,
* and the command benches energy_* of signoff/kslib.toml, which run the same code on signoff's netlist).
*
* Cycles: @CYCLES@ of @PERIOD_NS@ ns. Cycle c starts at c times the period. A clocked cell's CLK falls
* at the start of each cycle (precharge) and rises at half the period (evaluation). Dual-rail inputs
* of a clocked cell go to the spacer (0,0) at the start of each cycle and to the cycle's value 1 ns
* after CLK rises; inputs of a cell without CLK take the cycle's value at that same instant; single-
* rail inputs of a clocked cell take it at the start of the cycle, in precharge. Every edge is 50 ps.
* Cycle 0 is the warm-up; cycle k+1 ends transition k of the de Bruijn order
*   00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00
* Every output carries the same load. VPB is tied to VPWR and VNB to VGND, as ks_tap ties them in a
* row, so the one source vvpwr is the cell's supply.
* Each cycle's record: e, the energy that vvpwr delivers (minus the integral of v(VPWR) i(vvpwr));
* eclk, that of the CLK source; ein, that of the input sources together (J); and each output's
* voltage 0.1 ns before the end of the cycle, late in evaluation (V).
@HEADER@
.option method=gear reltol=1e-5 chgtol=1e-16
@SUPPLY@
xdut @NODES@ @CELL@
@LOADS@
@SOURCES@
.control
set num_threads=1
set noaskquit
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let e_sup = integ(-v(VPWR)*i(vvpwr))
let e_clk = integ(@P_CLK@)
let e_in = integ(@P_IN@)
let c = 0
while c < @CYCLES@
  let ta = c*@PERIOD@
  let tb = ta + @PERIOD@
  let to = tb - 0.1e-9
  meas tran sa find e_sup at=$&ta
  meas tran sb find e_sup at=$&tb
  meas tran ca find e_clk at=$&ta
  meas tran cb find e_clk at=$&tb
  meas tran ia find e_in at=$&ta
  meas tran ib find e_in at=$&tb
@OUT_MEAS@
  let e = sb - sa
  let eclk = cb - ca
  let ein = ib - ia
  echo "KS $&c e=$&e eclk=$&eclk ein=$&ein@OUT_ECHO@"
  let c = c + 1
end
echo "KS end @CYCLES@"
quit
.endc
.end
