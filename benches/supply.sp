* supply: VDD and VCCD current while reading at 100 nA and in power-down, sequencer as transistors

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.include $ROOT/build/seq/furlet_seq.spice
.param vdd=1.8 vccd=1.8

vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k

* the chip's clock runs 5% fast throughout, power-down included
vclk clk_src 0 pulse(0 {vccd} 0.5u 5n 5n 0.4662u 0.95238u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vccd})
rrst rst_src rst_n 1k
* EN moves about 25 ns after a rising CLK edge at the pin (edges 3 and 118), as the sequencer's port gate needs
ven en_src 0 pwl(0 0 3.383u 0 3.393u {vccd} 112.905u {vccd} 112.915u 0)
ren en_src en 1k
xseq clk rst_n en 0 vccd 0 bias_en ce_en ready vccd 0 furlet_seq

xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
von on 0 pwl(0 0 3.383u 0 3.393u 1 112.905u 1 112.915u 0)
vifar ifar 0 pwl(0 0 3.383u 0 3.393u 0.1 112.905u 0.1 112.915u 0)
vout out 0 0.6
viout iout out 0

* At the default reltol, and still at 1e-4, the mapped flops race in the solver: a flop takes both clock
* edges and the counter never reaches its compare values. At 3e-5 it counts right at all three corners.
* Most of the run is device evaluation in the sequencer's 88 counted clocks, so unchanged devices are
* bypassed, KLU solves, and the longest step is 25 ns; the count and its timing are checked below.
.option reltol=3e-5 bypass=1 klu

.control
set num_threads=1
save i(vvdd) i(vvccd) i(vwe) i(viout) v(ce_en) v(ready)
tran 10n 173u 0 25n
let macro = -i(vvdd) - i(vvccd) - i(vwe) - i(viout)
let supplies = -i(vvdd) - i(vvccd)
let sequencer = -i(vvccd)
* reading from 4 us after READY (about 88 us) to EN falling; power-down from 40 us after EN falls, once
* the internal nodes' discharge tail (12 nA just after EN falls at tt) is down to about 2 nA
meas tran active avg macro from=92u to=112u
meas tran sequencer_active avg sequencer from=92u to=112u
meas tran sleep avg supplies from=153u to=173u
meas tran sequencer_sleep avg sequencer from=153u to=173u
let active_ua = 1e6 * active
let sleep_na = 1e9 * sleep
let sequencer_active_na = 1e9 * sequencer_active
let sequencer_sleep_na = 1e9 * sequencer_sleep

* the active window must follow READY, so the sequence is timed too
meas tran ce_rise when v(ce_en)=0.8 rise=1
meas tran ready_rise when v(ready)=0.8 rise=1
let ce_us = 1e6 * (ce_rise - 3.393e-6)
let ready_us = 1e6 * (ready_rise - 3.393e-6)
* a READY after the active window's start leaves the currents unprinted, so the run fails
if ready_rise < 92e-6
  print active_ua sleep_na sequencer_active_na sequencer_sleep_na ce_us ready_us
else
  echo "error: READY rose after the active window began"
  print ce_us ready_us
end
.endc
.end
