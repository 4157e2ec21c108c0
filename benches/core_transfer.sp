* furlet_core transfer error, IWE swept 10 nA to 1 uA, IOUT held at vout

.param vout=0.9

* supplies and references
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 1.0
rref vref_src vref 10k
ibreg ib_reg 0 100n
ibmir ib_mir 0 100n

xcore vdd 0 en vref we we iout ib_reg ib_mir furlet_core

* cell and control loop stand-in
* The control loop holds Rct at zero current whatever the WE level, so Rct is
* left out and a 1 Gohm path to VREF only keeps the operating point defined.
vwe we we_cell 0
vsweep sweep 0 0
bcell we_cell 0 i=1e-8*pow(10, v(sweep))
rdc we_cell vref 1g

* output pin held at vout
vout out_src 0 {vout}
viout iout out_src 0

.nodeset v(we)=1.0

.control
set num_threads=1
save v(we) v(xcore.g) v(sweep) i(vwe) i(viout)
dc vsweep 0 2 0.05
let iwe = i(vwe)
let ratio = i(viout) / iwe
let err = 100 * abs(ratio - 1)
let from30 = v(sweep) ge 0.477
let err30 = err * from30
let last = length(iwe) - 1
if iwe[0] < 9.9e-9 or iwe[last] < 0.99e-6
  echo "sweep does not cover 10 nA to 1 uA"
else
  let error_pct = vecmax(err)
  let error30_pct = vecmax(err30)
  let iwe_min_na = iwe[0] * 1e9
  let we_10n_v = v(we)[0]
  let we_1u_v = v(we)[last]
  let g_10n_v = v(xcore.g)[0]
  let g_1u_v = v(xcore.g)[last]
  echo "error_pct = $&error_pct"
  echo "error30_pct = $&error30_pct"
  echo "we_10n_v = $&we_10n_v"
  echo "we_1u_v = $&we_1u_v"
  echo "g_10n_v = $&g_10n_v"
  echo "g_1u_v = $&g_1u_v"
end
.endc
.end
