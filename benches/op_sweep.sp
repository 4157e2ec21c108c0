* op_sweep: plain operating points of the macro on a resistor cell from 500 kohm to 50 Mohm

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.param vdd=1.8 rcell=1meg

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k
ven en_src 0 {vdd}
ren en_src en 1k

xdut vdd 0 vref vset we_pin re ce iout en en furlet
vwe we_pin we 0
xcell ce re we 0 0 furlet_cell rs=1m cdl=1f rct={rcell} e0=0
vout out 0 0.6
viout iout out 0

.control
set num_threads=1
let cell_mv = vector(20)
let copy_pct = vector(20)
let point = 0
foreach resistance 500k 637k 812k 1.03meg 1.32meg 1.68meg 2.14meg 2.73meg 3.48meg 4.43meg 5.65meg 7.2meg 9.17meg 11.7meg 14.9meg 19meg 24.2meg 30.8meg 39.3meg 50meg
  alterparam rcell = $resistance
  reset
  optran 0 0 0 20u 5m 0
  op
  let cell = 1000 * (v(we) - v(re)) - 500
  let copy = 100 * (i(viout) / i(vwe) - 1)
  let cell_mv[point] = cell
  let copy_pct[point] = copy
  echo "rcell $resistance: cell $&cell mV, copy $&copy %"
  let point = point + 1
end

* worst of the 20 points
let op_cell_mv = vecmax(abs(cell_mv))
let op_copy_pct = vecmax(abs(copy_pct))
print op_cell_mv op_copy_pct
.endc
.end
