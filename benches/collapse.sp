* collapse: the macro released from a collapsed cell (0.17 V across it at 0.6 uA) with a small kick

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.param vdd=1.8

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
vifar ifar 0 0.6
vout out 0 0.6
viout iout out 0

* 1 nA for 1 us into CE at 10 us
ikick 0 ce pulse(0 1n 10u 10n 10n 1u 1)

* the collapsed state, held for the starting point only
.ic v(we)=1.0 v(re)=0.83 v(ce)=0.83 v(xcell.interface)=0.83

.control
set num_threads=1
save i(vwe) i(viout) v(we) v(re)
tran 100n 2m 0 1u
let cell = v(we) - v(re)
meas tran cell_start avg cell from=0 to=5u
meas tran cell_end avg cell from=1.9m to=2m
meas tran iwe_end avg i(vwe) from=1.9m to=2m
let start_mv = 1000 * cell_start
let iwe_end_na = 1e9 * iwe_end
let recovered_cell_mv = 1000 * abs(cell_end - 0.5)
print start_mv iwe_end_na recovered_cell_mv
.endc
.end
