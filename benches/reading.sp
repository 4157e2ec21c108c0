* reading: whole macro with its sequencer, stepped Faradaic current at a 0.5 V cell potential

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.include $ROOT/benches/sequencer_cosim.spice
.param vdd=1.8 vccd=1.8

* supplies and references
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k

* chip controls: 1 MHz clock, reset released, DELAY = 2; EN moves 30 ns after a rising CLK edge, as the port gate needs
vclk clk_src 0 pulse(0 {vccd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vccd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 5.53u 0 5.54u {vccd})
ren en_src en 1k
xseq clk rst_n en 0 vccd 0 bias_en ce_en ready furlet_seq_cosim

* macro and cell; IOUT into a node held at 0.6 V
xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
vout out 0 0.6
viout iout out 0

* cell switched on with the request, Faradaic steps of 100 nA, 1 uA, 10 nA and 300 nA
von on 0 pwl(0 0 5.53u 0 5.54u 1)
vifar ifar 0 pwl(0 0 5.53u 0 5.54u 0.1 300u 0.1 300.1u 1 500u 1 500.1u 0.01 800u 0.01 800.1u 0.3)

.csparam vccd_level={vccd}

.control
set num_threads=1
save i(vwe) i(viout) v(we) v(re) v(ready) v(bias_en) v(ce_en)
tran 10n 1000u 0 20n
let cell = v(we) - v(re)

meas tran iwe1 avg i(vwe) from=280u to=300u
meas tran iout1 avg i(viout) from=280u to=300u
meas tran cell1 avg cell from=280u to=300u
meas tran iwe2 avg i(vwe) from=480u to=500u
meas tran iout2 avg i(viout) from=480u to=500u
meas tran cell2 avg cell from=480u to=500u
meas tran iwe3 avg i(vwe) from=780u to=800u
meas tran iout3 avg i(viout) from=780u to=800u
meas tran cell3 avg cell from=780u to=800u
meas tran iwe4 avg i(vwe) from=980u to=1000u
meas tran iout4 avg i(viout) from=980u to=1000u
meas tran cell4 avg cell from=980u to=1000u
let half = vccd_level / 2
meas tran t_ready when v(ready)=$&half rise=1

let step_errors = 100 * abs(vector(4))
let step_errors[0] = 100 * abs(iout1 / iwe1 - 1)
let step_errors[1] = 100 * abs(iout2 / iwe2 - 1)
let step_errors[2] = 100 * abs(iout3 / iwe3 - 1)
let step_errors[3] = 100 * abs(iout4 / iwe4 - 1)
let step_error_pct = vecmax(step_errors)
let cell_error_100n_mv = 1000 * (cell1 - 0.5)
let cell_error_1u_mv = 1000 * (cell2 - 0.5)
let cell_error_10n_mv = 1000 * (cell3 - 0.5)
let cell_error_300n_mv = 1000 * (cell4 - 0.5)
let cell_errors = 1000 * abs(vector(4))
let cell_errors[0] = 1000 * abs(cell1 - 0.5)
let cell_errors[1] = 1000 * abs(cell2 - 0.5)
let cell_errors[2] = 1000 * abs(cell3 - 0.5)
let cell_errors[3] = 1000 * abs(cell4 - 0.5)
let cell_step_error_mv = vecmax(cell_errors)
let ready_us = 1e6 * (t_ready - 5.53u)
print step_error_pct cell_step_error_mv cell_error_100n_mv cell_error_1u_mv cell_error_10n_mv cell_error_300n_mv ready_us
print iwe1 iwe2 iwe3 iwe4
.endc
.end
