* model: the core alone at 100 nA bias currents, IOUT against IWE and the pin level, bandwidth and noise

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and references
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 1.0
rref vref_src vref 10k
ibreg ib_reg 0 100n
ibmir ib_mir 0 100n

xcore vdd 0 en vref we we iout ib_reg ib_mir furlet_core

* WE current from 10 nA (sweep 0) to 1 uA (sweep 2); the 1 Gohm path to VREF only
* keeps the operating point defined and makes no noise
vwe we we_cell 0
vsweep sweep 0 dc 0 ac 1
bcell we_cell 0 i=1e-8*pow(10, v(sweep))
rdc we_cell vref 1g noisy=0

* output pin held at vout, read as one volt a nanoampere
vout out_src 0 0.45
viout iout out_src 0
hsense sense 0 viout 1e9

.nodeset v(we)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* pin at two levels inside its range
dc vsweep 0 2 0.1
wrdata core_low.txt v(we) i(vwe) i(viout)
alter vout 0.75
dc vsweep 0 2 0.1
wrdata core_high.txt v(we) i(vwe) i(viout)

* 100 nA with the pin mid-range
alter vout 0.6
alter vsweep dc 1
op
let iwe_na = 1e9 * i(vwe)
let we_v = v(we)
echo "core_iwe_na = $&iwe_na"
echo "core_we_v = $&we_v"
if (abs(iwe_na - 100) > 1) or (abs(we_v - 1.0) > 0.2)
  echo "error: core operating point off, IWE $&iwe_na nA, WE $&we_v V"
end

ac dec 20 10 10meg
let gain = mag(i(viout) / i(vwe))
wrdata core_ac.txt gain

* noise keeps no data under a save list, so none is given
noise v(sense) vsweep dec 10 1 1k
setplot previous
wrdata core_noise.txt onoise_spectrum
.endc
.end
