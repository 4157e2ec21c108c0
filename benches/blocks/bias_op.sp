* furlet_bias plain operating point with EN high, no nodeset or initial condition
.include $ROOT/build/xschem/furlet_bias.spice

* consumer input: diode-connected PMOS to VDD
.subckt bias_load ib vdd
XM1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

vdd vdd 0 {vdd}
xdut vdd 0 vdd ctrl reg mir furlet_bias
vreg vdd reg_supply 0
xload_ctrl ctrl vdd bias_load
xload_reg reg reg_supply bias_load
xload_mir mir vdd bias_load

* second copy started by an EN step in the transient gives the value to compare with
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
op
let ib_reg_op_na = i(vreg) * 1e9
let ib_copy_off_pa = i(vref) * 1e12
let kick_v = v(xdut.kick)
let sense_v = v(xdut.sense)
let vgn_v = v(xdut.vgn)
let vgp_v = v(xdut.vgp)
let vcasn_v = v(xdut.vcasn)
let n1_v = v(xdut.n1)
let nr_mv = v(xdut.nr) * 1e3
let sm_v = v(xdut.sm)
let injector_na = @m.xdut.xmk.msky130_fd_pr__nfet_01v8[id] * 1e9
let msa_na = @m.xdut.xmsa.msky130_fd_pr__nfet_01v8[id] * 1e9
let msn_na = @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[id] * 1e9
let sense_na = msa_na + msn_na
let sense_margin = 0.5 * msa_na / msn_na
print ib_reg_op_na ib_copy_off_pa vgp_v vgn_v vcasn_v n1_v nr_mv sm_v sense_v kick_v injector_na msa_na msn_na sense_na sense_margin
if kick_v > v(vdd) / 2
  echo "error: the start-up injects at the operating point"
end

save i(vref)
tran 20n 60u 0 100n
let ref_final = 1e30
meas tran ref_final avg i(vref) from=50u to=60u
if ref_final gt 1e29
  echo "error: a measurement failed"
else
  let ib_reg_started_na = ref_final * 1e9
  let op_ratio = op1.ib_reg_op_na / ib_reg_started_na
  print ib_reg_started_na op_ratio
  if op_ratio < 0.5
    echo "error: the operating point has the reference off"
  end
end
.endc
.end
