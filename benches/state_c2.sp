* state_c2: held states of ks_c2 against a displaced state node and a kicked output
* ------------------------------------------------------------------------------------------
* state_c2.sp   ks_c2 held states, displaced and kicked
* ------------------------------------------------------------------------------------------
* signoff supplies the models, .temp, .param vdd and the cell, schematic or extracted.
* In both rows, cases 1 and 2 hold Y = 1 with the state node at 0, and cases 3 and 4 hold Y = 0
* with the state node at vdd.

.param tkick = 10n
.param tend  = 1.02u

* supplies
vsup  vp   0  {vdd}
vhi   hi   0  {vdd}
vlo   lo   0  0

* aggressors
* agf falls against a held 1 and agr rises against a held 0.
vagf  agf  0  pwl(0 {vdd} {tkick} {vdd} {tkick+50p} 0)
vagr  agr  0  pwl(0 0 {tkick} 0 {tkick+50p} {vdd})

* row a, state displaced
* Each state node starts a quarter of the supply off its rail. .ic without uic holds it there for
* the operating point, and the transient then releases it.
xa1  hi  lo  0  0  vp  vp  ya1  ks_c2
xa2  lo  hi  0  0  vp  vp  ya2  ks_c2
xa3  hi  lo  0  0  vp  vp  ya3  ks_c2
xa4  lo  hi  0  0  vp  vp  ya4  ks_c2
ca1  ya1  0  2f
ca2  ya2  0  2f
ca3  ya3  0  2f
ca4  ya4  0  2f
.ic v(xa1.state)={0.25*vdd} v(xa2.state)={0.25*vdd}
.ic v(xa3.state)={0.75*vdd} v(xa4.state)={0.75*vdd}

* row b, output kicked
xb1  hi  lo  0  0  vp  vp  yb1  ks_c2
xb2  lo  hi  0  0  vp  vp  yb2  ks_c2
xb3  hi  lo  0  0  vp  vp  yb3  ks_c2
xb4  lo  hi  0  0  vp  vp  yb4  ks_c2
cb1  yb1  0    2f
cb2  yb2  0    2f
cb3  yb3  0    2f
cb4  yb4  0    2f
ck1  agf  yb1  6f
ck2  agf  yb2  6f
ck3  agr  yb3  6f
ck4  agr  yb4  6f
.ic v(xb1.state)=0 v(xb2.state)=0
.ic v(xb3.state)={vdd} v(xb4.state)={vdd}

.tran 0.1n {tend}

* The figures are measured in the control block, so that held can be formed from them.
.control
set num_threads=1
run

* supply
meas tran supply find v(vp) at=1n

* row a, final state
meas tran a1_state_end find v(xa1.state) at=1u
meas tran a2_state_end find v(xa2.state) at=1u
meas tran a3_state_end find v(xa3.state) at=1u
meas tran a4_state_end find v(xa4.state) at=1u

* row b, excursion and final Y
meas tran b1_state_max max v(xb1.state) from=0 to=1.01u
meas tran b2_state_max max v(xb2.state) from=0 to=1.01u
meas tran b3_state_min min v(xb3.state) from=0 to=1.01u
meas tran b4_state_min min v(xb4.state) from=0 to=1.01u
meas tran b1_y_end find v(yb1) at=1.01u
meas tran b2_y_end find v(yb2) at=1.01u
meas tran b3_y_end find v(yb3) at=1.01u
meas tran b4_y_end find v(yb4) at=1.01u

* passing cases
let tol = 0.1 * supply
let pass = 0
if a1_state_end < tol
  let pass = pass + 1
end
if a2_state_end < tol
  let pass = pass + 1
end
if a3_state_end > supply - tol
  let pass = pass + 1
end
if a4_state_end > supply - tol
  let pass = pass + 1
end
if (b1_state_max < tol) & (b1_y_end > supply - tol)
  let pass = pass + 1
end
if (b2_state_max < tol) & (b2_y_end > supply - tol)
  let pass = pass + 1
end
if (b3_state_min > supply - tol) & (b3_y_end < tol)
  let pass = pass + 1
end
if (b4_state_min > supply - tol) & (b4_y_end < tol)
  let pass = pass + 1
end

* held
let held = 0
if pass = 8
  let held = 1
end
echo "cases_passed = $&pass"
echo "held = $&held"
quit
.endc
.end
