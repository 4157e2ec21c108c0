* Randles cell with a Faradaic source, for benches only

* ON is 1 V while the cell is biased and 0 V in power-down. IFAR is the Faradaic current in uA per volt.
* CE and RE meet at the solution node. E0 puts Rct at zero current at the 0.5 V set point. vdl adds a
* DC offset to the double layer, so that a transient operating point can start it charged. A resistor
* dummy cell, as a potentiostat is tested with, is the same circuit with rs, cdl and e0 near zero and rct
* the resistor.
.subckt furlet_cell CE RE WE ON IFAR cdl=100p vdl=0 rs=1k rct=1meg e0=0.5
rce CE solution 1
rre RE solution 1
rs solution interface {rs}
cdl WE layer {cdl}
vdl layer interface {vdl}
rct WE rest {rct}
e0 rest interface ON 0 {e0}
gfar WE interface IFAR 0 1u

* pins and leads
cwe WE 0 2p
cre RE 0 2p
cce CE 0 2p
.ends furlet_cell
