* wakeup: a 1 uA reading, a sleep that relaxes the 100 pF cell, then the timed wake-up at iwake

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.include $ROOT/benches/sequencer_cosim.spice
.param vdd=1.8 vccd=1.8 iwake=100n

vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k

* first reading 5 us to 205 us, sleep to 1205 us, timed wake-up from 1205.53 us
vclk clk_src 0 pulse(0 {vccd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vccd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 5.53u 0 5.54u {vccd} 205.53u {vccd} 205.54u 0 1205.53u 0 1205.54u {vccd})
ren en_src en 1k
xseq clk rst_n en 0 vccd 0 bias_en ce_en ready furlet_seq_cosim

xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
vout out 0 0.6
viout iout out 0

* the cell follows the request; 1 uA for the first reading, iwake after the sleep
von on 0 pwl(0 0 5.53u 0 5.54u 1 205.53u 1 205.54u 0 1205.53u 0 1205.54u 1)
vifar ifar 0 pwl(0 0 5.53u 0 5.54u 1 205.53u 1 205.54u 0 1205.53u 0 1205.54u {iwake * 1e6})

.csparam vccd_level={vccd}

.control
set num_threads=1
save i(viout) v(we) v(re) v(ready) v(xcell.interface) v(en) v(bias_en) v(ce_en)
tran 10n 1500u 0 50n

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt i(viout) v(we) v(re) v(xcell.interface) v(en) v(bias_en) v(ce_en) v(ready)

let layer = v(we) - v(xcell.interface)
let cell = v(we) - v(re)
meas tran final avg i(viout) from=1450u to=1500u
let half = vccd_level / 2
meas tran t_ready when v(ready)=$&half rise=2
meas tran layer_final avg layer from=1450u to=1500u
meas tran layer_peak max layer from=1205u to=1500u
meas tran cell_end avg cell from=1450u to=1500u
let error = abs(i(viout) / final - 1)
meas tran t_settle when error=0.02 cross=last from=1205.53u to=1500u
meas tran ready_error max error from=$&t_ready to=1500u
let settle_us = 1e6 * (t_settle - 1205.53u)
let ready_us = 1e6 * (t_ready - 1205.53u)
let ready_error_pct = 100 * ready_error
let overshoot_mv = 1000 * (layer_peak - layer_final)
let cell_error_mv = 1000 * (cell_end - 0.5)
let final_na = 1e9 * final
print settle_us ready_us ready_error_pct overshoot_mv cell_error_mv final_na
.endc
.end
