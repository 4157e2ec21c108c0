* furlet_bias start-up threshold: VGN held by a source and swept with EN high
.include $ROOT/build/xschem/furlet_bias.spice

* consumer input: diode-connected PMOS to VDD
.subckt bias_load ib vdd
XM1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

vdd vdd 0 {vdd}
xdut vdd 0 vdd ctrl reg mir furlet_bias
vreg vdd reg_supply 0
xload_ctrl ctrl vdd bias_load
xload_reg reg reg_supply bias_load
xload_mir mir vdd bias_load

* The source reaches into the cell by its flattened node name. With VGN held, IB_REG
* follows the sweep, and the source current crosses zero at the reference's own point.
vforce xdut.vgn 0 0

* Below VGN 0.2 V the sense currents fall under the simulator's 1 pS junction shunts, which alone
* would set SENSE near VDD/2. We lower gmin so the kit's own leakage decides there.
.option method=gear gmin=1e-15

.control
set num_threads=1
save v(vdd) v(xdut.kick) v(xdut.nr) i(vreg) i(vforce)
dc vforce 0 0.65 0.001

let half_supply = v(vdd)[0] / 2
let vgn_release = 1e30
let vgn_point = 1e30
meas dc vgn_release when v(xdut.kick)=$&half_supply fall=last
meas dc vgn_point when i(vforce)=0 cross=last
if (vgn_release gt 1e29) + (vgn_point gt 1e29) > 0
  echo "error: a measurement failed"
else
  let reg_release = 1e30
  let reg_point = 1e30
  let nr_release = 1e30
  let nr_point = 1e30
  meas dc reg_release find i(vreg) at=$&vgn_release
  meas dc reg_point find i(vreg) at=$&vgn_point
  meas dc nr_release find v(xdut.nr) at=$&vgn_release
  meas dc nr_point find v(xdut.nr) at=$&vgn_point
  if (reg_release gt 1e29) + (reg_point gt 1e29) + (nr_release gt 1e29) + (nr_point gt 1e29) > 0
    echo "error: a measurement failed"
  else
    let ib_reg_release_na = reg_release * 1e9
    let ib_reg_point_na = reg_point * 1e9
    let release_pct = 100 * reg_release / reg_point
    let nr_release_pct = 100 * nr_release / nr_point
    let vgn_margin_mv = (vgn_point - vgn_release) * 1e3
    print ib_reg_release_na ib_reg_point_na release_pct nr_release_pct vgn_margin_mv
    if v(xdut.kick)[0] < half_supply
      echo "error: no injection with VGN at 0 V"
    end
    if vgn_release > vgn_point
      echo "error: the injector is still on at the operating point"
    end
  end
end
.endc
.end
