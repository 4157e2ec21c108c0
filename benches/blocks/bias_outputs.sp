* furlet_bias output copies against drain voltage
.include $ROOT/build/xschem/furlet_bias.spice

* consumer input: diode-connected PMOS to VDD
.subckt bias_load ib vdd
XM1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 2u 0 2.01u {vdd})
ren enable en 10k
xdut vdd 0 en ctrl reg mir furlet_bias

vctrl vdd ctrl_supply 0
vmir vdd mir_supply 0
xload_ctrl ctrl ctrl_supply bias_load
xload_mir mir mir_supply bias_load

* IB_REG swept slowly from 0 V to VDD - 0.3 V through 10 kohm
vsweep sweep 0 pwl(0 0 20u 0 120u {vdd - 0.3})
rsweep sweep reg 10k

.option method=gear

.control
set num_threads=1
save v(reg) v(vdd) i(vsweep) i(vctrl)
tran 10n 120u 0 50n
let ireg = -i(vsweep)

let ctrl_nominal = 1e30
let reg_low = 1e30
let reg_mid = 1e30
let reg_high = 1e30
let knee = 1e30
meas tran ctrl_nominal avg i(vctrl) from=15u to=20u
meas tran reg_low find ireg when v(reg)=0.3
meas tran reg_mid find ireg when v(reg)=0.6
let top = v(vdd)[0] - 0.6
meas tran reg_high find ireg when v(reg)=$&top
let knee_current = 0.99 * reg_mid
meas tran knee find v(reg) when ireg=$&knee_current cross=1 from=21u

let missing = (ctrl_nominal gt 1e29) + (reg_low gt 1e29) + (reg_mid gt 1e29)
let missing = missing + (reg_high gt 1e29) + (knee gt 1e29)
if missing > 0
  echo "error: a measurement failed"
else
  let ib_ctrl_na = ctrl_nominal * 1e9
  let ib_reg_low_na = reg_low * 1e9
  let ib_reg_high_na = reg_high * 1e9
  let range_pct = 100 * (reg_high - reg_low) / reg_mid
  let knee_v = knee
  print ib_ctrl_na ib_reg_low_na ib_reg_high_na range_pct knee_v
end
.endc
.end
