furlet_bias
===========

Design
------

furlet_bias is a weak-inversion beta-multiplier with K = 4. MN1 is one unit
(W 8, L 4), and MN2A to MN2D are four more units in parallel over a
res_high_po_0p35 resistor of about 445 kohm (four segments of 111 um). MP1 and
MP2 force equal branch currents, so the resistor carries n UT ln 4, about
45 mV at tt, and each branch carries about 100 nA. Both NMOS sides are
cascoded (MC1, MC2) from VCASN, and the diode of MN1 is taken at the cascode
drain. The drains of MN1, MN2 and the three output devices therefore all sit
near 0.13 V. VCASN is the gate of a long, narrow diode (MB) fed from a half-size
PMOS copy (MPB, 74 nA). The PMOS mirror is not cascoded because there is no
headroom for it at 1.62 V (the PMOS diode needs 1.09 V at ss_cold). At L 4
its gain is about 1900, so the 0.3 to 0.6 V difference between the two PMOS
drains moves the current by less than 1% over the supply range.

Each output is a copy of MN1 with its own cascode, and sinks its current from
the consumer's diode-connected PMOS.

Start-up is a latch. While EN is low, MPX sets node X high. When EN rises, MS1
(in series with MSE) pulls VGP down, and the reference comes up with some
overshoot. MS3, on VGN, then pulls X low against a keeper (MPH in series with
MPK), and the inverter MPI/MNI turns MPH off. After that, no start-up device
carries current. MPK takes its gate from VGP, so the keeper can source only
16 to 22 nA at the operating point. MS3 sinks 330 to 520 nA there, so X clears
even when there is no overshoot.

In power-down, MPD pulls VGP to VDD, MND1 pulls VGN to VSS, and MND2 pulls
VCASN to VSS. The output cascodes are then off and every output is open.

Operating point (bias_startup, end of run)
------------------------------------------

=========  ========  ========  ========
Node       tt        ss_cold   ff_hot
=========  ========  ========  ========
VGP        0.78 V    0.55 V    1.04 V
VGN        0.48 V    0.51 V    0.43 V
VCASN      0.65 V    0.68 V    0.61 V
N1, D1     0.13 V    0.13 V    0.14 V
NR         45 mV     41 mV     51 mV
=========  ========  ========  ========

Results
-------

Figures from the block benches, schematic with wire-load estimates.

=====================  =======  =======  =======  ===========  ==========  ============
Figure                 tt       ss_cold  ff_hot   ss, 70 C     ff, 0 C     Deck
                                                  1.62 V       1.98 V
=====================  =======  =======  =======  ===========  ==========  ============
each output (nA)       100.3    84.2     126.8    100.8        106.1       bias_startup
VDD, on (uA)           0.576    0.486    0.724    0.575        0.612       bias_startup
ref_settle_us          2.42     2.76     2.12     2.66         2.09        bias_startup
start-up path (nA)     8e-5     7e-6     2e-3     6e-4         2e-5        bias_startup
sleep_na               0.022    0.017    0.073    0.041        0.024       bias_sleep
output change (%)      0.18     0.14     0.21     0.11         0.27        bias_outputs
99% knee (V)           0.096    0.091    0.108    0.110        0.089       bias_outputs
=====================  =======  =======  =======  ===========  ==========  ============

The output change is the change in IB_REG as its drain goes from 0.3 V to
VDD - 0.6 V. The knee is the drain voltage at which the copy falls to 99% of
its value at 0.6 V. The VDD current includes the three outputs, so the reference
and its cascode bias take 0.275 uA at tt.

At tt the output current is 93.1 nA at 0 C and 111.4 nA at 70 C. It is 100.0 nA
at 1.62 V and 100.6 nA at 1.98 V. The spread between the corners is the
reference's own (UT over R), and it goes straight into the consumers'
bandwidth.

The benches hold no mismatch. From the kit's coefficient (3.36 mV um), an
output copy of 32 um2 against MN1 has sigma(dVth) of 0.84 mV, so at gm/ID 24
the copies scatter by about 2% (1 sigma).

Start-up check
--------------

The reference has a stable zero state. With MS1 deleted from a copy of the
netlist, bias_startup leaves IB_REG at 1.1 to 4.7 pA at all five corners of the
table, so the start-up circuit, not the initial state, starts the reference.
bias_startup runs from the operating point with EN low, which is the all-off
state (IB_REG 1 to 5 pA before the edge).

Problems found on the way
-------------------------

Trapezoidal ringing in the start-up bench
   The first bias_startup run at tt never found IB_REG inside its 5% band. The
   current alternated between -93 nA and +290 nA on successive time points,
   while its average was the correct 98.9 nA. This is trapezoidal integration
   ringing on the capacitive currents after the 10 ns EN edge. The benches now
   set ``.option method=gear``, and the same run settles in 2.2 us.

Start-up keeper stronger than the sense device
   The first keeper was a single PMOS (W 0.42, L 8) with its gate at XB, so it
   had the full VDD across its gate. At the operating point it sourced 0.76 to
   2.15 uA, while MS3 (then W 8, L 1) sank only 160 to 260 nA. bias_startup still
   passed at every corner, because the kick overshoots VGN, but X cleared only
   on that overshoot. A slower or weaker kick would have left MS1 pulling VGP for
   good. The keeper is now MPH in series with MPK, whose gate is VGP, and MS3 is
   W 16. At the operating point MS3 sinks 15 to 32 times the keeper current.

Resistor sized from the symbol's formula
   The res_high_po_0p35 symbol gives 589 + 386 L / 0.35 ohm, so 453 um was
   taken for 500 kohm. In the simulation that resistor was 452 kohm, and the
   reference gave 98.9 nA at tt. Four segments of 111 um (about 445 kohm) give
   100.3 nA. We sized from the simulated value.

Instance name clash
   The third K unit (MN2C) and the MN2 cascode had the same name, and ngspice
   stopped with "device already exists". The cascodes are now MC1 and MC2.

Top-level netlist
   xschem writes the top schematic with a commented ``**.subckt`` line, which a
   deck cannot instantiate. We netlist with ``--tcl 'set top_is_subckt 1'``,
   which keeps the kit's junction-area expressions (``lvs_netlist`` drops them).
