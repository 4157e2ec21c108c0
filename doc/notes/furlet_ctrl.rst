furlet_ctrl design notes
========================

The control amplifier holds V(WE) - V(RE) at VREF - VSET by sinking current
from CE. It is a current output: no capacitor is closed around CE, and the
double-layer capacitance of the cell is what compensates the loop. The first
stage turns the cell-potential error into a current at node x, x carries a
series resistor R and a capacitor C to VSS, and a second stage turns the
voltage on x into the CE current. Above the corner 1/(R C) the amplifier is a
transconductance Gm = gm1 R gm2 from the sensing inputs to CE, and the loop
crosses over near Gm/Cdl. Below the corner C integrates, so the error at DC
is set by the first stage's own gain.

How it works
------------

First stage. The differential-difference stage of the previous cut stays: a
PMOS pair (MPRE, MPSET) on RE and VSET and an NMOS pair (MNREF, MNWE) on VREF
and WE, summed in one folded cascode whose bottom mirror (MNBL, MNBR) gives a
single-ended output at x. Its output current is gm1 times
(V(RE) - VSET) - (V(WE) - VREF). The PMOS tail is five 50 nA units from the
IB diode and the NMOS tail four units from vbn, which itself comes from one
PMOS unit on IB, so both tails follow IB with a ratio fixed by unit counts.

Integrator. R is four 810 um segments of res_high_po_0p35 (3.2 Mohm at tt)
from x to vc, and C is six nfet W 40 L 20 units from vc to VSS (36 pF). vc
sits near 0.9 V, well above the nfet threshold, so C is in inversion. C is a
plain capacitor. It is not a Miller capacitor and closes around no stage,
which also keeps vc referred to VSS through supply steps. R is kept to 3.2
Mohm because its own capacitance, about 0.14 fF per um, loads x. Split in four
segments it leaves the x pole at 5.3 Mrad/s at tt, against a highest control
crossover of 1.4 Mrad/s.

Second stage. x drives an NMOS pair (MTX, MTR, W 2 L 1) with a fixed 200 nA
tail, referred to vr, the top of two diodes (MNVR1, MNVR2) at 50 nA. The x
side feeds a 1:1 PMOS mirror (MPD, MPM) into MND, whose 1:22 mirror (MNO)
sinks CE against the 600 nA class-A load (MPLD). MNSUB takes 50 nA off MND, so
over the whole current range (10 nA to 1 uA in the cell, 0.61 to 1.6 uA in
MNO) the pair runs between 78 and 123 nA of its 200 nA on the x side. The
pair therefore stays near balance, and the 100 pF crossover moves by less
than 6% over IWE at every corner (ctrl_loop), where the gm of a plain class-A
sink would move 2.6:1 with its current. Gm comes out at 0.12 mS at tt. MNO can
sink 3.3 uA, which recharges a relaxed 100 pF cell in about 12 us
(ctrl_settle, tt).

Loop. With CE a current output, V(RE) - V(WE) is the CE current times
Rs + 1/(s Cdl), whatever WE does, so the soft WE node at 10 nA no longer
enters the loop. The crossover is Gm/Cdl (1.2 Mrad/s at 100 pF and tt), Gm Rs
is 0.12, and at 10 nF the crossover of 15 to 18 krad/s sits about twice above
the integrator corner of 8.6 krad/s.

Wake-up and power-down
----------------------

While CE_EN is low the second stage is off: the tail is cut (MTSW), MND is
held off (MNDOFF), and the load is cut in its drain (MPLDSW), so CE is high
impedance and the load gate stays on IB. The integrator is held at one state.
A follower (MNF, ten units of MNFR) drives vc to the gate voltage g minus its
own VGS, and MNFR sits between g and vr, so vc lands on vr. A 1 uA pull-down
(MNPD) runs the follower at twice the density of MNFR, which puts vc about
20 mV under vr. That is near the level for the standing 0.6 uA and leaves
room for the windup while a relaxed cell is recharged. vc is within 10 mV of
its final level about 12 us after EN (ctrl_settle, tt), well inside the 24 us
the sequencer waits between EN and CE_EN. When CE_EN rises, the follower's
drain (MPFSW) and the pull-down (MNPDSW) are cut, and the first stage,
saturated by a relaxed cell, drives x up and MNO sinks its full current. The
recharge winds vc up by about 50 mV, which the integrator then takes back
with its 116 us time constant, so the cell potential peaks at 0.512 V and
IOUT is already within 2% because the Rct and Cdl currents of that tail
partly cancel.

EN low cuts every bias: IB and vcp go to VDD, vbn, vbt, g and x go to VSS,
and the vbt diode is cut (MPBTSW). vbt goes to VSS rather than VDD because its
3 pF of top-source gates is then pulled up at EN by the diode itself, which
is fast, instead of down by a 50 nA unit. In power-down the block draws
0.11 nA at ff_hot, and CE leaks 50 pA.

Sizes
-----

Every PMOS current source is a unit of pfet W 1 L 8 at 50 nA (gm/ID 13.9 at
50 nA/um in the pfet tt table) and every NMOS one a unit of nfet W 0.5 L 4 at
50 nA (gm/ID 20.8 at 100 nA/um, nfet tt), as separate instances, so that
ratios hold across the width bins.

=====================  ===================  =====================================
Devices                Size                 Reason
=====================  ===================  =====================================
MPRE, MPSET            W 35 L 2             70 um^2 for offset; gm/ID 18 at
                                            3.6 nA/um (pfet tt), 125 nA a side
MNREF, MNWE            W 6.4 L 7            45 um^2; gm/ID 22 at 16 nA/um (L 8
                                            table). W sets the pair's gm to the
                                            PMOS pair's, see below
MPT, MNT               5 and 4 units        250 nA and 200 nA tails
MPTL, MPTR             5 x (4 x W 1 L 8)    250 nA a side at low gm/ID, so the
                                            top sources add little offset
MPCL/R, MNCL/R         W 4 L 1, W 2 L 1     cascodes, gm/ID 17.5 and 23
MNBL, MNBR             4 x W 4 L 8          bottom mirror, 280 nA a side
MPCP, MNCN             4 x W 0.5 L 20       cascode bias diodes at 25 nA; they
                                            leave 0.15 V on the bottom mirror
                                            and 0.23 V on the top sources at
                                            ss_cold
RZ1 to RZ4             4 x 810 um           R = 3.2 Mohm for Gm 0.12 mS
MC                     6 x W 40 L 20        C = 36 pF for R C of 116 us
MTX, MTR               W 2 L 1              gm/ID 23.5 at 50 nA/um (nfet tt)
MTT                    4 units              200 nA, fixed, keeps gm2 flat
MND, MNO               W 0.42 L 0.5, 1:22   22 units keep the d pole near
                                            14 Mrad/s (hand estimate)
MNSUB                  1 unit               centres the pair on the range
MPLD                   12 units             600 nA class-A load
MNVR1, MNVR2           W 8 L 1              vr, 0.8 to 0.95 V over corners
MNFR, MNF              W 1 L 1, 1:10        precharge follower
MNPD                   20 units             1 uA pull-down while CE_EN is low
=====================  ===================  =====================================

The NMOS pair was first left at W 3.125 L 8 (25 um^2). Its gm was 5% short of
the PMOS pair's, which costs 5% of every WE offset in cell potential. The
ratio also drifts with temperature, because the nfet gm/ID falls by about 11%
from 27 C to 70 C in weak inversion, while the pfet pair, which runs in the
flat part of the pfet gm/ID curve, loses only 3%. W 6.4 centres the ratio
between ss_cold and ff_hot, and the remaining drift is the largest systematic
error of the block (see the offset rows below).

Results
-------

Figures from the schematic netlist, with
``python3 scripts/blocksim.py benches/blocks/DECK.sp --corner CORNER``. The
core is a stand-in in every deck. ctrl_loop.sp uses 1/(Kp gm_sense) with Kp 3
from WE to 1.0 V in parallel with 22 pF. ctrl_settle.sp uses its large-signal
form, a source into WE whose current grows 19.6 mV per e-fold as WE falls, so
that its slope matches the same Kp over the range and it never sinks.
ctrl_integrator.sp takes RZ1 to RZ4 and MC as drawn, with 25 fF for the gates
and drains on x.

=====================================  ========  ========  ========  ===============
Figure                                 tt        ss_cold   ff_hot    Deck
=====================================  ========  ========  ========  ===============
worst phase margin, 21 points (deg)    61.1      56.8      63.1      ctrl_loop
where it falls (Cdl, IWE)              100p, 1u  100p, 1u  10n, 10n  ctrl_loop
crossover at 100 pF (kHz)              193-198   213-217   160-169   ctrl_loop
crossover at 10 nF (kHz)               2.4-2.8   2.6-3.1   2.1-2.5   ctrl_loop
R (Mohm)                               3.23      3.51      2.92      ctrl_integrator
x pole (Mrad/s)                        5.3       4.3       6.6       ctrl_integrator
C (pF)                                 36.1      36.1      35.0      ctrl_integrator
R C (us)                               116       127       102       ctrl_integrator
cell error at 100 nA, stand-in (mV)    0.71      1.05      -0.39     ctrl_offset
cell error, WE at VREF (mV)            -0.11     -0.08     -0.10     ctrl_offset
cell error, WE 50 mV above (mV)        -0.84     -1.93     1.69      ctrl_offset
cell error, WE 50 mV below (mV)        0.11      0.54      -2.31     ctrl_offset
wake-up, CE_EN to IOUT in 2% (us)      30.3      31.0      32.3      ctrl_settle
cell potential peak on wake-up (V)     0.512     0.502     0.513     ctrl_settle
end of 100 nA, 250 us on (mV)          0.81      -0.08     0.87      ctrl_settle
end of 1 uA step, 250 us (mV)          -0.17     0.11      -2.40     ctrl_settle
end of 10 nA step, 250 us (mV)         -0.29     -1.20     1.75      ctrl_settle
end of 300 nA step, 250 us (mV)        0.64      1.00      -0.57     ctrl_settle
supply current at 100 nA (uA)          1.92      1.85      1.95      ctrl_settle
power-down current (nA)                0.063     0.053     0.107     ctrl_sleep
CE leakage, CE_EN low, 0.5 V (pA)      11.5      10.0      50.3      ctrl_sleep
=====================================  ========  ========  ========  ===============

On the stand-in at 100 nA, WE sits 19.7 mV below VREF (ctrl_offset, all
three corners). The step rows are cell-potential errors at the end of each 250 us step
(100 nA, then 1 uA, 10 nA and 300 nA) and include the systematic error from
WE, which the stand-in puts 45 mV above VREF at 10 nA and 45 mV below at
1 uA. The
wake-up starts from a relaxed 100 pF cell at 100 nA, with EN at 1 us and
CE_EN at 25 us.

The supply current at tt splits into 1.0 uA for the first stage with its bias
(IB diode 100 nA, vbn 50 nA, vcn and vcp 25 nA each, vbt 50 nA, tails and top
sources 750 nA), 600 nA for the class-A load, 200 nA for the transconductor
tail, about 80 nA in MPM and 50 nA for vr. The precharge pull-down adds 1 uA
only while CE_EN is low.

The same decks were also run at ss with 70 C and 1.62 V, at ff with 70 C and
1.62 V, and with the passives swapped (``--passives low`` at ss_cold and
``--passives high`` at ff_hot). The worst margins were 57.5, 62.8, 63.8 and
54.4 degrees. The worst step errors were 3.58 mV (ss, 70 C, 1.62 V, at the end
of the 1 uA step), 2.42, 1.38 and 2.51 mV, and the wake-up took 29 to 41 us.
The offset deck at ss, 70 C, 1.62 V gave 2.84 mV and -3.44 mV with WE 50 mV
above and below VREF.

Not run: mismatch (no tt_mm deck for this block yet), noise, supply steps and
dips, a wake-up into a relaxed 10 nF cell, and any bench of the whole macro.

Limits
------

The integrator corner sits below Gm/(10 nF) by 1.0 (ff_hot) to 1.7
(ss_cold), not by the factor of 2 we aimed for. The loop does not need more:
the 10 nF margins are 63 to 77 degrees. A larger C lengthens every tail,
though. With nine MC units the corner would sit 1.6 to 2.5 times below, and
the 1 uA step at ff_hot then ends at -2.99 mV (ctrl_settle, on the netlist
used while sizing), so six units were kept.

The systematic error with WE away from VREF is the largest error left. At
70 C the gm ratio of the pairs has drifted by 4 to 6%, and a WE 40 to 60 mV
below VREF, which the core gives at 1 uA, costs 2 to 3 mV of cell potential.
That is what takes the 1 uA step to 3.58 mV at ss with 70 C and 1.62 V. Two
ways out are to bias the NMOS tail from a current with a designed temperature
tilt, or to level-shift WE and VREF onto a second PMOS pair so that both pairs
are alike.

The block draws 1.92 uA at tt, 0.3 uA over its 1.6 uA budget, because
the fixed-tail transconductor costs its tail and its PMOS mirror.

Failures met on the way
-----------------------

Figures marked as from the sizing netlist were taken on the SPICE netlist used
while sizing, before the schematic was drawn. The rest are from the schematic.

Operating points by transient
   Newton, gmin stepping and source stepping all failed on every operating
   point of the closed loop, at every corner. ngspice then fell back on its
   10 us transient, which stopped with vc still charging at 23 nA. At 10 nA
   that snapshot read as a false state (cell potential 0.05 V, WE at 1.45 V,
   ctrl_loop, tt, sizing netlist). The loop and offset decks now take their
   operating points from a 4 ms and a 20 ms transient through ``optran``, and
   check the state they reached.

Loop break that froze the transient
   The previous loop deck broke RE and WE with 1 GH inductors and 1 F
   capacitors. In the transient that finds the operating point, those
   capacitors held both sensing inputs at 0 V, and the loop settled in a
   state with the cell at 0.67 V (ctrl_loop, tt, 10 nA, sizing netlist). RE
   is now fed through a series injection source, which leaves the loop closed
   in the transient, and the WE input is held by a source at the WE voltage
   that the stand-in gives. The loop gain is -(V(RE) - V(WE))/V(RE input),
   and its margins agree with benches/post/loop.py to the last digit (checked
   at four points, tt).

Fold stacks in triode
   With two-device cascode bias diodes, the bottom mirror had 0.10 V and the
   top sources 0.15 V to work in at tt, and both stacks were in triode. The
   output resistance at x fell to about 12 Mohm, which limited the integrator
   to a gain of about eight below 1 kHz (AC at x, tt, sizing netlist).
   Four-device diodes of W 0.5 L 20 give 0.15 V and 0.23 V at ss_cold. Diodes
   of W 0.42 made the ss_cold transient fail with "timestep too small", so
   W 0.5 was kept.

Integrator precharged from a diode copy
   The first precharge was a diode copy of vr fed by 40 PMOS units at 2 uA.
   The 40 extra gates on IB made IB take 12 us to come up, and vc reached only
   0.58 V of its 0.95 V by CE_EN (ctrl_settle, tt, sizing netlist). The loop
   then started with the sink off, the load pushed CE and WE up, and the
   folded cascode sat for 10 us with both pairs saturated against each other
   (tl and tr at VSS, bl and br at VDD). The follower now charges vc within
   about 12 us of EN and loads IB with one unit.

Slow vbt after EN
   vbt used to go to VDD in power-down, and one 50 nA unit then pulled the
   3 pF of top-source gates down. vbt was still 70 mV above its final value
   10 us after CE_EN, and until it came down the top sources were nearly off
   (ctrl_settle, tt, sizing netlist). vbt now goes to VSS with its diode cut,
   and is within 10 mV of its final value when CE_EN rises.

Leak through the follower in power-down
   In power-down CE_EN is low, so the follower's drain switch is on, and the
   follower gate floated at 0.25 V. It leaked 0.48 nA from VDD through R into
   MNOFF2 (ctrl_sleep, tt, 0.54 nA in all, sizing netlist). MNOFF4 now pulls g
   to VSS, and the block draws 0.06 nA.

Output mirror pole at 1:44
   A 1:44 output mirror with a 150 nA tail gave more Gm for the same current,
   but MND then ran at 14 to 36 nA into 45 gates, and the worst margin fell
   to 48.7 degrees (ctrl_loop, ss_cold, 100 pF, sizing netlist). The mirror is
   now 1:22 with a 200 nA tail.

MOS capacitor size
   nfet W 40 L 25 has no model bin in the kit (lengths above 20 um are only
   binned for some widths), so the capacitor units are W 40 L 20.
