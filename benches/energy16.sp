* energy16: @TITLE@
* ------------------------------------------------------------------------------------------
* energy16.sp   supply energy per cycle, one session
* ------------------------------------------------------------------------------------------
* This is a template, and src/kappa_slice/energy.py fills in its fields.
@HEADER@
.option method=gear reltol=1e-5 chgtol=1e-16

* supply
* VPB is on VPWR and VNB on ground, as ks_tap ties them in a row, so vvpwr is the whole supply. Under
* the power clock vvpwr is a trapezoid that starts each cycle with a wait at 0 V, and the n-well
* follows it.
@SUPPLY@

* cell
xdut @NODES@ @CELL@

* loads
@LOADS@

* sources, @CYCLES@ cycles of @PERIOD_NS@ ns, the first a warm-up
@SOURCES@

.control
* One thread a session, so that make -j can share the cores among sessions.
set num_threads=1
set noaskquit
tran @TSTEP@ @TSTOP@ 0 @TMAX@

* energies delivered
* ngspice takes a source's current as flowing in at its positive node, so the energy that a
* source delivers is the integral of -v i.
let e_sup = integ(-v(VPWR)*i(vvpwr))
let q_sup = integ(-i(vvpwr))
let e_clk = integ(@P_CLK@)
let e_in = integ(@P_IN@)

* one record a cycle
* The outputs are read 0.1 ns before evaluation ends: the cycle's end on a DC supply, the end of
* the hold quarter under the power clock, as the ramp down takes every node to 0 V.
let c = 0
while c < @CYCLES@
  let ta = c*@PERIOD@
  let tb = ta + @PERIOD@
  let to = ta + @OUT_AT@
  meas tran sa find e_sup at=$&ta
  meas tran sb find e_sup at=$&tb
  meas tran qa find q_sup at=$&ta
  meas tran qb find q_sup at=$&tb
  meas tran ca find e_clk at=$&ta
  meas tran cb find e_clk at=$&tb
  meas tran ia find e_in at=$&ta
  meas tran ib find e_in at=$&tb
@OUT_MEAS@
  let e = sb - sa
  let q = qb - qa
  let eclk = cb - ca
  let ein = ib - ia
  echo "KS $&c e=$&e q=$&q eclk=$&eclk ein=$&ein@OUT_ECHO@"
  let c = c + 1
end
echo "KS end @CYCLES@"
quit
.endc
.end
