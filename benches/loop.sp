* loop: control and regulation loop gains, each broken at its amplifier's sensing inputs with the other closed,
* in three copies of the macro: one for each loop and a reference copy that holds the control copy's WE input

.include $ROOT/benches/cell.spice
.param vdd=1.8 cdl=100p iwe=100n rcell=0

* rcell above zero selects a resistor dummy cell in place of the Randles cell
.param dummy={rcell > 0}
.param cell_rs={dummy ? 1m : 1k} cell_cdl={dummy ? 1f : cdl} cell_rct={dummy ? rcell : 1meg}
.param cell_e0={dummy ? 0 : 0.5} cell_vdl={dummy ? 0 : 0.5} cell_iwe={dummy ? 0.5 / rcell : iwe}

vvdd vdd 0 {vdd}
vref vref_src 0 1.0
vset vset_src 0 0.5
ven en_src 0 {vdd}
* each copy has its own source resistances, so that no signal passes between copies through them
rref_c vref_src vref_c 10k
rset_c vset_src vset_c 10k
ren_c en_src en_c 1k
rref_r vref_src vref_r 10k
rset_r vset_src vset_r 10k
ren_r en_src en_r 1k
rref_f vref_src vref_f 10k
rset_f vset_src vset_f 10k
ren_f en_src en_f 1k
vifar ifar 0 {dummy ? 0 : iwe * 1e6}
von on 0 1
vout out 0 0.6

* control loop: a series injection at the amplifier's RE input, a MOS gate, so the loop stays closed at DC,
* and its WE input from the reference copy's WE: equal to its own at DC, and still in the AC run
xbias_c vdd 0 en_c ibc_c ibr_c ibm_c furlet_bias
xctrl_c vdd 0 en_c en_c re_in_c vset_c we_in_c vref_c ce_c ibc_c we_c furlet_ctrl
xcore_c vdd 0 en_c vref_c we_c we_c out ibr_c ibm_c furlet_core
vwe_c we_c we_cell_c 0
xcell_c ce_c re_c we_cell_c on ifar furlet_cell cdl={cell_cdl} vdl={cell_vdl} rs={cell_rs} rct={cell_rct}
+ e0={cell_e0}
vinject_c re_in_c re_c dc 0 ac 1
ecopy_c we_in_c 0 we_f 0 1

* regulation loop: a series injection at the core's WE_SENSE pin, the amplifier's gate
xbias_r vdd 0 en_r ibc_r ibr_r ibm_r furlet_bias
xctrl_r vdd 0 en_r en_r re_r vset_r we_r vref_r ce_r ibc_r we_r furlet_ctrl
xcore_r vdd 0 en_r vref_r we_r we_in_r out ibr_r ibm_r furlet_core
vwe_r we_r we_cell_r 0
xcell_r ce_r re_r we_cell_r on ifar furlet_cell cdl={cell_cdl} vdl={cell_vdl} rs={cell_rs} rct={cell_rct}
+ e0={cell_e0}
vinject_r we_in_r we_r dc 0 ac 1

* reference copy: both loops closed and no injection, so its WE carries the operating point and no signal
xbias_f vdd 0 en_f ibc_f ibr_f ibm_f furlet_bias
xctrl_f vdd 0 en_f en_f re_f vset_f we_f vref_f ce_f ibc_f we_f furlet_ctrl
xcore_f vdd 0 en_f vref_f we_f we_f out ibr_f ibm_f furlet_core
vwe_f we_f we_cell_f 0
xcell_f ce_f re_f we_cell_f on ifar furlet_cell cdl={cell_cdl} vdl={cell_vdl} rs={cell_rs} rct={cell_rct}
+ e0={cell_e0}

* every cell at its set point
.nodeset v(we_c)=1.0 v(re_c)=0.5 v(ce_c)=0.5 v(xcell_c.interface)=0.5
.nodeset v(we_r)=1.0 v(re_r)=0.5 v(ce_r)=0.5 v(xcell_r.interface)=0.5
.nodeset v(we_f)=1.0 v(re_f)=0.5 v(ce_f)=0.5 v(xcell_f.interface)=0.5

.csparam iwe_set={cell_iwe}

* the AC run keeps its operating point (keepopinfo), which the bench checks before it uses the AC data
.option keepopinfo

.control
set num_threads=1

* Newton does not find this operating point, so it comes from a transient with the loops closed, in
* which each double layer starts charged to the set point. The power-up with CE_EN high overshoots a
* 10 nF cell, which then relaxes through Rct (10 ms); in the control copy only the regulation loop
* holds the common mode, which at 10 nA and 10 nF takes about 12 ms. So a run that is not settled
* after 5 ms gets 60 ms. The transient only hands Newton its starting point, so it steps by 20 us: the
* quiet stretches then take few steps, and the operating point that follows is solved in full.
save v(re_c) v(we_c) v(re_in_c) v(we_r) v(we_in_r) v(re_r) v(we_f) v(re_f) i(vwe_c) i(vwe_r) i(vwe_f) i(vvdd)
set working = 0
set settled = 0
foreach tstop 5m 60m
  if $settled = 0
    optran 0 0 0 20u $tstop 0
    ac dec 20 0.01 100meg
    set acplot = $curplot
    setplot previous
    let cell_c_mv = 1000 * (v(we_c) - v(re_c))
    let cell_r_mv = 1000 * (v(we_r) - v(re_r))
    let cell_f_mv = 1000 * (v(we_f) - v(re_f))
    let iwe_c = i(vwe_c) / iwe_set
    let iwe_r = i(vwe_r) / iwe_set
    let iwe_f = i(vwe_f) / iwe_set
    let supply_per_copy_ua = -1e6 * i(vvdd) / 3
    let frozen_gap_mv = cell_c_mv - cell_f_mv
    * working state in every copy: cell held, the set current in WE, references running
    set working = 0
    if (abs(cell_c_mv - 500) < 50) and (abs(cell_r_mv - 500) < 50) and (abs(cell_f_mv - 500) < 50)
      if (abs(iwe_c - 1) < 0.5) and (abs(iwe_r - 1) < 0.5) and (abs(iwe_f - 1) < 0.5) and (supply_per_copy_ua > 1.5)
        set working = 1
      end
    end
    * and the control copy, whose WE input is the reference copy's WE, at the same point within 1 mV
    if ($working = 1) and (abs(frozen_gap_mv) <= 1)
      set settled = 1
    end
    print cell_c_mv cell_r_mv cell_f_mv iwe_c iwe_r iwe_f supply_per_copy_ua frozen_gap_mv > op.txt
    setplot $acplot
  end
end
shell cat op.txt

if $settled = 1
  let control = -(v(re_c) - v(we_c)) / v(re_in_c)
  let regulation = -v(we_r) / v(we_in_r)
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt control regulation
else
  if $working = 0
    echo "error: the operating point is not the working state"
  else
    echo "error: the control copy's operating point is more than 1 mV from the reference copy's"
  end
end
.endc
.end
