* loop: control and regulation loop gains, each broken at its amplifier's sensing inputs with the other closed

.include $ROOT/benches/cell.spice
.param vdd=1.8 cdl=100p iwe=100n

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
rref vref_src vref 10k
vset vset_src 0 0.5
rset vset_src vset 10k
ven en_src 0 {vdd}
ren en_src en 1k
vifar ifar 0 {iwe * 1e6}
von on 0 1
vout out 0 0.6

* control loop: a series injection at the amplifier's RE input, a MOS gate, so the loop stays closed at DC,
* and its WE input from a copy of WE that is frozen at the operating point before the AC run
xbias_c vdd 0 en ibc_c ibr_c ibm_c furlet_bias
xctrl_c vdd 0 en en re_in_c vset we_in_c vref ce_c ibc_c furlet_ctrl
xcore_c vdd 0 en vref we_c we_c out ibr_c ibm_c furlet_core
vwe_c we_c we_cell_c 0
xcell_c ce_c re_c we_cell_c on ifar furlet_cell cdl={cdl} vdl=0.5
vinject_c re_in_c re_c dc 0 ac 1
ecopy_c we_copy_c 0 we_c 0 1
vfreeze_c we_in_c we_copy_c 0

* regulation loop: a series injection at the core's WE_SENSE pin, the amplifier's gate
xbias_r vdd 0 en ibc_r ibr_r ibm_r furlet_bias
xctrl_r vdd 0 en en re_r vset we_r vref ce_r ibc_r furlet_ctrl
xcore_r vdd 0 en vref we_r we_in_r out ibr_r ibm_r furlet_core
vwe_r we_r we_cell_r 0
xcell_r ce_r re_r we_cell_r on ifar furlet_cell cdl={cdl} vdl=0.5
vinject_r we_in_r we_r dc 0 ac 1

* both cells at their set point
.nodeset v(we_c)=1.0 v(re_c)=0.5 v(ce_c)=0.5 v(xcell_c.interface)=0.5
.nodeset v(we_r)=1.0 v(re_r)=0.5 v(ce_r)=0.5 v(xcell_r.interface)=0.5

.csparam iwe_set={iwe}

.control
set num_threads=1

* Newton does not find this operating point, so it comes from a transient with both loops closed, in
* which each double layer starts charged to the set point. The power-up with CE_EN high overshoots a
* 10 nF cell, which then relaxes through Rct (10 ms), so a run that is not settled after 5 ms gets 60 ms.
set working = 0
foreach tstop 5m 60m
  if $working = 0
    optran 0 0 0 1u $tstop 0
    op
    let cell_c_mv = 1000 * (v(we_c) - v(re_c))
    let cell_r_mv = 1000 * (v(we_r) - v(re_r))
    let iwe_c = i(vwe_c) / iwe_set
    let iwe_r = i(vwe_r) / iwe_set
    let supply_ua = -1e6 * i(vvdd)

    * working state in both copies: cell held, the set current in WE, references running
    if (abs(cell_c_mv - 500) < 50) and (abs(cell_r_mv - 500) < 50) and (abs(iwe_c - 1) < 0.5) and (abs(iwe_r - 1) < 0.5) and (supply_ua > 3)
      set working = 1
    end
  end
end
print cell_c_mv cell_r_mv iwe_c iwe_r supply_ua

if $working = 1
  set cell_ref = "$&cell_c_mv"

  * freeze the control amplifier's WE input; both loops stay closed, so the next point is the same
  let we_c_op = v(we_c)
  alter ecopy_c gain=0
  alter vfreeze_c dc=$&we_c_op
  * with WE frozen only the regulation loop holds the common mode, which at 10 nA and 10 nF takes
  * longer than 5 ms to settle, so an unsettled point gets 60 ms here too
  set frozen_ok = 0
  foreach tstop 5m 60m
    if $frozen_ok = 0
      optran 0 0 0 1u $tstop 0
      op
      let frozen_c_mv = 1000 * (v(we_c) - v(re_c))
      if abs(frozen_c_mv - $cell_ref) <= 1
        set frozen_ok = 1
      end
    end
  end
  print frozen_c_mv
  if $frozen_ok = 0
    echo "error: the operating point moved when WE was frozen"
    quit
  end
  save v(re_c) v(we_c) v(re_in_c) v(we_r) v(we_in_r)
  ac dec 20 0.01 100meg
  let control = -(v(re_c) - v(we_c)) / v(re_in_c)
  let regulation = -v(we_r) / v(we_in_r)
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt control regulation
else
  echo "error: the operating point is not the working state"
end
.endc
.end
