* furlet_ctrl wake-up into a relaxed 100 pF cell at 100 nA, then Faradaic steps held 250 us each
.include $ROOT/build/xschem/furlet_ctrl.spice
.include $ROOT/benches/cell.spice

.param cdl=100p ten=1u tce=25u tstep=300u hold=250u

* supplies and logic, with real edges through a source resistance
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_src en 1k
vce ce_src 0 pwl(0 0 {tce} 0 {tce+10n} {vdd})
rce ce_src ce_en 1k
vset vset 0 0.5
vref vref 0 1.0
ibias ib 0 pwl(0 0 {ten} 0 {ten+1u} 100n)

xctrl vdd 0 en ce_en re vset we vref ce ib we furlet_ctrl

* bench cell: 100 nA, then 1 uA, 10 nA and 300 nA
xcell ce re we on ifar furlet_cell cdl={cdl}
von on 0 1
vifar ifar 0 pwl(0 0.1 {tstep} 0.1 {tstep+1u} 1 {tstep+hold} 1 {tstep+hold+1u} 0.01
+ {tstep+2*hold} 0.01 {tstep+2*hold+1u} 0.3)

* Core stand-in for large signals. The sense current grows 19.6 mV per e-fold as WE falls, so its
* slope is Kp gm_sense with Kp from 2.8 at 10 nA to 3.9 at 1 uA. Like the core it only sources, and
* it stops near the 2.7 uA that the sense array gives at most.
bcore wref we i = {100n * exp(min((1.0 - v(we)) / 19.6m, 3.3))}
vwref wref 0 {vdd}
cwe_core we 0 22p

* relaxed double layer, WE where the stand-in carries 100 nA
.ic v(xcell.interface)=1.0 v(we)=1.0 v(re)=1.0 v(ce)=1.0

.csparam tce={tce}
.csparam tstep={tstep}
.csparam hold={hold}
.csparam tend={tstep + 3 * hold}

.option method=gear
.control
set num_threads=1
save re we ce i(vwref) xctrl.x xctrl.vc i(vvdd)
tran 20n $&tend 0 100n uic
let cell = v(we) - v(re)
let iout = -i(vwref)

* wake-up: IOUT within 2% of its value at the end of the 100 nA reading
let t_a = tstep - 20u
let t_b = tstep - 1u
meas tran iout_settled avg iout from=$&t_a to=$&t_b
let band = abs(iout / iout_settled - 1) * (time lt tstep)
let t_out = 0
meas tran t_out when band=0.02 cross=last
if t_out > tce
  let settle = (t_out - tce) * 1e6
  echo "wake_iout_us = $&settle"
else
  echo "error: IOUT never entered the 2% band"
end
let band_cell = abs(cell - 0.5) * (time lt tstep)
let t_cell = 0
meas tran t_cell when band_cell=3m cross=last
if t_cell > tce
  let settle_cell = (t_cell - tce) * 1e6
  echo "wake_cell_3mv_us = $&settle_cell"
else
  echo "error: the cell potential never entered the 3 mV band"
end
meas tran cell_peak max cell from=$&tce to=$&tstep
echo "wake_cell_peak_v = $&cell_peak"

* cell potential at the end of each step
let t_1 = tstep - 1u
let t_2 = tstep + hold
let t_3 = tstep + 2 * hold
meas tran cell_100n find cell at=$&t_1
meas tran cell_1u find cell at=$&t_2
meas tran cell_10n find cell at=$&t_3
meas tran cell_300n find cell at=$&tend
let err_100n = (cell_100n - 0.5) * 1e3
let err_1u = (cell_1u - 0.5) * 1e3
let err_10n = (cell_10n - 0.5) * 1e3
let err_300n = (cell_300n - 0.5) * 1e3
echo "step_end_100n_mv = $&err_100n"
echo "step_end_1u_mv = $&err_1u"
echo "step_end_10n_mv = $&err_10n"
echo "step_end_300n_mv = $&err_300n"
let worst = abs(err_100n)
if abs(err_1u) > worst
  let worst = abs(err_1u)
end
if abs(err_10n) > worst
  let worst = abs(err_10n)
end
if abs(err_300n) > worst
  let worst = abs(err_300n)
end
echo "step_end_worst_mv = $&worst"

let t_c = tstep - 50u
meas tran i_active avg i(vvdd) from=$&t_c to=$&t_1
let active = -i_active * 1e6
echo "active_100n_ua = $&active"
.endc
.end
