* furlet_ctrl wake-up settling with a relaxed 100 pF double layer
.include $ROOT/build/xschem/furlet_ctrl.spice

.param cdl=100p iwe=100n
.param rwe={iwe < 30n ? 926k : iwe < 300n ? 167k : 41.7k}
.param tce=1u toff=900u

* supplies and logic, with real edges through a source resistance
Vvdd vdd 0 {vdd}
Ven en_s 0 pwl(0 {vdd} {toff} {vdd} {toff+10n} 0)
Ren en_s en 1k
Vce ce_s 0 pwl(0 0 {tce} 0 {tce+10n} {vdd} {toff} {vdd} {toff+10n} 0)
Rce ce_s ce_en 1k
Vset vset 0 0.5
Vref vref 0 1.0

* bias current stands in for furlet_bias and stops in power-down
Ibias ib 0 pwl(0 100n {toff} 100n {toff+1u} 0)

Xctrl vdd 0 en ce_en sol vset we vref sol ib furlet_ctrl

* bench cell
Rs sol int 1k
Cdl int we {cdl}
Rct int e 1Meg
Ve0 we e 0.5
Ifar we int {iwe}
Cwe we 0 2p
Csol sol 0 4p

* regulation loop stand-in, 1/(Kp gm_sense)
Rwe we wref {rwe}
Vwref wref 0 1.0

* relaxed double layer at the start
.ic v(int)=1.0 v(we)=1.0 v(sol)=1.0

.control
set num_threads=1
save sol we int i(Vvdd)
tran 20n 1000u
let cell = v(we) - v(sol)
let layer = v(we) - v(int)
meas tran cell_final avg cell from=800u to=895u
meas tran layer_final avg layer from=800u to=895u
let band = abs(cell - cell_final)*(time lt 895u)
meas tran t_out when band=2m cross=last
if t_out > 0
  let settle = (t_out - 1u)*1e6
  echo settle_cell_us = $&settle
else
  echo settle_cell_us = failed
end
let band2 = abs(layer - layer_final)*(time lt 895u)
meas tran t_out2 when band2=2m cross=last
if t_out2 > 0
  let settle2 = (t_out2 - 1u)*1e6
  echo settle_layer_us = $&settle2
else
  echo settle_layer_us = failed
end
let cerr = (cell_final - 0.5)*1e3
echo cell_error_mv = $&cerr
meas tran peak_layer max layer from=1u to=895u
echo layer_peak_v = $&peak_layer
meas tran i_active avg i(Vvdd) from=800u to=895u
meas tran i_sleep avg i(Vvdd) from=950u to=1000u
let ia = -i_active*1e6
let is = -i_sleep*1e9
echo active_ua = $&ia
echo sleep_na = $&is
.endc
.end
