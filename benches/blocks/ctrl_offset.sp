* furlet_ctrl cell-potential error at 100 nA
.include $ROOT/build/xschem/furlet_ctrl.spice

.param cdl=100p iwe=100n
.param rwe={iwe < 30n ? 926k : iwe < 300n ? 167k : 41.7k}

Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Vce ce_en 0 {vdd}
Vset vset 0 0.5
Vref vref 0 1.0
Ibias ib 0 100n

Xctrl vdd 0 en ce_en sol vset we vref sol ib furlet_ctrl

* bench cell
Rs sol int 1k
Cdl int we {cdl}
Rct int e 1Meg
Ve0 we e 0.5
Ifar we int {iwe}
Cwe we 0 2p
Csol sol 0 4p

* regulation loop stand-in, 1/(Kp gm_sense)
Rwe we wref {rwe}
Vwref wref 0 1.0

.nodeset v(sol)=0.48 v(int)=0.48 v(we)=0.98 v(xctrl.x)=0.6 v(xctrl.xl)=0.6 v(xctrl.bl)=0.15 v(xctrl.br)=0.15

.control
set num_threads=1
save sol we vref vset
op
let cellerr = ((v(we) - v(sol)) - (v(vref) - v(vset)))*1e3
let weoff = (v(we) - v(vref))*1e3
echo cell_error_mv = $&cellerr
echo we_offset_mv = $&weoff
.endc
.end
