* startup: reference and amplifiers from the all-off state on an EN step, then a second macro through a
* supply ramp with its enables tied to the supply and a supply dip in mid-reading

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k
ven en_src 0 pwl(0 0 10u 0 10.005u {vdd})
ren en_src en 1k

* blocks as in the macro, with ammeters in the bias lines
xbias vdd 0 en ib_ctrl_pin ib_reg_pin ib_mir_pin furlet_bias
vib_ctrl ib_ctrl ib_ctrl_pin 0
vib_reg ib_reg ib_reg_pin 0
vib_mir ib_mir ib_mir_pin 0
xctrl vdd 0 en en re vset we vref ce ib_ctrl we furlet_ctrl
xcore vdd 0 en vref we we iout ib_reg ib_mir furlet_core
xcell ce re we en_cell ifar furlet_cell cdl=100p
von en_cell 0 pwl(0 0 10u 0 10.005u 1)
vifar ifar 0 0.1
vout out 0 0.6
viout iout out 0

* second macro: supply from 0 to vdd in 1 ms with BIAS_EN and CE_EN tied to it, then 10 us at 0.9 V from 3.2 ms
vramp ramp 0 pwl(0 0 1m {vdd} 3.2m {vdd} 3.201m 0.9 3.211m 0.9 3.212m {vdd})
rbias_ramp ramp bias_en_ramp 1k
rce_ramp ramp ce_en_ramp 1k
xramp ramp 0 vref vset we_pin_ramp re_ramp ce_ramp iout_ramp bias_en_ramp ce_en_ramp furlet
vwe_ramp we_pin_ramp we_ramp 0
xcell_ramp ce_ramp re_ramp we_ramp on_ramp ifar furlet_cell cdl=100p
von_ramp on_ramp 0 1
* the output node follows the supply, at a third of it
eout_ramp out_ramp 0 ramp 0 0.3333
viout_ramp iout_ramp out_ramp 0

.control
set num_threads=1
save i(vib_reg) i(vib_ctrl) i(vib_mir) i(vwe_ramp) i(viout_ramp) v(we_ramp) v(re_ramp) v(ramp) v(en)
tran 100n 4.5m 0 1u

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(ramp) v(we_ramp) v(re_ramp) i(vwe_ramp) i(viout_ramp) v(en) i(vib_reg)

* reference start on the EN step
meas tran ib_final avg i(vib_reg) from=70u to=80u
meas tran ib_off avg i(vib_reg) from=5u to=9.9u
let deviation = abs(i(vib_reg) / ib_final - 1)
meas tran t_settle when deviation=0.05 cross=last from=10u to=80u
let ref_settle_us = 1e6 * (t_settle - 10u)
let ib_reg_na = 1e9 * ib_final
let ib_off_pa = 1e12 * ib_off
print ref_settle_us ib_reg_na ib_off_pa

* cell and output 2 ms after the ramp and 1.3 ms after the dip, and when the cell came within 3 mV
let cell = v(we_ramp) - v(re_ramp)
meas tran ramp_cell avg cell from=2.95m to=3m
meas tran ramp_iwe avg i(vwe_ramp) from=2.95m to=3m
meas tran ramp_iout avg i(viout_ramp) from=2.95m to=3m
meas tran dip_cell avg cell from=4.45m to=4.5m
meas tran dip_iwe avg i(vwe_ramp) from=4.45m to=4.5m
meas tran dip_iout avg i(viout_ramp) from=4.45m to=4.5m
let cell_off = abs(cell - 0.5)
meas tran ramp_held when cell_off=3m cross=last from=0.5m to=3.2m
meas tran dip_held when cell_off=3m cross=last from=3.2m to=4.5m
let ramp_recovery_us = 1e6 * (ramp_held - 1m)
let dip_recovery_us = 1e6 * (dip_held - 3.2m)
print ramp_recovery_us dip_recovery_us
let ramp_iwe_na = 1e9 * ramp_iwe
let dip_iwe_na = 1e9 * dip_iwe
print ramp_iwe_na dip_iwe_na
if (ramp_iwe_na > 50) and (dip_iwe_na > 50)
  let cells = vector(2)
  let cells[0] = 1000 * abs(ramp_cell - 0.5)
  let cells[1] = 1000 * abs(dip_cell - 0.5)
  let outputs = vector(2)
  let outputs[0] = 100 * abs(ramp_iout / ramp_iwe - 1)
  let outputs[1] = 100 * abs(dip_iout / dip_iwe - 1)
  let restart_cell_mv = vecmax(cells)
  let restart_error_pct = vecmax(outputs)
  print cells outputs
  print restart_cell_mv restart_error_pct
else
  echo "error: the macro carries no cell current after the supply ramp or the dip"
end
.endc
.end
