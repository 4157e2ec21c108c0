* resistive_tran: the macro on a resistor dummy cell, kicked, with a step short enough to show the loops ringing

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.param vdd=1.8 rcell=1meg

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
ven en_src 0 {vdd}
ren en_src en 1k

* VSET kicked by 10 mV for 1 us
vset vset_src 0 pwl(0 0.5 100u 0.5 100.01u 0.51 101u 0.51 101.01u 0.5)
rset vset_src vset 10k

xdut vdd 0 vref vset we_pin re ce iout en en furlet
vwe we_pin we 0
xcell ce re we 0 0 furlet_cell rs=1m cdl=1f rct={rcell} e0=0
vout out 0 0.6
viout iout out 0

.control
set num_threads=1

* operating point by the datasheet's recipe, then 300 us in steps of 20 ns, under a tenth of the period at
* the fastest crossover (460 kHz, ff_hot)
optran 0 0 0 20u 5m 0
save v(we) v(re) i(vwe) i(viout)
tran 20n 300u 0 20n
let cell = v(we) - v(re)
meas tran cell_high max cell from=200u to=300u
meas tran cell_low min cell from=200u to=300u
meas tran cell_end avg cell from=280u to=300u
let cell_pp_mv = 1000 * (cell_high - cell_low)
let cell_end_mv = 1000 * cell_end - 500
print cell_pp_mv cell_end_mv
.endc
.end
