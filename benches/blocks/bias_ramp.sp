* furlet_bias supply ramp from 0 V with EN tied to the supply
.include $ROOT/build/xschem/furlet_bias.spice

* consumer input: diode-connected PMOS to VDD
.subckt bias_load ib vdd
XM1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* supply from 0 V to the corner's value in 1 ms
vramp ramp 0 pwl(0 0 1m {vdd})
xdut ramp 0 ramp ctrl reg mir furlet_bias
vreg ramp reg_supply 0
xload_ctrl ctrl ramp bias_load
xload_reg reg reg_supply bias_load
xload_mir mir ramp bias_load

* second copy on a steady supply, started by an EN step, gives the final value
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 10u 0 10.01u {vdd})
ren enable en 10k
xref vdd 0 en ref_ctrl ref_reg ref_mir furlet_bias
vref vdd ref_supply 0
xref_ctrl ref_ctrl vdd bias_load
xref_reg ref_reg ref_supply bias_load
xref_mir ref_mir vdd bias_load

.option method=gear

.control
set num_threads=1
save v(ramp) i(vreg) i(vref) v(xdut.kick) v(xdut.vgp)
tran 100n 1.2m 0 1u

let reg_end = 1e30
let ref_end = 1e30
let kick_peak = 1e30
meas tran reg_end avg i(vreg) from=1.15m to=1.2m
meas tran ref_end avg i(vref) from=1.15m to=1.2m
meas tran kick_peak max v(xdut.kick) from=0 to=1.2m
if (reg_end gt 1e29) + (ref_end gt 1e29) + (kick_peak gt 1e29) > 0
  echo "error: a measurement failed"
else
  let ib_reg_na = reg_end * 1e9
  let ib_reg_ref_na = ref_end * 1e9
  let ramp_error_pct = 100 * (reg_end / ref_end - 1)
  let kick_peak_v = kick_peak
  print ib_reg_na ib_reg_ref_na ramp_error_pct kick_peak_v

  * supply at which IB_REG last enters its 5% band
  let outside = abs(i(vreg) - ref_end) gt 0.05 * ref_end
  let last_outside = vecmax(outside * time)
  if abs(ramp_error_pct) > 5
    echo "error: the reference is not on at the end of the ramp"
  else
    let on_supply = 1e30
    meas tran on_supply find v(ramp) at=$&last_outside
    if on_supply gt 1e29
      echo "error: a measurement failed"
    else
      let on_supply_v = on_supply
      print on_supply_v
    end
  end
end
.endc
.end
