* furlet_ctrl supply and pin currents with EN low, and the CE pin with CE_EN low
.include $ROOT/build/xschem/furlet_ctrl.spice

.param en_on=0 ib_level=0 vce=0.5

vvdd vdd 0 {vdd}
ven en 0 {en_on * vdd}
vce_en ce_en 0 0
vre re 0 0.5
vset vset 0 0.5
vwe we 0 1.0
vref vref 0 1.0
vout out 0 {vce}
ibias ib 0 {ib_level}

xctrl vdd 0 en ce_en re vset we vref out ib we furlet_ctrl

.control
set num_threads=1
* power-down: every supply and pin current, CE held at 0.5 V
op
let supply = -i(vvdd) * 1e9
let ce_pin = -i(vout) * 1e12
echo "sleep_na = $&supply"
echo "sleep_ce_pa = $&ce_pin"
echo "sleep_ib_v = $&v(ib)"

* CE_EN low with the cell biased: the CE pin over its range
alterparam en_on = 1
alterparam ib_level = 100n
foreach level 0.2 0.5 1.0
  alterparam vce = $level
  reset
  op
  let ce_pin = -i(vout) * 1e12
  echo "ce_off_{$level}_pa = $&ce_pin"
end
.endc
.end
