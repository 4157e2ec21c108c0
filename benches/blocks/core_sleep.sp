* furlet_core supply current active and in power-down, WE and IOUT leakage

.include $ROOT/build/core/furlet_core.spice

* EN falls at 300 us with a 20 ns edge
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 {vdd} 300u {vdd} 300.02u 0)
ren en_src en 1k
vref vref_src 0 1.0
rref vref_src vref 10k

* bias stand-ins stop with EN, as furlet_bias does
ibreg ib_reg 0 pwl(0 100n 300u 100n 300.02u 0)
ibmir ib_mir 0 pwl(0 100n 300u 100n 300.02u 0)

xcore vdd 0 en vref we we iout ib_reg ib_mir furlet_core

* cell stand-in: 100 nA while reading, none in power-down
vwe we we_cell 0
icell we_cell 0 pwl(0 100n 300u 100n 300.02u 0)
rct we_cell vref_src 1meg

* IOUT at the low end of its range, where the copy drain sees the most reverse bias
vout out_src 0 0.3
viout iout out_src 0

.nodeset v(we)=1.0

.control
set num_threads=1
save i(vdd) i(vwe) i(viout)
tran 100n 1.3m
let active_ua = -1
let sleep_na = -1
let we_leak_pa = 0
let iout_leak_pa = 0
let own = i(vdd) + i(vwe) + i(viout)
meas tran active_ua avg own from=200u to=300u
meas tran sleep_na avg i(vdd) from=1.1m to=1.3m
meas tran we_leak_pa avg i(vwe) from=1.1m to=1.3m
meas tran iout_leak_pa avg i(viout) from=1.1m to=1.3m
if active_ua = -1 or sleep_na = -1
  echo "supply measurement failed"
else
  let active_ua = -active_ua * 1e6
  let sleep_na = -sleep_na * 1e9
  let we_leak_pa = we_leak_pa * 1e12
  let iout_leak_pa = iout_leak_pa * 1e12
  echo "active_ua = $&active_ua"
  echo "sleep_na = $&sleep_na"
  echo "we_leak_pa = $&we_leak_pa"
  echo "iout_leak_pa = $&iout_leak_pa"
end
.endc
.end
