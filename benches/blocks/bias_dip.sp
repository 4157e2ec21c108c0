* furlet_bias supply dip and outage while running, EN following the supply
.include $ROOT/build/xschem/furlet_bias.spice

* consumer input: diode-connected PMOS to VDD
.subckt bias_load ib vdd
XM1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* dip to 0.9 V from 100 us to 112 us: 1 us edges, 10 us at 0.9 V
vdd vdd 0 pwl(0 {vdd} 100u {vdd} 101u 0.9 111u 0.9 112u {vdd})
ven enable 0 pwl(0 0 10u 0 10.01u {vdd} 100u {vdd} 101u 0.9 111u 0.9 112u {vdd})
ren enable en 10k
xdut vdd 0 en ctrl reg mir furlet_bias
vreg vdd reg_supply 0
xload_ctrl ctrl vdd bias_load
xload_reg reg reg_supply bias_load
xload_mir mir vdd bias_load

* second copy: the supply off for 200 us, long enough to drain the reference
vdeep deep 0 pwl(0 {vdd} 100u {vdd} 101u 0 301u 0 302u {vdd})
vendeep enable_deep 0 pwl(0 0 10u 0 10.01u {vdd} 100u {vdd} 101u 0 301u 0 302u {vdd})
rendeep enable_deep en_deep 10k
xdeep deep 0 en_deep deep_ctrl deep_reg deep_mir furlet_bias
vdeep_reg deep deep_reg_supply 0
xdeep_ctrl deep_ctrl deep bias_load
xdeep_reg deep_reg deep_reg_supply bias_load
xdeep_mir deep_mir deep bias_load

.option method=gear

.control
set num_threads=1
save v(vdd) i(vreg) i(vdeep_reg) v(xdut.kick) v(xdeep.kick)
tran 20n 450u 0 50n

let reg_before = 1e30
let reg_after = 1e30
let reg_dip = 1e30
let kick_peak = 1e30
let deep_before = 1e30
let deep_after = 1e30
let deep_kick_peak = 1e30
meas tran reg_before avg i(vreg) from=90u to=100u
meas tran reg_after avg i(vreg) from=430u to=450u
meas tran reg_dip min i(vreg) from=101u to=111u
meas tran kick_peak max v(xdut.kick) from=100u to=450u
meas tran deep_before avg i(vdeep_reg) from=90u to=100u
meas tran deep_after avg i(vdeep_reg) from=430u to=450u
meas tran deep_kick_peak max v(xdeep.kick) from=301u to=450u
let missing = (reg_before gt 1e29) + (reg_after gt 1e29) + (reg_dip gt 1e29) + (kick_peak gt 1e29)
let missing = missing + (deep_before gt 1e29) + (deep_after gt 1e29) + (deep_kick_peak gt 1e29)
if missing > 0
  echo "error: a measurement failed"
else
  let ib_reg_before_na = reg_before * 1e9
  let ib_reg_dip_min_na = reg_dip * 1e9
  let ib_reg_after_na = reg_after * 1e9
  let dip_error_pct = 100 * (reg_after / reg_before - 1)
  let kick_peak_v = kick_peak
  let deep_error_pct = 100 * (deep_after / deep_before - 1)
  let deep_kick_peak_v = deep_kick_peak
  print ib_reg_before_na ib_reg_dip_min_na ib_reg_after_na dip_error_pct kick_peak_v deep_error_pct deep_kick_peak_v

  * recovery: the last time IB_REG is outside its 5% band, counted from the start of the supply's return
  let outside = abs(i(vreg) - reg_before) gt 0.05 * reg_before
  let last_outside = vecmax(outside * time)
  let deep_outside = abs(i(vdeep_reg) - deep_before) gt 0.05 * deep_before
  let deep_last_outside = vecmax(deep_outside * time)
  if (abs(dip_error_pct) > 5) or (last_outside > 400u)
    echo "error: the reference does not recover from the dip to 0.9 V"
  else
    let recover_us = (last_outside - 111u) * 1e6
    print recover_us
  end
  if (abs(deep_error_pct) > 5) or (deep_last_outside > 400u)
    echo "error: the reference does not recover from 200 us at 0 V"
  else
    let deep_recover_us = (deep_last_outside - 301u) * 1e6
    print deep_recover_us
  end
end
.endc
.end
