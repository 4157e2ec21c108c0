* wakeup_discharged: the timed wake-up at 100 nA with every cell pin starting at 0 V or at VDD

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.include $ROOT/benches/sequencer_cosim.spice
.param vdd=1.8 vccd=1.8 start=0

vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k

* wake-up from 5.53 us
vclk clk_src 0 pulse(0 {vccd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vccd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 5.53u 0 5.54u {vccd})
ren en_src en 1k
xseq clk rst_n en 0 vccd 0 bias_en ce_en ready furlet_seq_cosim

xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
* the cell is biased from EN: its equilibrium source and Faradaic current come on at EN, so it
* recharges its own double layer through Rct during the bias wait, unlike the wakeup bench's cell
xcell ce re we on ifar furlet_cell cdl=100p
vout out 0 0.6
viout iout out 0
von on 0 pwl(0 0 5.53u 0 5.54u 1)
vifar ifar 0 pwl(0 0 5.53u 0 5.54u 0.1)

* every cell node and pin at the same level, 0 V or VDD, with the double layer and the control
* amplifier's CE to WE branch discharged on both sides of its switch
.ic v(we)={start * vdd} v(we_pin)={start * vdd} v(re)={start * vdd} v(ce)={start * vdd}
+ v(xcell.interface)={start * vdd} v(xcell.solution)={start * vdd} v(xcell.layer)={start * vdd}
+ v(xdut.xctrl.cz)={start * vdd} v(xdut.xctrl.cs)={start * vdd}

.csparam vccd_level={vccd}

.control
set num_threads=1
save i(viout) v(we) v(re) v(ready)
tran 10n 500u 0 50n uic
let cell = v(we) - v(re)
meas tran final avg i(viout) from=450u to=500u
let half = vccd_level / 2
meas tran t_ready when v(ready)=$&half rise=1
meas tran cell_end avg cell from=450u to=500u
let error = abs(i(viout) / final - 1)
meas tran t_settle when error=0.02 cross=last from=5.53u to=500u
meas tran ready_error max error from=$&t_ready to=500u
let settle_us = 1e6 * (t_settle - 5.53u)
let ready_us = 1e6 * (t_ready - 5.53u)
let ready_error_pct = 100 * ready_error
let cell_error_mv = 1000 * (cell_end - 0.5)
let final_na = 1e9 * final
print settle_us ready_us ready_error_pct cell_error_mv final_na
.endc
.end
