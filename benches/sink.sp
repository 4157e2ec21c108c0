* sink: the control amplifier's largest CE sink, with the cell short of its set point

vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k

* enabled, a relaxed cell: RE at WE, so the first stage is driven to its limit and CE is held at 0.5 V
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en ib_ctrl ib_reg ib_mir furlet_bias
rreg ib_reg vdd 1meg
rmir ib_mir vdd 1meg
xsink vdd 0 en en re vset we vref ce ib_ctrl we furlet_ctrl
vwe we 0 1.0
vre re 0 1.0
vce ce 0 0.5

.control
set num_threads=1
save i(vce)
op
let sink_ua = -1e6 * i(vce)
print sink_ua
.endc
.end
