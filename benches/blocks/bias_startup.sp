* furlet_bias start-up from the all-off state
.include $ROOT/build/xschem/furlet_bias.spice

* consumer input: diode-connected PMOS to VDD
.subckt bias_load ib vdd
XM1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 10u 0 10.01u {vdd})
ren enable en 10k
xdut vdd 0 en ctrl reg mir furlet_bias

* 0 V sources read each output current
vctrl vdd ctrl_supply 0
vreg vdd reg_supply 0
vmir vdd mir_supply 0
xload_ctrl ctrl ctrl_supply bias_load
xload_reg reg reg_supply bias_load
xload_mir mir mir_supply bias_load

* Gear integration: trapezoidal rings sample to sample on these capacitive currents.
.option method=gear

.control
set num_threads=1
save v(vdd) i(vdd) i(vctrl) i(vreg) i(vmir) v(xdut.kick) v(xdut.vgn) @m.xdut.xmk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmsa.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[id]
tran 10n 100u 0 20n

* a failed meas keeps its old value, so each starts from a marker
let reg_final = 1e30
let reg_before = 1e30
let reg_off = 1e30
let ctrl_final = 1e30
let mir_final = 1e30
let vdd_final = 1e30
let startup_final = 1e30
let kick_final = 1e30
let kick_end = 1e30
let sense_final = 1e30
let reg_peak = 1e30

* final values, and the drift over the last 20 us
meas tran reg_final avg i(vreg) from=95u to=100u
meas tran reg_before avg i(vreg) from=75u to=80u
meas tran reg_off avg i(vreg) from=5u to=10u
meas tran ctrl_final avg i(vctrl) from=95u to=100u
meas tran mir_final avg i(vmir) from=95u to=100u
meas tran vdd_final avg i(vdd) from=95u to=100u
let injector = @m.xdut.xmk.msky130_fd_pr__nfet_01v8[id]
let sense = @m.xdut.xmsa.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[id]
meas tran startup_final avg injector from=95u to=100u
meas tran sense_final avg sense from=95u to=100u
meas tran kick_final avg v(xdut.kick) from=95u to=100u
let half_supply = v(vdd)[0] / 2
meas tran kick_end when v(xdut.kick)=$&half_supply fall=last
meas tran reg_peak max i(vreg) from=10u to=100u

let missing = (reg_final gt 1e29) + (reg_before gt 1e29) + (reg_off gt 1e29) + (ctrl_final gt 1e29) + (mir_final gt 1e29)
let missing = missing + (vdd_final gt 1e29) + (startup_final gt 1e29) + (sense_final gt 1e29) + (kick_final gt 1e29)
let missing = missing + (kick_end gt 1e29) + (reg_peak gt 1e29)
if missing > 0
  echo "error: a measurement failed"
else
  let ib_ctrl_na = ctrl_final * 1e9
  let ib_reg_na = reg_final * 1e9
  let ib_reg_off_na = reg_off * 1e9
  let ib_mir_na = mir_final * 1e9
  let vdd_ua = -vdd_final * 1e6
  let startup_na = startup_final * 1e9
  let sense_na = sense_final * 1e9
  let kick_final_v = kick_final
  let kick_us = (kick_end - 10u) * 1e6
  let ib_reg_peak_na = reg_peak * 1e9
  print ib_reg_off_na ib_ctrl_na ib_reg_na ib_mir_na vdd_ua startup_na sense_na kick_final_v kick_us ib_reg_peak_na
  if kick_final > half_supply
    echo "error: the start-up still injects at the end"
  end

  * settling: the last time IB_REG is outside the 5% band
  if reg_final > 1e-8
    let outside = abs(i(vreg) - reg_final) gt 0.05 * reg_final
    let last_outside = vecmax(outside * time)
    if (last_outside < 90u) and (abs(reg_before / reg_final - 1) < 0.01)
      let ref_settle_us = (last_outside - 10u) * 1e6
      print ref_settle_us
      if ref_settle_us > 20
        echo "error: IB_REG takes more than 20 us to settle"
      end
    else
      echo "error: IB_REG does not settle within the run"
    end
  else
    echo "error: IB_REG carries no current at the end"
  end
end
.endc
.end
