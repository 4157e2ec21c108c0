Furlet potentiostat macro
=========================

Furlet is a potentiostat hard macro on SKY130 for an ingestible electrochemical sensor. It holds a
three-electrode cell at the potential VREF - VSET and sources a 1:1 copy of the oxidising working-electrode
current, 10 nA to 1 uA, into the IOUT pin. It runs from one 1.62 to 1.98 V supply on the 1.8 V devices over
0 to 70 C, draws about 5 uA while it reads, and powers down between samples with every cell pin in high
impedance. A small sequencer, clocked by the chip, wakes it to a settled reading at 100 nA within 100 us.

Block diagram
-------------

::

                VDD                                          VDD
                 |                                            |
     VREF --[furlet_reg]--G--+--[sense]--[casc]-- WE          +--[copy]--[casc]-- IOUT
                 ^           +----------------------------------'   (cascodes share VCASP)
              WE_SENSE        furlet_reg + furlet_mirror = furlet_core, drawn in Magic
     RE VSET WE VREF --[furlet_ctrl: two input pairs, integrator, class-A current drive]-- CE
     [furlet_bias] beta multiplier --> IB_CTRL, IB_REG, IB_MIR (about 100 nA each)
     CLK RST_N EN DELAY[2:0] --[furlet_seq]--> BIAS_EN, CE_EN, READY

The regulation amplifier (furlet_reg) holds WE near VREF through the PMOS sense array, and the copy array,
of the same size and with its own cascode on the same bias, mirrors the sense current into IOUT. The control
amplifier (furlet_ctrl) senses both electrodes and compares V(WE) - V(RE) with VREF - VSET. Its first stage
feeds an integrator (a series resistor and capacitor to ground), and its class-A output stage sinks the cell
current from CE as a high-impedance current drive. Because no capacitor closes around CE, the cell's
double-layer capacitance sets the control loop's crossover. The specification names a two-stage
Miller-compensated amplifier here. That form was built first and gave 24.8 degrees at 10 nA and 10 nF,
because a voltage-driven CE forms a divider with the softly held WE (design review, R1). The beta-multiplier reference
(furlet_bias) starts by itself whenever its current is low and sinks the three bias currents. The sequencer
(furlet_seq, sky130_fd_sc_hd cells on VCCD) orders the wake-up.

Pins
----

=============  =========  ==========================================================================
Pin            Direction  Function
=============  =========  ==========================================================================
VDD, VSS       supply     analog supply, 1.62 to 1.98 V
VCCD           supply     sequencer supply, equal to VDD within 50 mV
VREF           in         WE level, 1.0 V
VSET           in         sets the cell potential VREF - VSET (0.5 V in every bench)
WE             analog     working electrode, sourced by the sense array
RE             in         reference electrode, a MOS gate
CE             analog     counter electrode, class-A sink
IOUT           out        current copy into a node held at 0.3 to 0.9 V
CLK            in         chip clock, 1 MHz within 5%
RST_N          in         asynchronous reset, active low
EN             in         reading request, changes while CLK is high
DELAY[2:0]     in         bias wait code, static while EN is high
READY          out        reading valid
=============  =========  ==========================================================================

Operation
---------

A reading starts when EN rises. The first rising CLK edge after it asserts BIAS_EN, which starts the
reference and the amplifiers. After a bias wait of 8(DELAY + 1) clocks, with codes below 2 counted as 2,
CE_EN releases the counter electrode to the control loop, and the sense array recharges the double layer
that relaxed during the sleep. READY follows CE_EN after a fixed 64 clocks and marks the reading as valid.
EN low, or RST_N low, clears all three outputs at once, and every cell pin goes to high impedance. While EN
is low the clock is held at the sequencer's port, and once READY is up the counter's clock stops, so the
sequencer draws only leakage in power-down and while it holds a reading.

.. image:: datasheet_timing.png

=====  ==========  ===========  ===========  =========================================================
DELAY  Bias wait   CE_EN after  READY after  READY at 0.95 / 1.0 / 1.05 MHz
       (clocks)    EN (clocks)  EN (clocks)  (us)
=====  ==========  ===========  ===========  =========================================================
0, 1   24          25           89           93.7 / 89.0 / 84.8
2      24          25           89           93.7 / 89.0 / 84.8
3      32          33           97           102.1 / 97.0 / 92.4
4      40          41           105          110.5 / 105.0 / 100.0
5      48          49           113          118.9 / 113.0 / 107.6
6      56          57           121          127.4 / 121.0 / 115.2
7      64          65           129          135.8 / 129.0 / 122.9
=====  ==========  ===========  ===========  =========================================================

A reading marked by READY within 100 us of EN needs DELAY codes 0 to 2 over the whole clock tolerance
(design review, S2). Each step of the code above 2 starts the recharge 8 clocks later, so IOUT settles
later by the same amount, and code 3 already puts READY at 102 us with a slow clock. The counts are those of
the RTL, and the sequencer's self-checking testbench checks every code at both ends of the clock
tolerance.

EN timing. CLK enters through an OR gate that EN low holds high, so EN must change after CLK rises at the
pin and settle before CLK falls, 476 ns later at 1.05 MHz. A change of EN just ahead of a rising edge would
cut the clock pulse and break recovery at every flop (design review, S4). Every bench moves EN 25 to 30 ns
after a rising CLK edge, and the flow's constraints time EN in the same window, where the gating checks at
the port gate hold with 446 ns of setup and 25 ns of hold margin. DELAY must be static while EN is high.

Electrical characteristics
--------------------------

Every figure below comes from one ``make signoff`` of commit 3e55917 (run S), in which the core is its
extracted netlist and the reference, the control amplifier and the sequencer are their schematics, with the
sequencer's RTL in d_cosim or its mapped netlist as transistors. Min and max are over the corners tt
(1.80 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low), and
typ is tt. Mismatch figures are the mean plus and minus 3 sigma of 30 fixed-seed samples at tt. Figures
marked M come from the model, fitted by the model bench of run S at each corner. W is a ``signoff sim`` of
a copy of the wakeup bench with 10 nA in place of 100 nA, at tt on the same tree. P is a ``signoff sim`` of
the supply bench at ff_hot with its reltol at 3e-5, the setting that followed run S (6.06 nA in run S).

==========================================  ==============================  =======  =======  =======  =====  ====
Parameter                                   Conditions                      Min      Typ      Max      Unit   Run
==========================================  ==============================  =======  =======  =======  =====  ====
Supply, VDD and VCCD                                                        1.62     1.80     1.98     V
Temperature                                                                 0        27       70       C
WE current, oxidising                                                       0.01              1        uA
IOUT pin voltage                                                            0.3               0.9      V
Copy error, abs(IOUT/IWE - 1)               10 nA to 1 uA, IOUT 0.3 to                0.027    0.127    %      S
                                            0.9 V, mismatch excluded
Copy error from 30 nA                       30 nA to 1 uA, same                       0.011    0.127    %      S
Reading error, whole macro                  Faradaic steps of 100 nA,                 0.005    0.081    %      S
                                            1 uA, 10 nA and 300 nA
Gain error at 100 nA, 3 sigma               untrimmed                       -1.54              +1.61    %      S
Cell-potential error, 3 sigma               100 nA, untrimmed               -3.88              +3.42    mV     S
Cell-potential error after a step           end of each Faradaic step                 2.05     2.56     mV     S
Cell-potential offset, model                100 nA, 3 sigma                 5.63     5.86     5.96     mV     M
Wake-up, EN to IOUT within 2%               100 nA, relaxed 100 pF cell,    66.9     73.9     79.4     us     S
                                            DELAY = 2
Wake-up from discharged pins                pins and double layer at 0 V    66.1     72.6     78.1     us     S
                                            or at VDD
IOUT error from READY on                    100 nA, relaxed 100 pF cell     0.17     0.19     0.50     %      S
Wake-up at 10 nA, EN to IOUT within 2%      relaxed 100 pF cell                       151               us     W
IOUT error at READY at 10 nA                relaxed 100 pF cell                       27.7              %      W
Recharge current of the double layer        WE 100 mV under VREF            3.64     4.28     4.55     uA     M
Wake-up of a relaxed 10 nF cell             100 nA                          1.42     1.49     1.70     ms     M
Phase margin, control loop, worst           Cdl 100 pF to 10 nF, IWE        56.0     57.8              deg    S
                                            10 nA to 1 uA
Phase margin, regulation loop, worst        same grid                       57.1     58.4              deg    S
Reference start-up to 5%                    from all off                    4.00     4.94     6.78     us     S
Cell potential after a supply ramp or dip   1 ms ramp, 10 us dip to 0.9 V            0.17     0.43     mV     S
Supply current, reading                     100 nA, VDD plus VCCD                    5.02              uA     S
Supply current, power-down                  VDD plus VCCD                                     6.13     nA     P
                                            (ff_hot only)
Output noise, 1 Hz to 1 kHz                 100 nA, 100 pF, from .noise     23.2     23.7     24.0     pA     S
Model against transistors                   copy error at 100 nA                      0.003    0.022    pp     S
Core area                                   furlet_core                              38354             um^2
==========================================  ==============================  =======  =======  =======  =====  ====

The output noise misses the specification's 20 pA stretch target. The control amplifier's first stage sets
it (doc/notes/furlet_ctrl.rst, section Noise). At 10 nA the wake-up misses the settled reading at READY:
the recharge carries the double layer about 6 mV past its set point, and at 10 nA every millivolt is 10%
of the reading until the excess bleeds through Rct. No row holds the 10 nA wake-up yet.

The sequencer, through the stock OpenROAD flow on sky130_fd_sc_hd with a 5% derate (run S):

==========================================  ==============  ==============
Figure                                      Slow Liberty    Fast Liberty
==========================================  ==============  ==============
Worst setup slack (ns)                      9.45            9.80
Worst hold slack (ns)                       0.92            0.26
Detailed-route violations                   0
==========================================  ==============  ==============

The self-checking testbench found no failure against its reference model, and the reset test no unknown
output on the RTL or on the mapped netlist (run S).

The slow view is ss_n40C_1v60 and the fast view ff_100C_1v95, which stops 30 mV short of the top of the
supply range. CLK edges must be 1.5 ns or faster (20 to 80%), where the cell library's tables end, and
RST_N must be released while EN is low, because RST_N enters the clear without a synchroniser.

Typical curves
--------------

The curves below are drawn by the scripts in scripts/plots (``make datasheet-plots``) from the runs of
run S. The core is its extracted netlist in each of them, and the other blocks are their schematics.

.. image:: datasheet_transfer.png

The copy error stays far inside the 3% of the specification over the whole current range. It is largest at
10 nA with IOUT at 0.3 V, where the copy side's output conductance and the leakage of the pins act on the
smallest current.

.. image:: datasheet_wakeup.png

A wake-up at 100 nA after a 1 uA reading and a 1 ms sleep, with the 100 pF cell fully relaxed. The recharge
starts at CE_EN, 25 us after EN, and carries the double layer 1.4 to 9.4 mV past its set point over the
corners. The excess bleeds through Rct, and IOUT is within 2% 67 to 79 us after EN, 10 to 22 us before
READY.

.. image:: datasheet_margins.png

Phase margin of both loops over the Randles cell's double-layer capacitance, at 10 nA, 100 nA and 1 uA and
at the three corners. The control loop's crossover is set by the double layer, so its margin is least at
100 pF. It falls further below 100 pF, which is outside the specification's cell.

.. image:: datasheet_noise.png

Output current noise density at 100 nA with a 100 pF cell, from .noise on the transistors. Below about
100 Hz it is the flicker noise of the control amplifier's first stage, which reaches IOUT as cell-potential
noise through Rct and the double layer.

.. image:: datasheet_startup.png

Start-up from a supply that ramps from 0 to VDD in 1 ms with BIAS_EN and CE_EN tied to it, and a 10 us dip
to 0.9 V at 3.2 ms, from the startup bench's second macro. The reference starts by itself at DC, so the
macro recovers without a new wake-up from the sequencer.

Wake-up against cell capacitance
--------------------------------

A relaxed double layer must be recharged to the cell potential before the loops can settle, and the sense
array's largest current sets how long that takes. The model (model/furlet_model.py) takes the recharge
current from the extracted core with G pulled down and the loops' settling from AC runs of the macro at
each Cdl. With 4.28 uA of recharge current at tt, a 10 nF cell is settled about 1.5 ms after EN, and the
model's wake-up passes 100 us at about 440 pF (make model-records, doc/notes/model.rst). The model leaves
out the control amplifier's own start after CE_EN, so it reads 16 to 30 us short at 100 pF against the
wakeup bench. Adding those 16 to 30 us, a cell above about 200 pF is not settled at READY (89 us), and the
host must wait longer before it takes the reading (an estimate, not a run).

.. image:: model_wakeup.png

=========  ==============  ==============  ==========================
Cdl        Recharge (us)   Settling (us)   EN to IOUT within 2% (us)
=========  ==============  ==============  ==========================
100 pF     11.7            13.0            49.6
316 pF     37.0            18.4            80.3
1 nF       117             42.3            184
3.16 nF    370             121             515
10 nF      1169            299             1492
=========  ==============  ==============  ==========================

Model at tt and 27 C with parameters from the extracted core (make model-records on commit 3e55917). The
time from EN includes the 25 us bias wait.

Layout
------

The regulation amplifier and the output mirror are drawn as one core in Magic (layout/furlet_core.tcl),
clean in DRC and LVS and simulated from its extracted netlist in every bench. The sense and copy arrays
are common-centroid with dummies, and the amplifier's input pair is interdigitated. The core is 200.8 by
191 um. Its regulation amplifier senses WE on a separate pin, WE_SENSE, which the analog top joins to WE.
That join must stay between the core and the WE pin, well under 1 kohm from the WE capacitor and never
through a pad, switch or resistor, because a resistance there sits in the regulation loop (10 kohm cost 3.7
degrees at 1 uA and 100 pF, and 100 kohm 31.7 degrees).

.. image:: furlet_core_layout.png

The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/orfs, 60 by 60 um die), routed
with no violation.

.. image:: furlet_seq_layout.png
