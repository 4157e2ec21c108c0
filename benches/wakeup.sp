* wakeup: a 1 uA reading, a sleep that relaxes the 100 pF cell, then the timed wake-up at iwake

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.include $ROOT/benches/sequencer_cosim.spice
.param vdd=1.8 iwake=100n

* the sequencer's supply follows VDD, so that a supply crossing moves both
vvdd vdd 0 {vdd}
vvccd vccd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k

* first reading 5 us to 205 us, sleep to 1205 us, timed wake-up from 1205.53 us
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 5.53u 0 5.54u {vdd} 205.53u {vdd} 205.54u 0 1205.53u 0 1205.54u {vdd})
ren en_src en 1k
xseq clk rst_n en 0 vccd 0 bias_en ce_en ready furlet_seq_cosim supply={vdd}

xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
vout out 0 0.6
viout iout out 0

* the cell stays relaxed until CE_EN, then its equilibrium and Faradaic current come on
* together; 1 uA for the first reading, iwake after the sleep
eon on 0 ce_en 0 {1 / vdd}
vlevel level 0 pwl(0 1 700u 1 700.01u {iwake * 1e6})
bifar ifar 0 v = v(on) * v(level)

.csparam supply={vdd}

.control
set num_threads=1
save i(viout) v(we) v(re) v(ready) v(xcell.interface) v(en) v(bias_en) v(ce_en)
tran 10n 2000u 0 50n

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt i(viout) v(we) v(re) v(xcell.interface) v(en) v(bias_en) v(ce_en) v(ready)

* the tail after a recharge lasts a few hundred microseconds, so the final value is read 745 to 795 us after EN
let layer = v(we) - v(xcell.interface)
let cell = v(we) - v(re)
meas tran final avg i(viout) from=1950u to=2000u
let half = supply / 2
meas tran t_ready when v(ready)=$&half rise=2
meas tran layer_final avg layer from=1950u to=2000u
meas tran layer_peak max layer from=1205u to=2000u
meas tran cell_end avg cell from=1950u to=2000u
let error = abs(i(viout) / final - 1)
meas tran t_settle when error=0.02 cross=last from=1205.53u to=2000u
meas tran ready_error max error from=$&t_ready to=2000u
let settle_us = 1e6 * (t_settle - 1205.53u)
let ready_us = 1e6 * (t_ready - 1205.53u)
let ready_error_pct = 100 * ready_error
let overshoot_mv = 1000 * (layer_peak - layer_final)
let cell_error_mv = 1000 * (cell_end - 0.5)
let final_na = 1e9 * final
print settle_us ready_us ready_error_pct overshoot_mv cell_error_mv final_na
.endc
.end
