* furlet_core regulation loop gain, broken at the amplifier WE input

.include $ROOT/build/xschem/furlet_reg.spice
.include $ROOT/build/xschem/furlet_mirror.spice

.param cdl=100p iwe=100n
.param rs=1k rce=21k

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 1.0
rref vref_src vref 10k
ibreg ib_reg 0 100n
ibmir ib_mir 0 100n

* core drawn as its two cells, so the amplifier input can be split from WE
xreg vdd 0 en vref amp_in g ib_reg furlet_reg
xmirror vdd 0 en g we iout ib_mir furlet_mirror
vout out_src 0 0.6
viout iout out_src 0

* loop break: DC through the inductor, AC from the source
lbreak we amp_in 1g
cbreak amp_in ac_src 1
vac ac_src 0 dc 0 ac 1

* bench cell, WE current read by a 0 V source
vwe we we_cell 0
cdl we_cell int {cdl}
rct we_cell e0 1meg
ve0 e0 int 0.5
ifar we_cell int {iwe}
rsol int sol {rs}

* CE driver stand-in: 21 kohm to a source that follows WE only at DC, where
* the control loop holds the cell potential, and is fixed at any AC frequency.
rfilt we we_slow 1g
cfilt we_slow 0 1
bce ce_src 0 v=v(we_slow) - 0.5 - {iwe}*({rs}+{rce})
rce ce_src sol {rce}

* pin capacitances of WE, RE and CE
cpwe we 0 2p
cpre sol 0 2p
cpce sol 0 2p

.nodeset v(we)=1.0 v(amp_in)=1.0

.control
set num_threads=1
save v(we) v(amp_in) v(g)
ac dec 40 1 100meg
let loop = -v(we) / v(amp_in)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
let fc = -1
meas ac fc when mag=0 fall=last
if fc > 0
  meas ac phase_c find phase at=fc
  let pm_regulation_deg = 180 + phase_c
  let crossover_khz = fc / 1e3
  echo "pm_regulation_deg = $&pm_regulation_deg"
  echo "crossover_khz = $&crossover_khz"
else
  if vecmax(mag) < 0
    echo "loop gain below unity at every frequency"
    echo "pm_regulation_deg = 180"
  else
    echo "no unity-gain crossing found"
  end
end
let dc_gain_db = mag[0]
echo "dc_gain_db = $&dc_gain_db"

* amplifier alone, G loaded by the sense and copy gates
let kp_db = db(v(g) / v(amp_in))
let kp = mag(v(g) / v(amp_in))
let kp_low = kp[0]
let kp_edge = kp_db[0] - 3
let amp_pole = -1
meas ac amp_pole when kp_db=kp_edge fall=1
echo "kp = $&kp_low"
if amp_pole > 0
  let amp_pole_khz = amp_pole / 1e3
  echo "amp_pole_khz = $&amp_pole_khz"
end
.endc
.end
