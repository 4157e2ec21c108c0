* mismatch: operating point of the whole macro at the WE current iwe, one sample a run

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.param vdd=1.8 iwe=100n

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k
ven en_src 0 {vdd}
ren en_src bias_en 1k
rce en_src ce_en 1k

xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
von on 0 1
vifar ifar 0 {iwe/1u}
vout out 0 0.6
viout iout out 0

* cell at its set point
.nodeset v(we)=1.0 v(re)=0.5 v(ce)=0.5 v(xcell.interface)=0.5

.control
set num_threads=1

* Newton does not find this operating point, so it comes from a transient with the loops closed. The
* power-up with CE_EN high overshoots the cell, so a run that is not settled after 5 ms gets 60 ms.
* The transient only hands Newton its starting point, so it steps by 20 us: the quiet
* stretches then take few steps, and the operating point that follows is solved in full.
set working = 0
foreach tstop 5m 60m
  if $working = 0
    optran 0 0 0 20u $tstop 0
    op
    let cell_mv = 1000 * (v(we) - v(re))
    let supply_ua = -1e6 * i(vvdd)
    let drive_mv = 1000 * (v(xdut.xctrl.x) - v(xdut.xctrl.vr))
    if (supply_ua > 1.5) and ((abs(cell_mv - 500) < 50) or (drive_mv > 200))
      set working = 1
    end
  end
end
let iwe_na = 1e9 * i(vwe)
print cell_mv iwe_na supply_ua drive_mv

* Working state: the reference runs, and the cell sits at its set point or the CE sink is at its
* limit (x far above vr, the whole transconductor tail on the sink side). A sample whose sink runs out
* below the reading's current leaves the cell off its set point, and that error is its figure.
if $working = 1
  let cell_error_mv = 1000 * ((v(we) - v(re)) - (v(vref) - v(vset)))
  let gain_error_pct = 100 * (i(viout) / i(vwe) - 1)
  print cell_error_mv gain_error_pct
else
  echo "error: the operating point is not the working state"
end
.endc
.end
