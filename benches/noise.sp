* noise: output current noise at 100 nA with a 100 pF cell, from .noise

.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 dc 0.5 ac 1
rset vset_src vset 10k
ven en_src 0 {vdd}
ren en_src bias_en 1k
rce en_src ce_en 1k

xdut vdd 0 vref vset we_pin re ce iout bias_en ce_en furlet
vwe we_pin we 0
xcell ce re we on ifar furlet_cell cdl=100p
von on 0 1
vifar ifar 0 0.1
vout out 0 0.6
viout iout out 0

* one volt a nanoampere at the sense node
hsense sense 0 viout 1e9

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
    let iwe_na = 1e9 * i(vwe)
    let supply_ua = -1e6 * i(vvdd)
    if (abs(cell_mv - 500) < 50) and (abs(iwe_na - 100) < 20) and (supply_ua > 1.5)
      set working = 1
    end
  end
end
print cell_mv iwe_na supply_ua

* working state: cell held, current in WE, reference running
if $working = 1
  * one point a summary, so that noise2 holds each device's total for the breakdown
  noise v(sense) vset dec 20 1 1k 1
  setplot noise2
  let out_pa_rms = 1e3 * onoise_total
  print out_pa_rms
  print all > noise_totals.txt
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise_spectrum.txt onoise_spectrum
else
  echo "error: the operating point is not the working state"
end
.endc
.end
