* furlet_seq wake-up sequence at 0.95 MHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/furlet_seq.spice

.param period=1.05263u
.param enable_time={10.5*period+10n}

* supply ramp, reset held low for the first 3 us
vcc vccd 0 pwl(0 0 1u {vdd})
vrst rst_source 0 pwl(0 0 3u 0 3.005u {vdd})
rrst rst_source rst_n 1k

* EN is launched 10 ns after a rising CLK edge
vclk clk_source 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {enable_time} 0 {enable_time+5n} {vdd})
ren en_source en 1k

* DELAY = 2
xseq clk rst_n en 0 vccd 0 bias ce ready vccd 0 furlet_seq

* At the default reltol, and still at 1e-4, the flops race in the solver and take both clock edges.
.option method=gear reltol=1e-5

.control
set num_threads=1
save i(vcc) v(clk) v(en) v(bias) v(ce) v(ready)
tran 0.5n 109u 0 1n uic

* clock period and EN edge
let edge5 = 1e30
let edge6 = 1e30
let en_rise = 1e30
let bias_rise = 1e30
let ce_rise = 1e30
let ready_rise = 1e30
meas tran edge5 when v(clk)=0.8 rise=5
meas tran edge6 when v(clk)=0.8 rise=6
meas tran en_rise when v(en)=0.8 rise=1
meas tran bias_rise when v(bias)=0.8 rise=1
meas tran ce_rise when v(ce)=0.8 rise=1
meas tran ready_rise when v(ready)=0.8 rise=1
if (edge6 gt 1e29) + (en_rise gt 1e29) + (bias_rise gt 1e29) + (ce_rise gt 1e29) + (ready_rise gt 1e29) > 0
  echo "error: an edge was not found"
  quit
end
let clock = edge6 - edge5

* every output must stay up once it is asserted
let bias_low = 1e30
let ce_low = 1e30
let ready_low = 1e30
let bias_settled = bias_rise + 20n
let ce_settled = ce_rise + 20n
let ready_settled = ready_rise + 20n
meas tran bias_low min v(bias) from=$&bias_settled to=109u
meas tran ce_low min v(ce) from=$&ce_settled to=109u
meas tran ready_low min v(ready) from=$&ready_settled to=109u

* supply current over whole clock periods
let sleep_start = edge5
let sleep_stop = edge5 + 4 * clock
let count_start = bias_rise + 2 * clock
let count_stop = bias_rise + 22 * clock
let ready_start = ready_rise + clock
let ready_stop = ready_rise + 3 * clock
let sleep = 1e30
let counting = 1e30
let after_ready = 1e30
meas tran sleep avg i(vcc) from=$&sleep_start to=$&sleep_stop
meas tran counting avg i(vcc) from=$&count_start to=$&count_stop
meas tran after_ready avg i(vcc) from=$&ready_start to=$&ready_stop
if (bias_low gt 1e29) + (ce_low gt 1e29) + (ready_low gt 1e29) + (sleep gt 1e29) + (counting gt 1e29) + (after_ready gt 1e29) > 0
  echo "error: a measurement failed"
else
  let clock_us = clock * 1e6
  let bias_clocks = (bias_rise - en_rise) / clock
  let ce_clocks = (ce_rise - bias_rise) / clock
  let ready_clocks = (ready_rise - ce_rise) / clock
  let bias_low_v = bias_low
  let ce_low_v = ce_low
  let ready_low_v = ready_low
  let sleep_na = -sleep * 1e9
  let counting_ua = -counting * 1e6
  let ready_na = -after_ready * 1e9
  print clock_us bias_clocks ce_clocks ready_clocks bias_low_v ce_low_v ready_low_v sleep_na counting_ua ready_na
end
.endc

.end
