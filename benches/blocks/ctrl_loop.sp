* furlet_ctrl control loop gain over the Cdl and IWE grid, broken at the amplifier's sensing inputs
.include $ROOT/build/xschem/furlet_ctrl.spice
.include $ROOT/benches/cell.spice

.param cdl=100p iwe=100n kp=3
.param gm_sense={iwe < 30n ? 0.18u : iwe < 300n ? 1.7u : 13u}

* supplies and inputs
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vce ce_en 0 {vdd}
vset vset 0 0.5
vref vref 0 1.0
ibias ib 0 100n

* Amplifier with both sensing inputs broken. RE is fed through a series injection, so the transient
* that finds the operating point sees the loop closed, and the WE input is held at the operating
* point of WE that the stand-in sets.
xctrl vdd 0 en ce_en re_in vset we_in vref ce ib we furlet_ctrl
vinject re_in re dc 0 ac 1
vwe_in we_in 0 {1 - iwe / (kp * gm_sense)}

* bench cell
xcell ce re we on ifar furlet_cell cdl={cdl}
von on 0 1
vifar ifar 0 {iwe * 1e6}

* core stand-in: 1/(Kp gm_sense) to VREF and the core's own compensation
rwe we wref {1 / (kp * gm_sense)}
vwref wref 0 1.0
cwe_core we 0 22p

.nodeset v(re)=0.5 v(we)=1.0 v(ce)=0.5 v(xcell.interface)=0.5
.nodeset v(xctrl.x)=0.9 v(xctrl.vc)=0.9 v(xctrl.xl)=0.7 v(xctrl.tl)=1.45 v(xctrl.tr)=1.45
.nodeset v(xctrl.bl)=0.2 v(xctrl.br)=0.2 v(xctrl.tailp)=1.4 v(xctrl.tailw)=1.1
.nodeset v(xctrl.d)=0.5 v(xctrl.pd)=0.9 v(xctrl.tailt)=0.45 v(xctrl.vr)=1.0

.control
set num_threads=1
* Newton alone does not find these operating points, so each one is taken from a 4 ms transient.
optran 0 0 0 1u 4m 0
let worst = 1000
set worst_at = none
foreach c 100p 220p 470p 1n 2.2n 4.7n 10n
  foreach i 10n 100n 1u
    alterparam cdl = $c
    alterparam iwe = $i
    reset
    op

    * The DC solution is not unique, so check that the cell is held at its set point.
    let cell = v(we) - v(re)
    let held = v(we) - v(we_in)
    let working = (abs(cell - 0.5) lt 0.02) & (abs(held) lt 0.002)
    if working
      ac dec 40 1 100meg
      let loop = -(v(re) - v(we)) / v(re_in)
      let loopdb = db(loop)
      let phase = 180 / pi * cph(loop)
      let n = length(loopdb)
      let db0 = loopdb[0,n-2]
      let db1 = loopdb[1,n-1]
      let unity = (db0 ge 0) ne (db1 ge 0)
      if (vecmax(unity) < 0.5) | (loopdb[n-1] > 0)
        echo "error: cdl $c iwe $i: no unity crossing inside the sweep"
        let worst = -1000
      else
        * margin at every unity crossing, wrapped into (-180, 180], and the least of them
        let share = db0 / (db0 - db1 + 1 - unity)
        let ph0 = phase[0,n-2]
        let ph1 = phase[1,n-1]
        let margin = 180 + ph0 + share * (ph1 - ph0)
        let margin = 180 - ((180 - margin) - 360 * floor((180 - margin) / 360))
        let pm = vecmin(unity * margin + (1 - unity) * 1000)
        let f0 = real(frequency[0,n-2])
        let f1 = real(frequency[1,n-1])
        let fc = vecmax(unity * f0 * exp(share * ln(f1 / f0)))
        echo "pm_{$c}_{$i}_deg = $&pm"
        echo "crossover_{$c}_{$i}_hz = $&fc"
        if pm < worst
          let worst = pm
          set worst_at = "$c $i"
        end
      end
    else
      echo "error: cdl $c iwe $i: operating point off, cell $&cell V, WE $&held V from its hold"
      let worst = -1000
    end
  end
end
echo "pm_control_deg = $&worst"
echo "pm_control_at = $worst_at"
.endc
.end
