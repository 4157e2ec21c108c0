* startup: reference and amplifiers from the all-off state, enable stepped, no initial conditions

.include $ROOT/spice/furlet_core.spice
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
xctrl vdd 0 en en re vset we vref ce ib_ctrl furlet_ctrl
xcore vdd 0 en vref we iout ib_reg ib_mir furlet_core
xcell ce re we en_cell ifar furlet_cell cdl=100p
von en_cell 0 pwl(0 0 10u 0 10.005u 1)
vifar ifar 0 0.1
vout out 0 0.6
viout iout out 0

.control
set num_threads=1
save i(vib_reg) i(vib_ctrl) i(vib_mir) i(vvdd)
tran 10n 80u 0 20n
meas tran ib_final avg i(vib_reg) from=70u to=80u
meas tran ib_off avg i(vib_reg) from=5u to=9.9u
let deviation = abs(i(vib_reg) / ib_final - 1)
meas tran t_settle when deviation=0.05 cross=last from=10u to=80u
let ref_settle_us = 1e6 * (t_settle - 10u)
let ib_reg_na = 1e9 * ib_final
let ib_off_pa = 1e12 * ib_off
print ref_settle_us ib_reg_na ib_off_pa
.endc
.end
