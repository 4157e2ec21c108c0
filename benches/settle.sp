* settle: whole macro woken at iwe and left to settle, for the DC benches' starting point

.include $ROOT/build/xschem/furlet_bias.spice
.include $ROOT/build/xschem/furlet_ctrl.spice
.include $ROOT/build/xschem/furlet_reg.spice
.include $ROOT/build/xschem/furlet_mirror.spice
.include $ROOT/spice/furlet.spice
.include $ROOT/spice/furlet_core.spice
.include $ROOT/benches/cell.spice

.param iwe=100n

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k
vbias bias_src 0 pwl(0 0 1u 0 1.01u {vdd})
rbias bias_src bias_en 1k
vce ce_src 0 pwl(0 0 25u 0 25.01u {vdd})
rce ce_src ce_en 1k
xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
von on 0 pwl(0 0 1u 0 1.01u 1)
vifar ifar 0 {iwe * 1e6}
vout out 0 0.6
viout iout out 0
.option method=gear

.control
set num_threads=1
tran 10n 600u 0 50n
set wr_vecnames
set wr_singlescale
wrdata settle.txt all
.endc
.end
