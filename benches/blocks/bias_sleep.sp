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
xload_ctrl ctrl vdd bias_load
xload_reg reg vdd bias_load
xload_mir mir vdd bias_load

.option method=gear

.control
set num_threads=1
save i(vdd) v(reg) v(xdut.vgn) v(xdut.vcasn)
tran 10n 40u 0 100n
let sleep = 1e30
let vgn_end = 1e30
let vcasn_end = 1e30
let reg_end = 1e30
meas tran sleep avg i(vdd) from=20u to=40u
meas tran vgn_end find v(xdut.vgn) at=40u
meas tran vcasn_end find v(xdut.vcasn) at=40u
meas tran reg_end find v(reg) at=40u
if (sleep gt 1e29) + (vgn_end gt 1e29) + (vcasn_end gt 1e29) + (reg_end gt 1e29) > 0
  echo "error: a measurement failed"
else
  let sleep_na = -sleep * 1e9
  let vgn_v = vgn_end
  let vcasn_v = vcasn_end
  let reg_v = reg_end
  print sleep_na vgn_v vcasn_v reg_v
end
.endc
.end
