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

First stage. Two PMOS pairs of the same size share one folded cascode whose
bottom mirror (MNBL, MNBR) gives a single-ended output at x. One pair (MPRE,
MPSET) sits on RE and VSET. The other (MPREF, MPWE) sits on VREF and WE after
both are shifted down by about 0.5 V through two matched NMOS followers
(MNFREF, MNFWE), so that both pairs work at the same common mode near 0.5 V.
The RE and VREF drains go to the left of the fold and the VSET and WE drains to
the right, so the output current is gm1 times
(V(RE) - VSET) - (V(WE) - VREF). Each pair's tail is nine W 2 L 16 units on
the IB diode (about 28 nA each, 250 nA a tail).

Common mode. With CE driven as a current and WE sourced by the sense device,
the cell floats between two current sources, and only the regulation loop
(Kp times the sense device's gm, 0.8 uS at 10 nA) and the pin capacitance hold
its common mode. A step of CE current at the loop's crossover moves the cell's
common mode about a hundred times more than the cell potential. Any
common-mode gain eps of the first stage, (gmRE - gmWE)/gm, then enters the
loop. A negative eps is positive feedback through the integrator. It took the
previous stage, whose pairs were of two device types, to 3 degrees in the
regulation loop and to a second DC state in 4 of 30 mismatch samples. So the
RE pair's tail gets a trim of about 8 nA (three W 1 L 16 in series, MPTRIM1
to MPTRIM3), and eps is positive by design, 3.6 to 3.9% over the three
corners (fitted from the loop bench's cell error against V(WE) - VREF). The
loop then also holds the common mode, with eps Gm, about 5 uS. The price is a
DC cell error of eps (V(WE) - VREF), within -1.2 to +1.8 mV over 10 nA to
1 uA at every corner. The followers have their bulk on their source, which
the layout must give each its own deep n-well for (the schematic carries no
well diode). With bulk on VSS the body effect cut their gain to about 0.8, which
made eps near 20% (first try on a copy: -6.5 mV at 1 uA).

Common-mode clamp. If the cell's common mode runs up towards VDD, for example
at power-up with CE_EN already high or on a wake-up with every pin at VDD,
both pairs saturate against each other and x is driven only by the trim's
8 nA. MNCM, a long narrow NMOS with its gate on RE and its source on br (about
0.2 V), conducts once RE is a threshold above br, about 0.7 to 0.85 V over
the corners, and feeds br, so the fold lifts x and the sink turns on. Its
drain is switched by MPCMSW, which conducts only while CE_EN is high. At
RE = 0.55 V, the highest RE of normal use, it moves the cell potential by
less than 0.1 mV at ff_hot (loop bench, 10 nA and 100 pF). Two earlier forms
were too weak. An NMOS follower from RE to x needed RE 0.7 V above x, and a
detector on vref_s with a PMOS mirror into x needed RE above 1.1 V. With
either, a wake-up with every pin at VDD stalled with RE near 1.0 V and took
187 us at ss_cold (wakeup_discharged).

Integrator. R is four 810 um segments of res_high_po_0p35 (3.2 Mohm at tt)
from x to vc, and C is five nfet W 40 L 20 units from vc to VSS (30 pF). vc
sits near 0.9 V, well above the nfet threshold, so C is in inversion. C is a
plain capacitor. It is not a Miller capacitor and closes around no stage,
which also keeps vc referred to VSS through supply steps. R is kept to 3.2
Mohm because its own capacitance, about 0.14 fF per um, loads x. Split in four
segments it leaves the x pole at 5.3 Mrad/s at tt, against a highest control
crossover of 1.4 Mrad/s.

Second stage. x drives an NMOS pair (MTX, MTR, W 2 L 1) with a fixed 200 nA
tail, referred to vr, the top of two diodes (MNVR1, MNVR2) at 50 nA. The x
side feeds a 1:2 PMOS mirror (MPD, MPM) into MND, whose 1:11 mirror (MNO)
sinks CE against the 600 nA class-A load (MPLD). MNSUB takes 100 nA off MND,
so over the whole current range (10 nA to 1 uA in the cell, 0.61 to 1.6 uA in
MNO) the pair runs between 76 and 119 nA of its 200 nA on the x side. The
pair therefore stays near balance, and the 100 pF crossover moves by less
than 6% over IWE at every corner (ctrl_loop), where the gm of a plain class-A
sink would move 2.6:1 with its current. Gm came out at 0.12 mS at tt with the
earlier 1:22 mirror (ctrl_loop), and the present gain of 2 times 11.6 raises it
by about 5%.

Every device of the two mirrors has a unit resistor of res_high_po_0p35 in its
source, 0.5 Mohm under MPD and each MPM unit and 0.7 Mohm under each MNO unit.
At the sink limit, where the whole tail runs on the x side, they drop 100 mV
and 210 mV, three and six times nUT, so the largest sink follows the resistors
and not the thresholds of the small mirror devices. RND, under MND, is 60 um
longer than a unit's resistor, which lifts the ratio at the sink limit to
11.6. With a relaxed cell and CE at 0.5 V the block then sinks 2.86 uA net of
the load at tt, 2.22 uA at ss_cold and 3.76 uA at ff_hot (the model bench of
run D, which runs the sink bench's deck without mismatch), about what the
earlier 1:22 mirror gave halfway through a recharge. The vbn diode (MNB) is
four units fed by four MPNB units, because the tail and MNSUB carry its
mismatch into the sink limit.

Loop. With CE a current output, V(RE) - V(WE) is the CE current times the
impedance between the solution node and WE, whatever WE does, so the soft WE
node at 10 nA no longer enters the loop. Above the integrator corner the
amplifier is a transconductance Gm of about 0.12 mS, and the loop crosses over
where Gm meets the capacitance that the CE current charges.

Compensation branch. With the Randles cell alone that capacitance is the
double layer, so the loop rested on the cell. A resistor dummy cell (RE and CE
on one node, WE through 500 kohm to 50 Mohm) leaves only the 4 pF of the RE
and CE pins, the crossover moves to about 1.4 MHz, far above node x, and the
loop oscillated with about 250 mV peak to peak (-22 to -32 degrees at tt).
So a branch of 28 MIM units (W 30 L 30, 51 pF) in series with RCZ (res_high_po,
5 kohm) runs from OUT to WE_COMP, which the top joins to the WE pin. The CE
current then meets at least 51 pF with any cell, and the crossover stays near
Gm/(Cdl + 51 pF). RCZ puts a zero near 4 Mrad/s that returns phase at the
resistor cell's crossover of 330 to 460 kHz, and above it holds the loop gain
near Gm RCZ = 0.6, so no second crossover appears. A capacitance from CE to
ground would not do: it turns CE into a voltage source above
1/(C (Zcell + Z_WE)) and brings back the divider with the soft WE. Nor would a
capacitor from CE to the RE input, because RE and CE are one node on a
resistor cell.

A switch, MCS (nfet W 4 L 0.15 on CE_EN), sits between OUT and CC. It adds
0.36 kohm to RCZ's 4.98 kohm at tt (ctrl_limits of the model bench, with the
switch in and shorted), so the zero hardly moves. While CE_EN is low it holds CC
at the last reading's cell potential (section Wake-up and power-down).

The branch has a port of its own. The loop bench breaks the control loop with
the amplifier's WE input taken from a reference copy, and a branch on that
input turned into a capacitor from CE to a quiet node. With the branch on the
WE input, the loop bench read 32 degrees at 10 nA and 10 nF (ff_hot), against
68 degrees with the branch on the cell's WE, which is what the macro has.

Trial runs on a copy of the loop bench with an ideal capacitor and resistor
between the CE and WE nets (signoff sim, extracted core, control margin over
the resistor cell at 500 kohm, 5 Mohm and 50 Mohm):

==================  =========  =========  =========
Branch              tt         ss_cold    ff_hot
==================  =========  =========  =========
none                -32.0      not run    not run
100 pF              51.7       53.7       48.2
50 pF, 5 kohm       59.5       55.4       63.0
30 pF, 7 kohm       not run    41.5       50.9
20 pF, 10 kohm      not run    31.6       42.0
==================  =========  =========  =========

Wake-up and power-down
----------------------

While CE_EN is low the second stage is off: the tail is cut (MTSW), MND is
held off (MNDOFF), and the load is cut in its drain (MPLDSW), so CE is high
impedance and the load gate stays on IB. The integrator is held at one state.
A follower (MNF, ten lvt units of MNFR) drives vc to the gate voltage g minus
its own VGS, and MNFR sits between g and vr, so vc would land on vr. A 3.0 uA
pull-down (MNPD, 60 units) runs the follower at six times the density of
MNFR, which puts vc well under vr. When CE_EN rises, the follower's drain
(MPFSW) and the pull-down (MNPDSW) are cut, and the first stage, saturated by
a relaxed cell, drives x up and MNO sinks its full current. The recharge winds
vc up, and the start level is set so that the windup ends near the settled
level, where the Rct and Cdl currents of the integrator's tail partly cancel.

MCS opens when CE_EN falls, so CC keeps the cell potential of the last reading
through a short sleep instead of relaxing with the cell, to which it is in
parallel. At CE_EN it closes and CC shares its charge with the relaxed double
layer through RCZ and Rs (by hand about 17 pC of the 50 pC at 100 pF, and
the double layer steps to about 0.2 V in the wakeup bench of run E), so the
sink has only Cdl times 0.5 V left to bring, as if the branch were not there.
After a power-up from discharged pins CC starts empty, and over a long sleep
(seconds at 70 C) its charge leaks away with the floating pins; that recharge
carries the branch as well.

The precharge below was set while CC still relaxed with the cell and the
recharge carried both. With the branch and the first
precharge (20 pull-down units, W 1 followers on nfet_01v8) the windup grew with
the longer recharge, the double layer overshot by 3 to 10 mV at 100 nA, and
the wake-up missed its rows at tt and ff_hot (120 us and 127 us, 2.7% and
3.4% at READY). The follower's units went to lvt because MPVR, the 50 nA unit
that feeds MNFR, has only about 0.14 V across it at 1.62 V with nfet_01v8, and
vc then fell 56 mV under vr at ss_cold. The pull-down was set by the wakeup
bench at 100 nA (``signoff sim`` of the wakeup_range bench with
``--at iwake=100n`` on copies of this block's netlist, extracted core):

==============================  ======================  ======================  ======================
Precharge                       tt: settle, at READY    ss_cold                 ff_hot
==============================  ======================  ======================  ======================
20 units, nfet_01v8             120 us, 2.69%           84 us, 0.78%            127 us, 3.38%
30 units, nfet_01v8             101 us, 2.07%           83 us, 1.30%            108 us, 2.62%
40 units, nfet_01v8             75.5 us, 1.64%          81.8 us, 1.73%          92.2 us, 2.09%
40 units, lvt                   76.0 us, 1.88%          83.4 us, 0.90%          100 us, 2.37%
50 units, lvt                   75.1 us, 1.57%          82.7 us, 0.88%          68.1 us, 1.96%
60 units, lvt                   74.4 us, 1.32%          82.1 us, 1.11%          67.1 us, 1.64%
70 units, lvt                   73.6 us, 1.02%          81.5 us, 1.31%          66.3 us, 1.29%
==============================  ======================  ======================  ======================

These rows are the 1:22 mirror's. With the degenerated mirrors the pull-down
went to 60 units (section CE sink limit under mismatch).

The double layer still overshoots its set point by up to 3.9 mV at 100 nA
(ff_hot, 1.98 V and 70 C), so the recharge does not approach from below at
every corner. Five attempts, made before the branch was held, to make it
do so held vc at its precharge level through the recharge (conditional
integration), with a detector on x against vr that releases the hold a few
microseconds after x comes back into the transconductor's range, and a boost
of the sink limit while x is high:

=========  ===========================================  ==============================================
Attempt    Change                                       Result (10 nA / 100 nA / 1 uA, settle and
                                                        error at READY)
=========  ===========================================  ==============================================
1          hold latch, detector, boost to 7.7 uA        the recharge chattered at tt, because more
                                                        current was asked of WE than the sense array
                                                        gives stably; no overshoot at 1 uA
2          no boost, 16 pull-down units                 tt 143 us, 18.9% at 10 nA; ss_cold 1 uA ended
                                                        70 us after CE_EN (23.2% at READY)
3          two boost units (5.5 uA), followers W 4,     tt 82.2 us, 0.28% at 100 nA; ss_cold 93.7 us,
           15 pull-down units                           3.32% at 100 nA; 10 nA 166 to 227 us
4          detector left on while CE_EN is high         no change, so the kick at the release comes
                                                        from the follower's drain switch
5          lvt followers on attempt 3                   100 nA 82.0, 91.1 and 74.8 us with 0.17, 2.70
                                                        and 0.51% (tt, ss_cold, ff_hot); 10 nA 160 to
                                                        209 us, 41 to 49% at READY
=========  ===========================================  ==============================================

Three things stand in the way of a held precharge. The follower does not
track the settled level of x over the corners (0.3 mV under it at tt, 31 mV at
ss_cold in attempt 3), which a replica of the transconductor's balance point
would cure. The follower's drain switch kicks vr by about 10 mV at the release
and overshoots the cell by 3 to 6 mV. And at 10 nA the core's 22 pF on WE
(CWE in furlet_mirror) turns the few millivolts by which WE settles after the
recharge burst into 2 to 4 nA of IOUT error at READY, with a time constant of
CWE/(Kp gm_sense), about 27 us at 10 nA. That one is outside this block, and
no precharge here removes it, so a 10 nA reading is not settled at READY.
The attempts ran in build/try_wake of the work tree with the wakeup bench's
deck at the three currents (``signoff sim``, extracted core).

EN low cuts every bias: IB and vcp go to VDD, vbn, vbt, g and x go to VSS,
and the vbt diode is cut (MPBTSW). vbt goes to VSS rather than VDD because its
3 pF of top-source gates is then pulled up at EN by the diode itself, which
is fast, instead of down by a 50 nA unit. In power-down the block draws
0.11 nA at ff_hot, and CE leaks 50 pA.

Sizes
-----

Every PMOS current source is a unit of pfet W 1 L 8 at 50 nA (gm/ID 13.9 at
50 nA/um in the pfet tt table), except the two input tails, whose W 2 L 16
units carry about 28 nA each and every NMOS one a unit of nfet W 0.5 L 4 at
50 nA (gm/ID 20.8 at 100 nA/um, nfet tt), as separate instances, so that
ratios hold across the width bins.

=====================  ===================  =====================================
Devices                Size                 Reason
=====================  ===================  =====================================
MPRE, MPSET            W 35 L 2             70 um^2 for offset; gm/ID 18 at
                                            3.6 nA/um (pfet tt), 125 nA a side
MPREF, MPWE            W 35 L 2             twin of the RE pair
MNFREF, MNFWE          W 20 L 20            followers, 400 um^2 for flicker
                                            noise, 0.17 mV sigma each; bulk
                                            on source
MNSREF, MNSWE          W 5 L 20             follower sinks on vbn, 100 nA,
                                            100 um^2
MPT, MPTW              9 x W 2 L 16         250 nA tails, 32 um^2 units, so
                                            the tail ratio has 1% sigma
MPTRIM1 to 3           3 x W 1 L 16         about 8 nA on the RE tail, eps
                                            about 3.5%
MNCM                   W 0.42 L 8           common-mode clamp, leaks under
                                            1 nA at RE = 0.55 V
MPCMSW                 W 1 L 0.5            clamp switch, on with CE_EN
MPTL, MPTR             2 x (4 x W 1 L 8)    100 nA a side at low gm/ID; they
                                            carry only the cascode current
MPCL/R, MNCL/R         W 4 L 1, W 2 L 1     cascodes, gm/ID 17.5 and 23
MNBL, MNBR             4 x W 4 L 8          bottom mirror, 360 nA a side
MPCP, MNCN             4 x W 0.5 L 20       cascode bias diodes at 25 nA; they
                                            leave 0.15 V on the bottom mirror
                                            and 0.23 V on the top sources at
                                            ss_cold
RZ1 to RZ4             4 x 810 um           R = 3.2 Mohm for Gm 0.12 mS
MC                     5 x W 40 L 20        C = 30 pF for R C of 97 us
MTX, MTR               W 2 L 1              gm/ID 23.5 at 50 nA/um (nfet tt)
MTT                    4 units              200 nA, fixed, keeps gm2 flat
MNB, MPNB              4 units each         vbn diode at 200 nA, half the
                                            mismatch of one unit in the tail
                                            and MNSUB
MPD, MPM               W 1 L 1, 1:2         gm/ID 17 at 50 nA/um (pfet tt);
                                            larger units cost control margin
                                            on the resistor cell
RPD, RPM               3 x 500 um           0.5 Mohm, 100 mV at the sink limit
MND, MNO               W 0.42 L 1, 1:11     11 units keep the d node light:
                                            100 fF more there cost 17 degrees
RNO                    11 x 700 um          0.7 Mohm, 210 mV at the sink limit
RND                    760 um               ratio 11.6 at the sink limit
MNSUB                  2 units              centres the pair on the range
MPLD                   12 units             600 nA class-A load
MNVR1, MNVR2           W 8 L 1              vr, 0.8 to 0.95 V over corners
MNFR, MNF              W 1 L 1, 1:10, lvt   precharge follower, lvt for
                                            MPVR's headroom at 1.62 V
MNPD                   60 units             3.0 uA pull-down while CE_EN is
                                            low, sets the precharge level
CC                     28 x MIM W 30 L 30   51 pF compensation branch
MCS                    W 4 L 0.15           branch switch on CE_EN, 0.36 kohm
                                            at tt beside RCZ
RCZ                    res_high_po_0p35,    5 kohm, zero near 4 Mrad/s
                       L 4
=====================  ===================  =====================================

Results
-------

Figures from the schematic netlist, with
``python3 scripts/blocksim.py benches/blocks/DECK.sp --corner CORNER``. The
core is a stand-in in every deck. ctrl_loop.sp uses 1/(Kp gm_sense) with Kp 3
from WE to 1.0 V in parallel with 22 pF. ctrl_settle.sp uses its large-signal
form, a source into WE whose current grows 19.6 mV per e-fold as WE falls, so
that its slope matches the same Kp over the range and it never sinks.
ctrl_integrator.sp takes RZ1 to RZ4 and MC as drawn, with 25 fF for the gates
and drains on x. The ctrl_integrator rows are from five MC units (30 pF); every
other row was taken with the earlier six (36 pF) and has not been run again
with five, so the 10 nF crossovers and the step rows of ctrl_settle are the
36 pF design's. None of these block decks was run again after the
compensation branch and the lvt precharge were added, so the table is the
block as it was before them.

=====================================  ========  ========  ========  ===============
Figure                                 tt        ss_cold   ff_hot    Deck
=====================================  ========  ========  ========  ===============
worst phase margin, 21 points (deg)    60.1      54.6      62.8      ctrl_loop
where it falls (Cdl, IWE)              100p, 1u  100p, 1u  10n, 10n  ctrl_loop
crossover at 100 pF (kHz)              199-205   230-234   160-169   ctrl_loop
crossover at 10 nF (kHz)               2.5-2.9   2.8-3.4   2.1-2.4   ctrl_loop
R (Mohm)                               3.23      3.51      2.92      ctrl_integrator
x pole (Mrad/s)                        5.3       4.3       6.6       ctrl_integrator
C (pF)                                 30.1      30.1      29.1      ctrl_integrator
R C (us)                               97.0      105.5     85.0      ctrl_integrator
cell error at 100 nA, stand-in (mV)    -0.84     -0.71     -0.80     ctrl_offset
cell error, WE at VREF (mV)            -0.10     -0.07     -0.04     ctrl_offset
cell error, WE 50 mV above (mV)        1.96      1.47      2.13      ctrl_offset
cell error, WE 50 mV below (mV)        -2.17     -1.95     -2.15     ctrl_offset
cell potential peak on wake-up (V)     0.874     0.845     0.905     ctrl_settle
end of 100 nA, 250 us on (mV)          -2.66     -2.94     -1.90     ctrl_settle
end of 1 uA step, 250 us (mV)          -2.99     -2.92     -2.78     ctrl_settle
end of 10 nA step, 250 us (mV)         2.23      1.86      2.37      ctrl_settle
end of 300 nA step, 250 us (mV)        -1.06     -0.91     -1.03     ctrl_settle
supply current at 100 nA (uA)          2.18      2.21      2.13      ctrl_settle
power-down current (nA)                0.069     0.057     0.116     ctrl_sleep
CE leakage, CE_EN low, 0.5 V (pA)      11.5      10.0      50.3      ctrl_sleep
=====================================  ========  ========  ========  ===============

On the stand-in at 100 nA, WE sits 19.4 mV below VREF (ctrl_offset, all
three corners). The offset rows with WE 50 mV off VREF show the designed
common-mode gain, about 4% of the WE offset. The step rows are cell-potential
errors at the end of each 250 us step (100 nA, then 1 uA, 10 nA and 300 nA)
and include that systematic error, with WE 45 mV above VREF at 10 nA and
45 mV below at 1 uA on the stand-in.

The wake-up of ctrl_settle is no longer a fair test. The stand-in sources up
to 2.7 uA as soon as WE dips, with no delay, so the recharge of the relaxed
cell overshoots to 0.84 to 0.91 V, and the common mode then runs up until the
clamp brings it back. The 100 nA level therefore ends 1.9 to 2.9 mV off. The
whole macro, whose sense current follows the regulation loop, peaks 0.8 to
8.4 mV above the set point in the wakeup bench and settles in 66 to 76 us.
The supply current at tt splits into 1.0 uA for the first stage with its bias
(IB diode 100 nA, vbn 50 nA, vcn and vcp 25 nA each, vbt 50 nA, two tails
and the trim 510 nA, top sources 200 nA, followers 200 nA), 600 nA for the class-A load, 200 nA for the transconductor
tail, about 80 nA in MPM and 50 nA for vr. The precharge pull-down adds 1 uA
only while CE_EN is low.

The previous first stage (a PMOS pair on RE and an NMOS pair on WE) was also
run at the crossings of the ranges; the present one is in the crossings table
(doc/notes/crossings.rst).

Not run on this block alone: mismatch, noise, supply steps and dips, and a
wake-up into a relaxed 10 nF cell.

Noise
-----

Nearly all of the output noise at 100 nA comes from this block, and nearly
all of that is flicker noise. The first stage's input noise appears across
the cell, where every microvolt moves IWE through Rct and the double layer.
The noise bench prints the split by block, and lists the largest devices in
its post log (benches/post/noise.py reads ngspice's noise totals). At tt,
with the core from its schematic and the followers at W 10 L 10 (signoff sim
of the noise bench on the work tree of 1375e45 with the new post script):

=========================================  ==========  =========================
Source                                     pA rms      Share of the noise power
=========================================  ==========  =========================
whole output, 1 Hz to 1 kHz                24.9        100%
control amplifier                          22.8        84%
  MNBL1, MNBR1 (top of the bottom mirror)  6.9 each    7.6% each
  MNFWE, MNFREF (followers)                6.8 each    7.5% each
  MPRE, MPSET, MPWE, MPREF (input pairs)   6.0 to 6.2  5.8 to 6.3% each
  MNSWE, MNSREF (follower sinks)           5.7 each    5.3% each
core (sense and copy, regulation amp)      9.0         13%
Rct of the bench cell                      4.0         2.6%
reference                                  1.2         0.2%
=========================================  ==========  =========================

The top units of the bottom mirror are the largest single sources. A longer
or narrower mirror would lower their gm, but the mirror has only 0.15 V of
headroom at ss_cold, so it was left. The followers cost only area, and their
gates are bootstrapped by their sources, so they went from W 10 L 10 to
W 20 L 20. Their share fell from 6.8 to 4.2 pA each, and the output noise
from 24.9 to 23.7 pA at tt (signoff sim on the extracted core; 23.9 pA at
ss_cold and 23.2 pA at ff_hot with the core from its schematic). The
follower sinks were to follow at W 10 L 40, but the kit's nfet_01v8 model
has no bin above L 20, and a stack of two was not drawn. The loop bench at
ff_hot, 100 pF and 1 uA (the worst point of both loops) gave 56.0 degrees in
the control loop and 57.1 in the regulation loop after the change, and the
reading bench at ss_cold 2.56 mV on the step row, as before.

The 20 pA stretch row stays open. The input pairs and the bottom mirror
would have to grow together, and the pairs' gate capacitance sits on the
follower outputs, whose pole near 4 Mrad/s is already close to the control
loop's crossover at 100 pF.

Limits
------

The integrator corner first sat below Gm/(10 nF) by 1.0 (ff_hot) to 1.7
(ss_cold) with six MC units, not by the factor of 2 we aimed for. The loop
does not need more: the 10 nF margins were 63 to 77 degrees. A larger C
lengthens every tail, though. With nine MC units the corner would sit 1.6 to
2.5 times below, and the 1 uA step at ff_hot then ends at -2.99 mV
(ctrl_settle, on the netlist used while sizing), so six units were kept.

With the core drawn and extracted, six units were no longer enough for the
step row: a step of IWE leaves a cell error of dI/Gm (about 8 mV for 1 uA)
that decays with R C, and 200 us after the 1 uA step the extracted macro read
-3.02 mV at ss_cold against 3 mV (reading bench, in a .ci/run of commit
fd55977 that was stopped after 40 minutes; 1.6 mV of it is that tail, the
rest eps times the WE offset). MC is now five units, R C 97 us at tt and
106 us at ss_cold, and the corner sits below Gm/(10 nF) by 0.8 to 1.4. The
same reading bench gives 2.06, 2.56 and 1.90 mV at tt, ss_cold and ff_hot
(``signoff sim`` on the extracted core, one corner each), and the control
loop at 10 nF loses about 3 degrees: 64.2 at ss_cold with 1 uA (67.6 with six
units) and 64.0 with 10 nA (67.4), loop bench, extracted core.

The systematic error with WE away from VREF is the largest error left. It is
now set by design, eps times the WE offset, about 4%, where before it was the
drift of the gm ratio of two device types. Over 10 nA to 1 uA it is within
-1.2 to +1.8 mV in the whole macro (loop bench), and with the integrator's
tail 200 us after a step it reaches 2.56 mV at ss_cold (reading bench, five MC units, extracted core). A
smaller eps would shrink it, but sigma(eps) is about 1% from the tail units,
and eps below zero brings back the latch, so about 3.5% was kept.

The block drew 2.18 uA at tt, 0.6 uA over its 1.6 uA budget, because the
fixed-tail transconductor costs its tail and its PMOS mirror and the
level-shift followers 200 nA. The degenerated mirrors add about 0.23 uA more
(the second MPM unit, the second MNSUB unit and three more vbn units), and
the macro draws 5.25 uA against 6 uA (supply, tt, from 5.02 uA before).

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
   to 48.7 degrees (ctrl_loop, ss_cold, 100 pF, sizing netlist). The mirror
   went to 1:22 with a 200 nA tail, and later to the degenerated 1:2 and 1:11
   below.

MOS capacitor size
   nfet W 40 L 25 has no model bin in the kit (lengths above 20 um are only
   binned for some widths), so the capacitor units are W 40 L 20.

CE sink limit under mismatch
   With the 1:22 mirror of W 0.42 L 0.5 units, the mismatch bench at 1 uA read
   -148 mV at 3 sigma against 10 mV (30 samples, tt). Samples 4 and 29 sat at
   -117 and -223 mV with x driven 853 mV above vr: their sink had run out under
   the reading. The sink bench put the largest sink of 40 samples between 0.72
   and 5.79 uA at tt, against 2.73 uA without mismatch. The mirrors run in
   weak inversion, where a threshold step of nUT (35 mV) is a factor of e in
   current, and the kit gives a W 0.42 L 0.5 nfet 12.8 mV of threshold sigma
   (30 instances at tt), nearly twice what its area suggests. Splitting the
   spread by stage (the sink bench with ``show m : id`` added, 40 samples, tt)
   gave 34% sigma for MNO over MND, 14% for MPM over MPD, 7 to 10% for the tail
   and MNSUB against vbn, and 6% for IB itself.

   The d node takes no larger devices: 100 fF more at d took the control
   margin on the resistor cell from 56.6 to 40.0 degrees at ff_hot (loop_resistive,
   on a copy). MND and MNO three times wider and longer raised the lowest sink
   only to 1.14 uA at tt and 0.78 uA at ss_cold. Source degeneration fixes the
   ratio without loading d, because it lowers the gm of MND and the gate load of
   MNO together. On the 1:22 mirror, 1 Mohm under each unit cut the MNO spread
   from 34% to 8% for 2.3 degrees of the same margin, but 23 such resistors are
   23 mm of res_high_po. A 1:2 PMOS mirror ahead of a 1:11 NMOS one keeps the
   gain of 22 with half the NMOS units at twice the current, so 0.7 Mohm gives
   210 mV and 12 resistors do. W 2 L 2 PMOS units cost 4 degrees at pd, so MPD
   and MPM stay W 1 L 1 on 0.5 Mohm each. Tail units of W 1 L 8 matched better
   but ran 20% above their W 0.5 L 4 reference at ss_cold, so the tail stays
   on unit devices and the vbn diode went to four units instead.

   The degenerated mirror has almost no output conductance. The 1:22 mirror's
   sink rose from 2.11 uA at CE 0.5 V to 2.37 uA at 0.9 V (ss_cold), where most
   of a recharge happens, and with a plain 1:11 mirror (2.05 uA, flat) the
   1 uA wake-up at ss_cold took 102.9 us. The ratio at the sink limit and the
   precharge were then set by every wake-up bench at the three corners
   (``signoff sim`` on copies of this block's netlist, extracted core):

   ==========================  ===============  ========  ==========  ========
   Ratio, pull-down units      1 uA at ss_cold  10 nA     discharged  100 nA
                               settle, READY    at READY  at READY    at READY
   ==========================  ===============  ========  ==========  ========
   1:22, 70 (run C)            94.0 us, 5.07%   16.0%     1.62%       1.31%
   11.0, 70                    102.9 us, 105%   16.0%     1.75%       1.45%
   11.6, 70                    94.4 us, 7.9%    19.5%     1.99%       1.64%
   11.6, 60 (built)            94.5 us, 8.2%    20.4%     1.77%       1.50%
   11.6, 85                    94.2 us, 7.6%    18.6%     2.27%       1.88%
   12, 70                      92.0 us, 8.2%    21.2%     2.15%       1.70%
   12, 55                      92.2 us, 8.9%    22.5%     1.80%       1.64%
   13, 70                      84.2 us, 0.28%   28.9%     2.91%       1.78%
   13, 55                      84.3 us, 0.31%   30.0%     2.58%       1.54%
   ==========================  ===============  ========  ==========  ========

   The READY columns are the worst over the corners (discharged: both starts).
   A larger sink ends the 1 uA recharge before READY, but it also pulls WE
   further down at the end of every recharge, and at 10 nA WE's return through
   the core's 22 pF is what IOUT still carries at READY. The 1:22 mirror's
   falling sink served both, and no flat sink does. Ratio 11.6 with 60 units
   keeps every row that held, with the 1 uA wake-up at 94.5 us, and leaves two
   open rows worse than before: the IOUT error at READY at 1 uA (8.2% against
   5.07%) and at 10 nA (20.4% against 16.0%).

   With the change, the sink bench gives 2.24 to 3.54 uA over its 30 samples at
   tt, and the mismatch bench 5.1, -4.1 and -5.6 mV at 3 sigma at 10 nA, 100 nA
   and 1 uA (run D, the ``.ci/run`` of commit 7ef183e). ``signoff sim`` on the
   same tree gave 1.69 to 2.79 uA for the sink at ss_cold (30 samples), and at
   1 uA -6.9 mV at tt and -7.1 mV at ss_cold with 40 samples, with x never more
   than 66 mV above vr.

Wake-up tail after a relaxed-cell recharge
   Once the wakeup bench kept the cell relaxed until CE_EN and read the settled
   final value, the wake-up at 100 nA took 100.2 us at ff_hot and 104.2 us at
   ff, 1.98 V and 0 C, with 2.28% and 2.52% at READY (``signoff sim`` of the
   wakeup and wakeup_crossings benches, extracted core). While the recharge
   saturates the first stage, about 95 nA runs through R into C, so vc winds
   up by about 80 mV over the 25 to 35 us of a recharge of the double layer
   and CC together (75 pC). It ended 35 mV above its settled level at tt and at
   ff, 0 C, and 18 mV above it at ss_cold. The loop then returned over a tail
   of about 90 us, the integrator's corner, and the double layer's displacement
   current on that tail held IOUT about 2% low near 100 us.

   The attempts ran on copies of this block's netlist, each through the
   wakeup bench at the twelve crossings of 1.62 and 1.98 V with 0 and 70 C,
   the wakeup_range bench at 1 uA and 10 nA and the discharged wake-up
   (``signoff sim``, extracted core). The columns give the slowest crossing at
   100 nA and the worst READY errors at 100 nA, at 1 uA and from discharged
   pins, over the corners.

   ===================================  ==========  ========  ========  ==========
   Change                               Slowest     100 nA    1 uA      Discharged
                                        crossing    READY     READY     READY
   ===================================  ==========  ========  ========  ==========
   none                                 104.2 us    2.52%     1.04%     1.77%
   6 follower units (vc 20 mV lower)    85.0 us     1.83%     1.05%     2.66%
   7 follower units (vc 14 mV lower)    85.4 us     1.65%     1.05%     2.38%
   8 MNFR and 40 MNF units              87.0 us     1.77%     2.84%     1.73%
   16 MNFR and 80 MNF units             88.7 us     2.00%     4.00%     1.44%
   CC held by MCS (built)               84.1 us     1.15%     0.08%     1.72%
   ===================================  ==========  ========  ========  ==========

   The discharged figure of the first row is run D's, since that bench did not
   change. A lower precharge removed the tail at tt and ff, but at ss_cold the
   recharge ends near READY, and without the tail the core's recovery bump
   after the recharge burst (+1.7% about 92 us after EN) showed in the
   discharged wake-up. The precharge at ss_cold already starts about 20 mV
   lower than at 1.98 V, because MPVR runs short of headroom at 1.62 V. A wider
   reference gave MPVR that headroom, but its larger current also lifted vr by
   25 mV at ss_cold, and the 1 uA recharge there then ended after READY.

   Holding CC through a short sleep shortens every recharge by a third, and the
   windup with it, without moving the precharge. The 10 nA wake-up also
   gained, from 289 to 336 us to 142 to 247 us, and from 25.3% to 18.8% at
   READY at worst.
