furlet_core design notes
========================

The core is the regulation amplifier (furlet_reg) and the output mirror
(furlet_mirror), sharing the gate node G and the WE pin. The sense device
sources the WE current, and an equal copy sources the same current into IOUT.
Each has its own PMOS cascode on one bias VCASP, so both drains sit at the
same voltage whatever WE and IOUT are. The amplifier compares WE with VREF and
drives G with a flat gain, so WE moves by tens of millivolts as the current
changes while the control loop holds the cell potential.

Mirror
------

The sense and copy devices are four units each of W 6 um, L 8 um (192 um^2 a
side, about 0.6 mV sigma for the pair from the kit coefficient of
5.86 mV um). The units are separate instances so that a common-centroid array
can follow. The cascodes are W 20 um, L 1 um. VCASP comes from a replica that
runs a one-tenth cascode (W 2 um) at 100 nA, which is its 1 uA density, under
a long narrow drop device (MRS). At ss_cold the sense drain then sits 0.11 V
below VDD at 1 uA and 0.29 V below at 10 nA, and the cascode keeps 0.28 V at
10 nA with WE at 1.05 V.

Amplifier
---------

An NMOS pair (W 7 um, L 2 um, 0.3 uA each) folds into PMOS cascodes. The
output branch drives G, loaded by a 320 kohm res_high_po to the node VR.
VR is a diode-connected pfet (W 14 um, L 2 um) at 0.3 uA, whose VSG equals
that of the sense pair at 100 nA (0.975 V at tt in the gm/ID tables). G
therefore rests at the 100 nA gate voltage at every corner and supply when WE
equals VREF, and the amplifier only has to supply the swing for the current
range (about 0.28 V on G). WE comes out at 1.00 V at 100 nA in every corner.
The diode adds its own 1/gm to the load, so Kp is not constant (1.7 to 5.8
over current and corner).

Power-down
----------

Each cell inverts EN with its own kit transistors. With EN low, G, VCASP, VR
and both IB pins are pulled to VDD and the nfet bias nodes to VSS, so every
current path is cut and WE and IOUT are high impedance.

Results
-------

Schematic with wire-load estimates. Transfer and loop figures are worst cases
over the sweep or grid.

================================  =======  =======  =======  ==================
Figure                            tt       ss_cold  ff_hot   Bench
================================  =======  =======  =======  ==================
transfer error, IOUT 0.3 V (%)    0.11     0.13     0.08     core_transfer
transfer error, IOUT 0.9 V (%)    0.010    0.016    0.006    core_transfer
V(WE) at 10 nA / 1 uA (V)         1.034 /  1.029 /  1.041 /  core_transfer
                                  0.954    0.961    0.939
V(G) at 10 nA / 1 uA (V)          0.961 /  0.711 /  1.241 /  core_transfer
                                  0.688    0.456    0.944
regulation phase margin (deg)     103      103      105      core_loop, 63 runs
Kp at 100 nA                      3.6      3.9      3.2      core_loop
amplifier pole at 100 nA (kHz)    227      212      245      core_loop
active current, core (uA)         2.26     2.24     2.28     core_sleep
power-down current (nA)           0.035    0.030    0.062    core_sleep
WE / IOUT leakage asleep (pA)     1.2/1.5  0.9/1.3  2.6/3.1  core_sleep
================================  =======  =======  =======  ==================

The active current includes the two 100 nA IB diodes and excludes the WE and
IOUT currents. A hand-run mismatch estimate (tt_mm, seeds 1 to 12, 100 nA)
gave a gain error of mean 0.09% and sigma 0.87%, so mean plus and minus
3 sigma of -2.5% to 2.7% against the 4% limit. The transfer bench at vout
0.3 V was also run at ss with 70 C, ff at 1.62 V, ff at 0 C and ss at 1.98 V
(worst 0.12%).

Failures met on the way
-----------------------

Fold sources short by a factor of three. The first amplifier used one pfet of
W 7 um for each fold source, mirrored from a W 1 um bias diode at L 4 um. The
operating point of the development version of core_transfer at tt latched
with WE at 1.80 V, both fold nodes near 0 V and G stuck at VR. A width check
at equal VSG gave 98 nA for W 1 um and 204 nA for W 7 um, because the pfet
threshold shifts strongly with width at these sizes. Every bias mirror is now
built from repeated W 1 um, L 4 um units (seven per fold source, six for the
tail, three for the VR sink), and ratios hold.

Fold nodes too close to VDD. With the cascode bias diode at W 0.5 um, L 8 um
the fold nodes sat only 0.15 V below VDD at tt and 0.13 V at ss_cold, so the
fold sources were at the edge of saturation. The diode is now L 20 um, which
gives 0.22 V.

Cell stand-in with a 1 Mohm resistor to 0.5 V. With WE near 1.0 V such a
resistor draws 0.5 uA, so the sensed WE current could never reach 10 nA. The
transfer bench keeps only a 1 Gohm path to VREF, because in the real cell the
control loop holds Rct at zero current.

Top-level netlist comment. xschem writes a cell netlisted as the top level
with a commented ``**.subckt`` line, which an ``.include`` cannot use. The
block benches need the netlists made with ``--tcl 'set top_is_subckt 1'``
added to the usual xschem command.
