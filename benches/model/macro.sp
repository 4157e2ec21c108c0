* model: the whole macro at 100 nA, IOUT/IWE at both ends of the pin range, control amplifier bias, bandwidth against Cdl and noise

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/furlet.spice
.include $ROOT/benches/cell.spice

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
vifar ifar 0 dc 0.1 ac 1
vout out 0 0.6
viout iout out 0
hsense sense 0 viout 1e9

.nodeset v(we)=1.0 v(re)=0.5 v(ce)=0.5 v(xcell.interface)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Newton does not find the working state alone, so a transient hands it the starting point, as in
* the noise bench. Every later operating point starts from the one before and is checked again.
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
if $working = 0
  echo "error: the operating point is not the working state"
  quit 1
end

* control amplifier devices at the working point
let cell_error_mv = cell_mv - 500
echo "macro_cell_error_mv = $&cell_error_mv"
* ngspice reads no vector from a device of a vector instance, such as xmptl1[0], so show prints them
echo "device xmpre"
show m.xdut.xctrl.xmpre.msky130_fd_pr__pfet_01v8 : gm
echo "device xmpset"
show m.xdut.xctrl.xmpset.msky130_fd_pr__pfet_01v8 : gm
echo "device xmpref"
show m.xdut.xctrl.xmpref.msky130_fd_pr__pfet_01v8 : gm
echo "device xmpwe"
show m.xdut.xctrl.xmpwe.msky130_fd_pr__pfet_01v8 : gm
echo "device xmptl1[0]"
show m.xdut.xctrl.xmptl1[0].msky130_fd_pr__pfet_01v8 : gm
echo "device xmptr1[0]"
show m.xdut.xctrl.xmptr1[0].msky130_fd_pr__pfet_01v8 : gm
echo "device xmnfref"
show m.xdut.xctrl.xmnfref.msky130_fd_pr__nfet_01v8 : gm
echo "device xmnfwe"
show m.xdut.xctrl.xmnfwe.msky130_fd_pr__nfet_01v8 : gm
echo "device xmnsref"
show m.xdut.xctrl.xmnsref.msky130_fd_pr__nfet_01v8 : gm
echo "device xmnswe"
show m.xdut.xctrl.xmnswe.msky130_fd_pr__nfet_01v8 : gm
echo "device xmnbl1"
show m.xdut.xctrl.xmnbl1.msky130_fd_pr__nfet_01v8 : gm
echo "device xmnbr1"
show m.xdut.xctrl.xmnbr1.msky130_fd_pr__nfet_01v8 : gm

* IOUT/IWE with the pin at each end of its range
alter vout 0.3
op
let cell_mv = 1000 * (v(we) - v(re))
let iwe_na = 1e9 * i(vwe)
if (abs(cell_mv - 500) > 50) or (abs(iwe_na - 100) > 20)
  echo "error: pin at 0.3 V left the working state, cell $&cell_mv mV, IWE $&iwe_na nA"
  quit 1
end
let iwe_na = 1e9 * i(vwe)
let error_ppm = 1e6 * (i(viout) / i(vwe) - 1)
echo "macro_iwe_low_na = $&iwe_na"
echo "macro_error_low_ppm = $&error_ppm"

alter vout 0.9
op
let cell_mv = 1000 * (v(we) - v(re))
let iwe_na = 1e9 * i(vwe)
if (abs(cell_mv - 500) > 50) or (abs(iwe_na - 100) > 20)
  echo "error: pin at 0.9 V left the working state, cell $&cell_mv mV, IWE $&iwe_na nA"
  quit 1
end
let iwe_na = 1e9 * i(vwe)
let error_ppm = 1e6 * (i(viout) / i(vwe) - 1)
echo "macro_iwe_high_na = $&iwe_na"
echo "macro_error_high_ppm = $&error_ppm"

* IOUT against a Faradaic step, as a response to 1 uA of AC Faradaic current, at each Cdl
alter vout 0.6
op
let cell_mv = 1000 * (v(we) - v(re))
if abs(cell_mv - 500) > 50
  echo "error: left the working state before the AC runs, cell $&cell_mv mV"
  quit 1
end
alter @c.xcell.cdl[capacitance] = 100p
ac dec 20 10 10meg
let response = mag(i(viout)) / 1e-6
wrdata macro_ac_100p.txt response
alter @c.xcell.cdl[capacitance] = 330p
ac dec 20 10 10meg
let response = mag(i(viout)) / 1e-6
wrdata macro_ac_330p.txt response
* Each AC run solves its operating point again through the transient, which from 1 nF up needs
* 60 ms to reach the working state; the response at 10 Hz tells whether it did.
optran 0 0 0 20u 60m 0
alter @c.xcell.cdl[capacitance] = 1n
ac dec 20 10 10meg
let response = mag(i(viout)) / 1e-6
wrdata macro_ac_1n.txt response
alter @c.xcell.cdl[capacitance] = 3.3n
ac dec 20 10 10meg
let response = mag(i(viout)) / 1e-6
wrdata macro_ac_3.3n.txt response
alter @c.xcell.cdl[capacitance] = 10n
ac dec 20 10 10meg
let response = mag(i(viout)) / 1e-6
wrdata macro_ac_10n.txt response

* cell-potential noise, and the IOUT noise of the whole macro for comparison
optran 0 0 0 20u 5m 0
alter @c.xcell.cdl[capacitance] = 100p
op
let cell_mv = 1000 * (v(we) - v(re))
if abs(cell_mv - 500) > 50
  echo "error: left the working state before the noise runs, cell $&cell_mv mV"
  quit 1
end
noise v(we, re) vifar dec 10 1 1k
setplot previous
wrdata macro_cell_noise.txt onoise_spectrum
noise v(sense) vifar dec 10 1 1k
setplot previous
wrdata macro_out_noise.txt onoise_spectrum
.endc
.end
