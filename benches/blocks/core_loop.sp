* furlet_core regulation loop gain, broken at the amplifier WE input, with a current-driven CE stand-in

.include $ROOT/build/core/furlet_core.spice
.include $ROOT/benches/cell.spice

.param cdl=100p iwe=100n

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 1.0
rref vref_src vref 10k
ibreg ib_reg 0 100n
ibmir ib_mir 0 100n

xcore vdd 0 en vref we amp_in iout ib_reg ib_mir furlet_core
vout out_src 0 0.6
viout iout out_src 0

* loop break: DC through the inductor, AC from the source
lbreak we amp_in 1g
cbreak amp_in ac_src 1
vac ac_src 0 dc 0 ac 1

* bench cell, WE current read by a 0 V source
vifar ifar 0 {iwe * 1e6}
von on 0 1
vwe we we_cell 0
xcell ce re we_cell on ifar furlet_cell cdl={cdl}

* Control loop stand-in: an integrator on the cell potential with a 2 us series zero, Gm = 0.13 mS
* into a current sink on CE, as the control amplifier drives it.
gerr 0 x value={2u * (0.5 - (v(we_cell) - v(re)))}
rx x xi 4.6meg
cx xi 0 200p
rxdc x 0 1e12
gce ce 0 value={14u * v(x)}

.nodeset v(we)=1.0 v(amp_in)=1.0 v(re)=0.5 v(ce)=0.5 v(xcell.interface)=0.5

.control
set num_threads=1
save v(we) v(amp_in) v(xcore.g) v(we_cell) v(re) v(xcore.xreg.a)
op
let cell_mv = 1000 * (v(we_cell) - v(re))
print cell_mv v(we) v(xcore.g) v(xcore.xreg.a)
ac dec 40 1 100meg
let regulation = -v(we) / v(amp_in)
set wr_singlescale
set wr_vecnames
wrdata loop.txt regulation
let kp = mag(v(xcore.g) / v(amp_in))
let kp_low = kp[0]
echo "kp = $&kp_low"
shell python3 $ROOT/benches/post/loop.py loop.txt regulation
.endc
.end
