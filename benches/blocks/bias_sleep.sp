* furlet_bias power-down current
.include $ROOT/build/xschem/furlet_bias.spice

* consumer input: diode-connected PMOS to VDD
.subckt bias_load ib vdd
XM1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

vdd vdd 0 {vdd}
ven enable 0 0
ren enable en 10k
xdut vdd 0 en ctrl reg mir furlet_bias

* 0 V sources read each output current
vctrl vdd ctrl_supply 0
vreg vdd reg_supply 0
vmir vdd mir_supply 0
xload_ctrl ctrl ctrl_supply bias_load
xload_reg reg reg_supply bias_load
xload_mir mir mir_supply bias_load

.option method=gear

.control
set num_threads=1
save i(vdd) i(vctrl) i(vreg) i(vmir) v(reg) v(xdut.vgn) v(xdut.vcasn) v(xdut.kick) v(xdut.sense) @m.xdut.xmk.msky130_fd_pr__nfet_01v8[id]
tran 10n 40u 0 100n
let sleep = 1e30
let vgn_end = 1e30
let vcasn_end = 1e30
let reg_end = 1e30
let outputs = 1e30
let injector = 1e30
let kick_end = 1e30
let sense_end = 1e30
let total_out = i(vctrl) + i(vreg) + i(vmir)
let injector_current = @m.xdut.xmk.msky130_fd_pr__nfet_01v8[id]
meas tran sleep avg i(vdd) from=20u to=40u
meas tran outputs avg total_out from=20u to=40u
meas tran injector avg injector_current from=20u to=40u
meas tran vgn_end find v(xdut.vgn) at=40u
meas tran vcasn_end find v(xdut.vcasn) at=40u
meas tran reg_end find v(reg) at=40u
meas tran kick_end find v(xdut.kick) at=40u
meas tran sense_end find v(xdut.sense) at=40u
let missing = (sleep gt 1e29) + (outputs gt 1e29) + (injector gt 1e29) + (vgn_end gt 1e29)
let missing = missing + (vcasn_end gt 1e29) + (reg_end gt 1e29) + (kick_end gt 1e29) + (sense_end gt 1e29)
if missing > 0
  echo "error: a measurement failed"
else
  let sleep_na = -sleep * 1e9
  let outputs_pa = outputs * 1e12
  let injector_pa = injector * 1e12
  let vgn_v = vgn_end
  let vcasn_v = vcasn_end
  let reg_v = reg_end
  let kick_v = kick_end
  let sense_v = sense_end
  print sleep_na outputs_pa injector_pa vgn_v vcasn_v reg_v kick_v sense_v
  if sleep_na > 0.2
    echo "error: power-down current above 0.2 nA"
  end
end
.endc
.end
