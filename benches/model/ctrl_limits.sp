* model: the control amplifier's compensation branch, with the bias off

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k

* bias off and CE_EN high, so the branch switch is closed and the branch alone sits between OUT and WE_COMP
xoff vdd 0 0 vdd re_off vset we_off vref ce_off ib_off we_comp furlet_ctrl
rreoff re_off 0 1k
vweoff we_off 0 1.0
vceoff ce_off 0 dc 0.5 ac 1
vcomp we_comp 0 1.0

.control
set num_threads=1
save i(vcomp)

* branch admittance: C from 1 kHz, its series resistance from 100 MHz
ac lin 1 1k 1k
let branch_pf = 1e12 * imag(i(vcomp)) / (2 * pi * 1k)
echo "ctrl_branch_pf = $&branch_pf"
ac lin 1 100meg 100meg
let branch_kohm = 1e-3 * real(1 / i(vcomp))
echo "ctrl_branch_kohm = $&branch_kohm"
.endc
.end
