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

* IFAR is in uA. Both sweeps start at 100 nA, where the DC benches' starting point was settled.
* start from the settled macro, since states with the reference or the sense device off are DC solutions too
.include $ROOT/build/nodeset/macro.spice

.control
set num_threads=1
save i(vwe) i(viout) v(we) v(re)
dc vifar 0.1 1.0 0.01
let errors_up = 100 * abs(i(viout) / i(vwe) - 1)
let cell_up = 1000 * vecmax(abs(v(we) - v(re) - 0.5))
dc vifar 0.1 0.01 -0.01
let errors_down = 100 * abs(i(viout) / i(vwe) - 1)
let cell_down = 1000 * vecmax(abs(v(we) - v(re) - 0.5))
let error30_pct = max(vecmax(dc1.errors_up), vecmax(errors_down[0,7]))
let error_pct = max(error30_pct, vecmax(errors_down))
let cell_error_max_mv = max(dc1.cell_up, cell_down)
print error_pct error30_pct cell_error_max_mv
.endc
.end
