* switch_c2: ks_c2 switches against its keeper
* ------------------------------------------------------------------------------------------
* switch_c2.sp   ks_c2 switching against its keeper
* ------------------------------------------------------------------------------------------
* tests/test_c2.py puts the models, .temp, .param vdd and the netlist's .include before this text.

* supplies
vvpwr  VPWR  0  {vdd}
vvpb   VPB   0  {vdd}
vvgnd  VGND  0  0
vvnb   VNB   0  0

* inputs
* A rises at 1 ns and Y holds 0, then B rises at 2 ns and Y rises. A falls at 4 ns and Y holds 1,
* then B falls at 5 ns and Y falls. From 7 ns to 11 ns the same happens with A and B swapped.
va  A  0  pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0)
vb  B  0  pwl(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 10n {vdd} 10.05n 0)

* cell and load
xdut  A B VGND VNB VPB VPWR Y ks_c2
cy    Y 0 2f

.control
set num_threads=1
tran 1p 13n

* output levels
* Y is read where it holds, and 1 ns after each input edge that switches it.
meas tran supply find v(VPWR) at=0.5n
meas tran y_hold_lo find v(Y) at=1.9n
meas tran y_hold_hi find v(Y) at=4.9n
meas tran y_hold_lo2 find v(Y) at=6.9n
meas tran y_hold_hi2 find v(Y) at=9.9n
meas tran y_hold_lo3 find v(Y) at=12.9n
meas tran y_after_rise find v(Y) at=3.025n
meas tran y_after_fall find v(Y) at=6.025n
meas tran y_after_rise2 find v(Y) at=9.025n
meas tran y_after_fall2 find v(Y) at=12.025n

* delays
* Each delay runs from the second input at 50% to Y at 50%.
let half = 0.5 * supply
meas tran t_rise trig v(B) val=half rise=1 targ v(Y) val=half rise=1
meas tran t_fall trig v(B) val=half fall=1 targ v(Y) val=half fall=1
meas tran t_rise2 trig v(A) val=half rise=2 targ v(Y) val=half rise=2
meas tran t_fall2 trig v(A) val=half fall=2 targ v(Y) val=half fall=2

* pass
let tol = 0.1 * supply
let pass = 1
if (y_hold_lo > tol) | (y_hold_lo2 > tol) | (y_hold_lo3 > tol)
  let pass = 0
end
if (y_hold_hi < supply - tol) | (y_hold_hi2 < supply - tol)
  let pass = 0
end
if (y_after_rise < supply - tol) | (y_after_rise2 < supply - tol)
  let pass = 0
end
if (y_after_fall > tol) | (y_after_fall2 > tol)
  let pass = 0
end
echo "KS t_rise=$&t_rise t_fall=$&t_fall t_rise2=$&t_rise2 t_fall2=$&t_fall2"
echo "KS y_hold_lo=$&y_hold_lo y_hold_hi=$&y_hold_hi y_after_rise=$&y_after_rise y_after_fall=$&y_after_fall"
echo "KS pass=$&pass"
quit
.endc
.end
