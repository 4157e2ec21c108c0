* transfer: DC sweep of the Faradaic current with the output pin held at vout

.include $ROOT/spice/furlet.spice
.include $ROOT/spice/furlet_core.spice
.include $ROOT/benches/cell.spice
.param vdd=1.8 vout=0.6

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k
ven en_src 0 {vdd}
ren en_src bias_en 1k
rce en_src ce_en 1k

xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
von on 0 1
vifar ifar 0 0.1
vout out 0 {vout}
viout iout out 0

* IFAR is in uA, so the sweep runs from 10 nA to 1 uA in 10 nA steps
.control
set num_threads=1
save i(vwe) i(viout) v(we) v(re)
dc vifar 0.01 1.0 0.01
let errors = 100 * abs(i(viout) / i(vwe) - 1)
let error_pct = vecmax(errors)
let error30_pct = vecmax(errors[2,length(errors)-1])
let cell = v(we) - v(re)
let cell_error_max_mv = 1000 * vecmax(abs(cell - 0.5))
print error_pct error30_pct cell_error_max_mv
.endc
.end
