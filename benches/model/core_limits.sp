* model: the core's largest WE current with G pulled down, and its pin leakage in power-down

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k

* enabled, WE and WE_SENSE held below VREF, so the amplifier pulls G down
ven en_src 0 {vdd}
ren en_src en 1k
ibreg ib_reg 0 100n
ibmir ib_mir 0 100n
xon vdd 0 en vref we_on we_on iout_on ib_reg ib_mir furlet_core
vweon we_on 0 0.9
vouton iout_on 0 0.6

* powered down, WE at VREF and IOUT at each end of its range
ren_off en_off 0 1k
xlow vdd 0 en_off vref we_low we_low iout_low ib_low1 ib_low2 furlet_core
vwelow we_low 0 1.0
voutlow iout_low 0 0.3
xhigh vdd 0 en_off vref we_high we_high iout_high ib_high1 ib_high2 furlet_core
vwehigh we_high 0 1.0
vouthigh iout_high 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vweon) i(vwelow) i(voutlow) i(vouthigh)

* current into WE against its level
dc vweon 0 0.95 0.05
let source = i(vweon)
wrdata core_recharge.txt source

* leakage out of the pins against temperature
dc temp 0 70 5
let we_leak = i(vwelow)
let out_low_leak = i(voutlow)
let out_high_leak = i(vouthigh)
wrdata core_leak.txt we_leak out_low_leak out_high_leak
.endc
.end
