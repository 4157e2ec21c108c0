* furlet_ctrl control loop gain, broken at the RE input
.include $ROOT/build/xschem/furlet_ctrl.spice

.param cdl=1n iwe=100n
.param rwe={iwe < 30n ? 926k : iwe < 300n ? 167k : 41.7k}

* supplies and inputs
Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Vce ce_en 0 {vdd}
Vset vset 0 0.5
Vref vref 0 1.0
Ibias ib 0 100n

* amplifier, with the RE input fed through the injection source
Xctrl vdd 0 en ce_en rein vset wein vref sol ib furlet_ctrl
Vinj rein sol dc 0 ac 1

* The WE input is held at its operating point for AC, so the amplifier sees
* exactly the returned cell potential. With WE live, the WE path alone is a
* positive loop and the ratio at the RE input has a right-half-plane pole.
Lwe we wein 1T
Cwein wein 0 1

* bench cell
Rs sol int 1k
Cdl int we {cdl}
Rct int e 1Meg
Ve0 we e 0.5
Ifar we int {iwe}
Cwe we 0 2p
Csol sol 0 4p

.nodeset v(sol)=0.48 v(int)=0.48 v(we)=0.98 v(xctrl.x)=0.6 v(xctrl.xl)=0.6 v(xctrl.bl)=0.15 v(xctrl.br)=0.15

* regulation loop stand-in, 1/(Kp gm_sense)
Rwe we wref {rwe}
Vwref wref 0 1.0

.control
set num_threads=1
save sol rein we xctrl.x
op
print v(sol) v(we) v(xctrl.x)
ac dec 40 0.1 100Meg
let loop = -(v(sol)-v(we))/v(rein)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf_hz when loopdb=0 fall=last
if ugf_hz > 0
  meas ac ph_at find loopph at=ugf_hz
  let pm = 180 + ph_at
  if pm > 180
    let pm = pm - 360
  end
  echo pm_control_deg = $&pm
  echo ugf_control_hz = $&ugf_hz
else
  echo pm_control_deg = failed
end
meas ac dc_gain_db find loopdb at=0.1
echo loop_dc_db = $&dc_gain_db
.endc
.end
