* furlet_ctrl systematic cell-potential error at 100 nA, with WE on the stand-in, at VREF and 50 mV either side
.include $ROOT/build/xschem/furlet_ctrl.spice
.include $ROOT/benches/cell.spice

.param cdl=100p iwe=100n kp=3
.param gm_sense={iwe < 30n ? 0.18u : iwe < 300n ? 1.7u : 13u}
.param rwe={1 / (kp * gm_sense)} wtarget=1.0

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vce ce_en 0 {vdd}
vset vset 0 0.5
vref vref 0 1.0
ibias ib 0 100n

xctrl vdd 0 en ce_en re vset we vref ce ib we furlet_ctrl

xcell ce re we on ifar furlet_cell cdl={cdl}
von on 0 1
vifar ifar 0 {iwe * 1e6}

* core stand-in, 1/(Kp gm_sense) to its target; a 1 ohm stand-in forces WE
rwe we wref {rwe}
vwref wref 0 {wtarget}
cwe_core we 0 22p

.control
set num_threads=1
* Newton alone does not find these operating points, so each one is taken from a 20 ms transient.
optran 0 0 0 1u 20m 0
set names = ( standin atref above below )
set k = 1
foreach level 0 1.0 1.05 0.95
  * the first case keeps the stand-in, the others force WE through 1 ohm
  if $k > 1
    alterparam rwe = 1
    alterparam wtarget = $level
  end
  reset
  op
  let cellerr = ((v(we) - v(re)) - (v(vref) - v(vset))) * 1e3
  let weoff = (v(we) - v(vref)) * 1e3
  let rest = (v(xctrl.x) - v(xctrl.vc)) * 1e3
  if (abs(cellerr) > 20) | (abs(rest) > 1)
    echo "error: $names[$k]: operating point off, cell error $&cellerr mV, x $&rest mV from vc"
  else
    echo "cell_error_$names[$k]_mv = $&cellerr"
    echo "we_offset_$names[$k]_mv = $&weoff"
  end
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
