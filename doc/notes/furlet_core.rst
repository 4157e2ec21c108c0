furlet_core design notes
========================

The core is the regulation amplifier (furlet_reg) and the output mirror
(furlet_mirror), sharing the gate node G and the WE pin. The sense array
sources the WE current, and an equal copy array sources the same current into
IOUT. Each array has its own PMOS cascode on one bias VCASP, so both drains sit
at the same voltage whatever WE and IOUT are. The amplifier compares WE with
VREF and drives G with a flat gain through a source follower, so WE moves by a
few tens of millivolts as the current changes while the control loop holds the
cell potential.

Because the control amplifier drives CE as a current, nothing but capacitance
holds the cell's common mode. From G to WE the plant is gm_sense/(s C_WE), an
integrator whose gain follows the WE current, so the regulation loop crosses
over 100 times faster at 1 uA than at 10 nA. We make the capacitance on WE the
loop's dominant pole (21.8 pF of MIM in the mirror) and keep the amplifier's own
poles, the 5 pF of G included, well above the 1 uA crossover.

Mirror
------

Sense (MS[7:0]) and copy (MK[7:0]) are eight units each of W 4 um, L 16 um,
512 um^2 a side. The pfet's gm/ID at 100 nA is about 17 for every W/L from
W 24 L 8 to W 12 L 16, so only area lowers the gain error: the kit's 5.86 mV um
gives 0.37 mV for the pair, 0.6% to 0.8% of gain sigma. The cascodes are W 20,
L 1. VCASP comes from a replica that runs a one-tenth cascode (W 2, L 1) at
100 nA, its 1 uA density, under a drop device (W 0.42, L 16) in triode. At
1 uA the sense drain then sits 0.18 V (ss_cold) to 0.28 V (ff_hot) below VDD,
above the array's VDSAT of 0.12 to 0.13 V. The twelve 30 x 30 um MIM units on
WE (CWE[11:0]) set the regulation crossover, about 6 kHz at 10 nA and 250 kHz
at 1 uA.

Amplifier
---------

An NMOS pair (W 7, L 2, 100 nA each) folds into PMOS cascodes with 300 nA fold
sources, and an NMOS mirror turns the difference into node A. A 1.2 Mohm
res_high_po (RL) loads A to VRA, so the 100 nA that the tail can steer moves A
by about 0.15 V, which covers the gate swing of the mirror over the current
range. Kp is gm_in RL, 3.1 to 6.2 over current and corner (core_loop).

An LVT NMOS follower (MF, W 12, L 1) with a 1 uA sink drives G. Its gm of
about 20 uS puts the pole of G near 4 Mrad/s, and the LVT device keeps A at
least 0.2 V below VDD at ff_hot with 10 nA, where G is highest. VRA is VR plus
the VGS of a follower replica (MRF, W 4 at 200 nA, the follower's density), and
VR is a PMOS diode (MREP, W 8, L 4 at 100 nA) whose VSG equals the sense
array's at 100 nA within 9 mV at all three corners. G therefore rests at the
100 nA gate voltage when WE equals VREF. VRA is not an AC ground by itself:
the replica's 1/gm and the diode's add 0.7 to 0.8 Mohm in series with RL, and
with RL's own capacitance that puts a pole on A near the 1 uA crossover. Three
MIM units (CVRA[2:0], 5.4 pF) from VRA to VDD hold it, which took the margin
at 1 uA and 100 pF from 48.0 to 56.9 degrees at ss_cold. The capacitor goes to
VDD because VRA starts there after power-down.

Power-down
----------

Each cell inverts EN with its own kit transistors. With EN low, G, VCASP, VR,
A and both IB pins are pulled to VDD and the nfet bias nodes to VSS, so every
current path is cut and WE and IOUT are high impedance.

Sense pin
---------

The regulation amplifier's input gate (MI1) is the core's own pin WE_SENSE,
routed apart from WE, which carries the sense cascode's drain and the MIM.
The analog top (spice/furlet.spice) joins the two at the macro's WE pin, so
the amplifier senses WE where the cell is connected. We need the split for
verification: the core is simulated as its flat extracted netlist, and the
loop bench breaks the regulation loop with a 0 V source (AC 1) in series
between WE and WE_SENSE. The join must stay between the core and the WE pin,
with well under 1 kohm from the MIM, and never through a pad, switch or
resistor. A resistance R there sits inside the regulation loop. On the
extracted core at tt, 100 pF and 1 uA, a copy of the loop bench with R in
the join gave 56.6 degrees with none, 56.2 at 1 kohm, 52.9 at 10 kohm and
24.9 at 100 kohm. Left open,
WE_SENSE floats, and the amplifier drives G to a rail at the first wake-up.

Layout
------

layout/furlet_core.tcl draws the core in Magic from the kit's PCells, and
``make layout`` writes build/layout/furlet_core.gds. The block is 200.8 um by
191 um (38354 um^2 by signoff's figure).

=================  ======================================================
Part               Placement
=================  ======================================================
sense and copy     two rows ``D A B B A A B B A D`` over
                   ``D B A A B B A A B D`` (A is MS, B is MK, D a dummy
                   with every terminal on VDD), so both centroids sit at
                   the array's middle in x and y
cascodes           MC1 and MC2 as four W 5 L 1 units each, ``ABBAABBA``,
                   centred under the array
input pair         MI1 and MI2 as two W 3.5 L 2 units each, ``ABBA`` on
                   one tail, at the row's end nearest the spines
small devices      four rows above the array, each device in its own
                   guard ring, tracks on m3 above each row and one m2
                   spine per net on the right
MIM                a 5 x 3 bank below the transistors: four columns of
                   CWE (WE on the top plate, VSS on one m3 sheet) and one
                   of CVRA (VRA on top, VDD below)
RL                 a 20-strip snake of res_high_po_0p35 beside the bank,
                   1199.9 um as extracted
pins               every port on m2 at the top edge
=================  ======================================================

signoff/furlet_core.toml judges the drawn core alone: zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match (54 devices
and 26 nets once parallel units are merged, 9 ports), and its own row core_transfer_error from benches/core_transfer.sp on
the extracted netlist. Magic's capacitance extraction gives 2.64 pF of wiring
in all (2647 fF in the run of signoff/furlet_core.toml). About 1.0 pF of it sits on WE and 0.25 pF on VRA, from the m4 strap
over each MIM's top plate to the m3 bottom plate (about 79 fF a unit, seen on
a lone kit MIM too). We take it as drawn, so the regulation loop is simulated
with 4.7% more capacitance on WE than the schematic. Wiring on G is about
220 fF, on WE itself about 35 fF. The full-rule DRC does not run inside the
layout script, because in this Magic it dropped RL's rpm implant from the GDS
when run before ``gds write``.

``$PYTHON_EXE layout/plot.py`` (``make layout-plot``) draws
doc/furlet_core_layout.png from the GDS.

.. image:: ../furlet_core_layout.png
   :width: 500

Results
-------

The table below is from the schematic with the wire-load estimates that it
carried before the layout, block decks run with
``python3 scripts/blocksim.py benches/blocks/DECK.sp --corner CORNER``.
core_transfer has since become the sign-off deck benches/core_transfer.sp,
which leaves the core's netlist to sign-off, so outside sign-off it runs with
``--include build/core/furlet_core.spice``.
core_loop closes the control loop with a stand-in (an integrator on the cell
potential driving a current sink on CE, Gm 0.13 mS), so its margins are the
core's own, not the sign-off figures.

================================  =======  =======  =======  ==================
Figure                            tt       ss_cold  ff_hot   Deck
================================  =======  =======  =======  ==================
transfer error, worst (%)         0.002    0.003    0.002    core_transfer
V(WE) at 10 nA / 1 uA (V)         1.038 /  1.031 /  1.050 /  core_transfer
                                  0.973    0.976    0.967
V(G) at 10 nA / 1 uA (V)          0.952 /  0.703 /  1.231 /  core_transfer
                                  0.671    0.441    0.924
regulation margin, 100 pF, 1 uA   57.6     56.9     57.9     core_loop
regulation margin, 100 pF, 10 nA  71.6     70.7     76.1     core_loop
Kp at 10 nA / 1 uA                5.5/3.5  6.2/3.9  4.0/3.1  core_loop
active current, core (uA)         2.50     2.47     2.54     core_sleep
power-down current (nA)           0.056    0.049    0.096    core_sleep
================================  =======  =======  =======  ==================

On the extracted layout, ``signoff sim signoff/furlet_core.toml core_transfer``
at the three corners and both ends of the output range gave a worst transfer
error of 0.031% at tt and ss_cold and 0.160% at ff_hot (IOUT at 0.3 V), against
0.014% for the schematic without wire loads at tt and 0.3 V.

A seeded mismatch run of the core alone (30 samples at tt, the core with the
same control stand-in, run through ``signoff sim`` on a configuration kept out
of the project) gave a gain-error sigma of 0.58% and a mean plus and minus
3 sigma of -1.97% to 1.51% at 100 nA.

Failures met on the way
-----------------------

First-cut amplifier too slow for a current-driven CE
   The first-cut core, with the control loop stood in by a current sink on CE,
   gave 2.4 degrees of regulation margin at 1 uA and 100 pF and 31 degrees at
   10 nA (tt). Its output pole was RL times G, 320 kohm and 2 pF, about
   1.5 Mrad/s, while the crossover at 1 uA was 2.5 Mrad/s. With the larger
   mirror G grew to 5 pF. The follower now drives G, and the MIM on WE makes
   WE the dominant pole.

Follower replica starved at 1 uA
   With RL from a replica diode fed by only 100 nA, the current that RL draws
   at the ends of the range starved the diode. At 1 uA its impedance rose, Kp
   went from 3 to 6.4 and the loop was unstable (-87 degrees, tt). The tail
   was cut to 200 nA, so the most RL can carry is 100 nA, and the replica now
   runs at 200 nA with RL raised to 1.2 Mohm.

Thin margin from the load resistor's own capacitance
   RL is 1078 um of res_high_po with about 150 fF, and VRA was held only by
   diodes, so A had a pole near 4.4 Mrad/s. The margin at 1 uA and 100 pF was
   48.0 degrees at ss_cold, which wiring on A would take under 45. CVRA now
   holds VRA for AC (56.9 degrees).

Cell stand-in with a 1 Mohm resistor to 0.5 V
   With WE near 1.0 V such a resistor draws 0.5 uA, so the sensed WE current
   could never reach 10 nA. The transfer deck keeps only a 1 Gohm path to VREF,
   because in the real cell the control loop holds Rct at zero current.

Fold sources short by a factor of three
   The first amplifier used one pfet of W 7 um for each fold source, mirrored
   from a W 1 um diode, and latched with WE at 1.80 V. The pfet threshold
   shifts with width at these sizes, so every bias mirror is built from
   repeated W 1 um, L 4 um units.
