* transfer: IOUT/IWE over the Faradaic current range, output pin held at vout

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.param vdd=1.8 vout=0.6

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k
* wakes as the sequencer orders it: bias at 5 us, the control amplifier 40 us later
ven en_src 0 pwl(0 0 5u 0 5.1u {vdd})
ren en_src bias_en 1k
vce ce_src 0 pwl(0 0 45u 0 45.1u {vdd})
rce ce_src ce_en 1k

xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
von on 0 pwl(0 0 5u 0 5.1u 1)
vout out 0 {vout}
viout iout out 0

* IFAR in uA: a staircase up from 100 nA to 1 uA and down to 10 nA, 1 us edges. Each level is held
* 250 us (400 us below 100 nA), several loop time constants, and read as the mean of its last 20 us.
* A staircase in time from the all-off state, and not a DC sweep: the macro's DC equations also have
* states with the cell collapsed or the reference off, and Newton continuation under the sign-off's
* HSPICE-compatible mode lands there near 0.6 uA; the transient holds the cell through every level.
vifar ifar 0 pwl(0u 0.1 250u 0.1 251u 0.2 500u 0.2 501u 0.3 750u 0.3 751u 0.5 1000u 0.5 1001u 0.7
+ 1250u 0.7 1251u 1.0 1500u 1.0 1501u 0.7 1750u 0.7 1751u 0.5 2000u 0.5 2001u 0.3 2250u 0.3 2251u 0.2
+ 2500u 0.2 2501u 0.1 2750u 0.1 2751u 0.07 3150u 0.07 3151u 0.05 3550u 0.05 3551u 0.03 3950u 0.03
+ 3951u 0.02 4350u 0.02 4351u 0.015 4750u 0.015 4751u 0.01)

.control
set num_threads=1
save i(vwe) i(viout) v(we) v(re)
tran 1u 5150u 0 2u
* ends of the holds in us; the first 14 levels are at 30 nA or more
compose ends values 250 500 750 1000 1250 1500 1750 2000 2250 2500 2750 3150 3550 3950 4350 4750 5150
let errors = vector(17)
let cells = vector(17)
let levels = vector(17)
let deviations = vector(17)
let k = 0
while k < 17
  let t1 = ends[k] * 1e-6
  let t0 = t1 - 20e-6
  meas tran iwe_level avg i(vwe) from=$&t0 to=$&t1
  meas tran iout_level avg i(viout) from=$&t0 to=$&t1
  meas tran cell_level avg v(we) from=$&t0 to=$&t1
  meas tran re_level avg v(re) from=$&t0 to=$&t1
  let levels[k] = iwe_level
  let deviations[k] = 100 * (iout_level / iwe_level - 1)
  let errors[k] = 100 * abs(iout_level / iwe_level - 1)
  let cells[k] = 1000 * abs(cell_level - re_level - 0.5)
  let k = k + 1
end
let error30_pct = vecmax(errors[0,13])
let error_pct = vecmax(errors)
let cell_error_max_mv = vecmax(cells)
print errors
print levels deviations > transfer_levels.txt
print error_pct error30_pct cell_error_max_mv
.endc
.end
