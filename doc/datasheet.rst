Furlet potentiostat macro
=========================

Furlet is a potentiostat hard macro on SKY130 for an ingestible electrochemical sensor. It holds a
three-electrode cell at the potential VREF - VSET and sources a 1:1 copy of the oxidising working-electrode
current, 10 nA to 1 uA, into the IOUT pin. It runs from one 1.62 to 1.98 V supply on the 1.8 V devices over
0 to 70 C, draws about 5.3 uA while it reads, and powers down between samples with every cell pin in high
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
                        (51 pF + 5 kohm from CE to WE inside furlet_ctrl)
     [furlet_bias] beta multiplier --> IB_CTRL, IB_REG, IB_MIR (about 100 nA each)
     CLK RST_N EN DELAY[2:0] --[furlet_seq]--> BIAS_EN, CE_EN, READY

The regulation amplifier (furlet_reg) holds WE near VREF through the PMOS sense array, and the copy array, of
the same size and with its own cascode on the same bias, mirrors the sense current into IOUT. The control
amplifier (furlet_ctrl) senses both electrodes and compares V(WE) - V(RE) with VREF - VSET. Its first stage
feeds an integrator (a series resistor and capacitor to ground), and its class-A output stage sinks the cell
current from CE as a high-impedance current drive. The output stage's current mirrors carry a resistor in each
source, so the largest sink, which also recharges the cell at wake-up, holds under mismatch. A compensation
branch inside the block, 51 pF of MIM capacitor in series with 5 kohm from CE to WE, sits across the cell. The
CE current therefore always meets at least 51 pF, and the control loop crosses over near Gm/(Cdl + 51 pF) with
a resistor dummy cell as well as with the specification's Randles cell. A switch cuts the branch from CE while
CE_EN is low, so the branch keeps the cell potential through a short sleep (1 ms in the wakeup bench) and a
wake-up has only the double layer to recharge. Over a long sleep (seconds at 70 C) its charge leaks away with
the floating pins, and the next wake-up is like one from discharged pins.

The control amplifier is not Miller-compensated in the form that the specification names. A two-stage
amplifier with a Miller capacitor drives CE as a voltage, and was built first. It gave 24.8 degrees at
10 nA and 10 nF, because a voltage-driven CE forms a divider with the softly held WE, whose impedance is
about 1 Mohm at 10 nA (design review, R1). Driving CE as a current removed the divider and gave 56.0
degrees or more over the Randles grid, but left the double layer as the loop's only compensation, so a
resistor dummy cell made the loop oscillate (design review, T1). The branch from CE to WE now compensates
it. It is a capacitor from the class-A output to the amplifier's WE input, closed through the pins, and
not a Miller capacitor around an internal stage.

The beta-multiplier reference (furlet_bias) starts by itself whenever its current is low and sinks the
three bias currents. The sequencer (furlet_seq, sky130_fd_sc_hd cells on VCCD) orders the wake-up.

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

A reading starts when EN rises. The first rising CLK edge after it asserts BIAS_EN, which starts the reference
and the amplifiers. After a bias wait of 8(DELAY + 1) clocks, with codes below 2 counted as 2, CE_EN releases
the counter electrode to the control loop, and the sense array recharges the double layer that relaxed during
the sleep. READY follows CE_EN after a fixed 64 clocks and marks the reading as valid at 100 nA and 1 uA after
a short sleep. After power-up, or after a long sleep, IOUT at 100 nA can still be more than 2% off at READY at
fast devices, and is within 2% by 100 us. At 10 nA, IOUT is still 11.6 to 18.8% off its settled value at READY
at every corner (section Wake-up against current).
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

Every figure below comes from the ``.ci/run`` of commit 2383679 on a fresh clone (run E), in which the core
is its extracted netlist and the reference, the control amplifier and the sequencer are their schematics,
with the sequencer's RTL in d_cosim or its mapped netlist as transistors. Min and max are over the corners
tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low), and
typ is tt. Mismatch figures are the mean plus and minus 3 sigma of 30 fixed-seed samples at tt. Figures
marked M come from the model, fitted by the model bench of run E at each corner.

==========================================  ==============================  =======  =======  =======  =====  ====
Parameter                                   Conditions                      Min      Typ      Max      Unit   Run
==========================================  ==============================  =======  =======  =======  =====  ====
Supply, VDD and VCCD                                                        1.62     1.80     1.98     V
Temperature                                                                 0        27       70       C
WE current, oxidising                                                       0.01              1        uA
IOUT pin voltage                                                            0.3               0.9      V
Copy error, abs(IOUT/IWE - 1)               10 nA to 1 uA, IOUT 0.3 to                0.071    0.330    %      E
                                            0.9 V, mismatch excluded
Copy error from 30 nA                       30 nA to 1 uA, same                       0.071    0.330    %      E
Reading error, whole macro                  Faradaic steps of 100 nA,                 1.64     2.37     %      E
                                            1 uA, 10 nA and 300 nA, 200
                                            to 300 us each, IOUT against
                                            the WE pin current
Gain error at 100 nA, 3 sigma               untrimmed                       -2.04              +2.12    %      E
Cell-potential error, 3 sigma               100 nA, untrimmed               -4.26              +3.96    mV     E
Cell-potential error, 3 sigma               10 nA, untrimmed                -3.28              +5.30    mV     E
Cell-potential error, 3 sigma               1 uA, untrimmed                 -5.72              +2.32    mV     E
Cell-potential error after a step           end of each Faradaic step                 2.08     2.53     mV     E
Wake-up, EN to IOUT within 2%               100 nA, after a 1 ms sleep,     62.7     67.6     84.1     us     E
                                            100 pF cell relaxed until
                                            CE_EN, DELAY = 2, IOUT against
                                            its settled value
Wake-up at the supply and temperature       same, after a 1 ms sleep, 1.62  62.7              84.1     us     E
crossings                                   and 1.98 V with 0 and 70 C at
                                            each corner
IOUT error from READY on                    100 nA, after a 1 ms sleep,     0.39     0.39     1.15     %      E
                                            relaxed 100 pF cell
Double-layer overshoot on wake-up           100 nA, relaxed 100 pF cell     0.00     2.14     3.95     mV     E
Wake-up at 1 uA, EN to IOUT within 2%       after a 1 ms sleep, relaxed     49.9     58.1     70.3     us     E
                                            100 pF cell
IOUT error from READY on at 1 uA            after a 1 ms sleep, relaxed     0.004    0.004    0.08     %      E
                                            100 pF cell
Wake-up at 10 nA, EN to IOUT within 2%      relaxed 100 pF cell; not        142      187      247      us     E
                                            within 100 us at any corner
IOUT error from READY on at 10 nA           relaxed 100 pF cell; over 2%    11.6     18.8     18.8     %      E
                                            at every corner
Wake-up from discharged pins                pins and double layer at 0 V    66.5     76.5     86.3     us     E
                                            or at VDD, cell biased from
                                            EN; with a cell relaxed until
                                            CE_EN it takes longer, and
                                            IOUT can be more than 2% off
                                            at READY at fast devices
Recharge current, CE sink                   cell short of its set point     2.22     2.86     3.76     uA     M
Recharge current under mismatch             least and most of 30 samples    2.24              3.54     uA     E
                                            at tt, cell short of set point
Compensation branch, CE to WE               MIM capacitance                 45.0     50.9     57.1     pF     M
Phase margin, control loop, worst           Cdl 100 pF to 10 nF, IWE        61.3     64.4              deg    E
                                            10 nA to 1 uA
Phase margin, regulation loop, worst        same grid                       60.3     62.3              deg    E
Phase margin, control loop, worst           resistor dummy cell, 500 kohm   56.7     59.4              deg    E
                                            to 50 Mohm
Phase margin, regulation loop, worst        same resistor cells             56.2     56.9              deg    E
Reference start-up to 5%                    from all off                    3.97     4.86     6.76     us     E
Cell potential after a supply ramp or dip   1 ms ramp, 10 us dip to 0.9 V            0.15     0.40     mV     E
Supply current, reading                     100 nA, VDD plus VCCD                    5.25              uA     E
Supply current, power-down                  VDD plus VCCD                                     6.14     nA     E
                                            (ff_hot only)
Output noise, 1 Hz to 1 kHz                 100 nA, 100 pF, from .noise     23.7     24.2     24.5     pA     E
Model against transistors                   copy error at 100 nA                      0.003    0.022    pp     E
Core area                                   furlet_core                              38354             um^2
==========================================  ==============================  =======  =======  =======  =====  ====

Against the Faradaic current itself, a reading also carries the cell-potential error through the cell's
Rct, so 1 mV on 1 Mohm is 1 nA, a tenth of a 10 nA reading.

The output noise misses the specification's 20 pA stretch target. The control amplifier's first stage sets
it (doc/notes/furlet_ctrl.rst, section Noise). The wake-up at 10 nA misses its rows of the project's own; the
section Wake-up against current below gives the reason and the settling times. The reading error grew from
under 0.1% before the compensation branch to 2.37%,
always at the end of the 10 nA step that follows the 1 uA step, because the branch's displacement current
passes through the sense device while the integrator's tail settles.

The sequencer, through the stock OpenROAD flow on sky130_fd_sc_hd with a 5% derate (run E):

==========================================  ==============  ==============
Figure                                      Slow Liberty    Fast Liberty
==========================================  ==============  ==============
Worst setup slack (ns)                      9.45            9.80
Worst hold slack (ns)                       0.92            0.26
Detailed-route violations                   0
==========================================  ==============  ==============

The self-checking testbench found no failure against its reference model, and the reset test no unknown
output on the RTL or on the mapped netlist (run E).

The slow view is ss_n40C_1v60 and the fast view ff_100C_1v95, which stops 30 mV short of the top of the
supply range. CLK edges must be 1.5 ns or faster (20 to 80%), where the cell library's tables end, and
RST_N must be released while EN is low, because RST_N enters the clear without a synchroniser.

Typical curves
--------------

The curves below are drawn by the scripts in scripts/plots (``make datasheet-plots``) from the runs of
run E. The core is its extracted netlist in each of them, and the other blocks are their schematics.

.. image:: datasheet_transfer.png

The copy error stays far inside the 3% of the specification over the whole current range. The transfer bench
reads it at the end of each step of a staircase, so the branch's displacement current while the cell
potential settles adds to the copy side's output conductance and the leakage of the pins.

.. image:: datasheet_wakeup.png

A wake-up at 100 nA after a 1 uA reading and a 1 ms sleep, with the 100 pF cell fully relaxed and held so
until CE_EN, when its equilibrium and its Faradaic current come on. At CE_EN,
25 us after EN, the branch shares its held charge with the double layer, which steps to about 0.2 V, and
the CE sink brings the rest. The recharge carries the double layer up to 3.9 mV past its set point at
ff_hot and not past it at ss_cold, and IOUT is within 2% 63 to 84 us after EN, 5 to 26 us before READY.
At the twelve crossings of 1.62 and 1.98 V with 0 and 70 C, with the devices, resistors and capacitors of
each corner, the same wake-up takes 62.7 to 84.1 us, slowest at ss, 1.62 V and 0 C, with at most 1.15% at
READY (row wakeup_time_crossings).

.. image:: datasheet_margins.png

Phase margin of both loops over the Randles cell's double-layer capacitance, at 10 nA, 100 nA and 1 uA and
at the three corners. The control loop's crossover is set by the double layer and the branch together, so
its margin is least at 100 pF and 1 uA. Below 100 pF the branch holds it, down to a resistor cell with no
double layer (section Testing with a resistor dummy cell).

.. image:: datasheet_noise.png

Output current noise density at 100 nA with a 100 pF cell, from .noise on the transistors. Below about
100 Hz it is the flicker noise of the control amplifier's first stage, which reaches IOUT as cell-potential
noise through Rct and the double layer.

.. image:: datasheet_startup.png

Start-up from a supply that ramps from 0 to VDD in 1 ms with BIAS_EN and CE_EN tied to it, and a 10 us dip
to 0.9 V at 3.2 ms, from the startup bench's second macro. The reference starts by itself at DC, so the
macro recovers without a new wake-up from the sequencer.

Wake-up against current
-----------------------

The recharge of a relaxed cell carries the double layer, and its current is the CE sink less the reading's
own current, so the wake-up depends on the current. With the 100 pF cell relaxed until CE_EN, DELAY = 2 at
1 MHz (READY at 89.0 us) and IOUT read against its settled value, run E gave:

=========  ==========================  ==========================  ==========================
Current    tt: settle, error at READY  ss_cold                     ff_hot
=========  ==========================  ==========================  ==========================
10 nA      187 us, 18.8%               142 us, 17.0%               247 us, 11.6%
100 nA     67.6 us, 0.39%              84.1 us, 1.15%              62.7 us, 0.84%
1 uA       58.1 us, 0.004%             70.3 us, 0.08%              49.9 us, 0.01%
=========  ==========================  ==========================  ==========================

The error at READY is the worst of abs(IOUT/final - 1) from the READY edge to the end of the run.

At 10 nA the reading is not settled at READY. The recharge burst of a few microamps passes through the
sense array, and WE then settles by a few millivolts with a time constant of about 27 us at 10 nA (the
core's 22 pF on WE over Kp gm_sense). That displacement current is copied into IOUT along with the cell's
own, so a 10 nA reading should be taken about 250 us after EN, or after a longer DELAY. The 10 nA rows
stand in signoff/pending. At 1 uA and ss_cold the recharge is slowest, because the reading's own 1 uA
leaves about 1.2 uA of the sink for it, and IOUT is within 2% at 70.3 us.

Wake-up against cell capacitance
--------------------------------

A relaxed double layer must be recharged to the cell potential before the loops can settle, and the control
amplifier's CE sink, less the reading's own current, sets how long that takes. After a short sleep the branch
keeps its charge and adds nothing to it; after power-up or a long sleep it is recharged too. The model
(model/furlet_model.py) takes the sink from a run of the control amplifier, and the loops' settling from AC
runs of the macro at each Cdl. With 2.76 uA of charging current at tt and 100 nA, a 10 nF cell is settled
about 2.1 ms after EN, and a cell above about 250 pF is not settled at READY (89 us), so the host must wait
longer before it takes the reading (make model-records, doc/notes/model.rst; an estimate from the model, not a
run). At 100 pF the model reads 10 to 21 us short against the wakeup bench, because it leaves out the
overshoot and WE's recovery from the recharge burst.

.. image:: model_wakeup.png

=========  ==============  ==============  ==========================
Cdl        Recharge (us)   Settling (us)   EN to IOUT within 2% (us)
=========  ==============  ==============  ==========================
100 pF     18.1            14.1            57.2
316 pF     57.3            19.6            102
1 nF       181             43.1            249
3.16 nF    573             120             718
10 nF      1812            296             2133
=========  ==============  ==============  ==========================

Model at tt and 27 C at 100 nA with parameters from the extracted core (make model-records on commit 2383679,
doc/notes/model.rst). The time from EN includes the 25 us bias wait.

Operating point in a chip-level simulation
------------------------------------------

The macro's DC equations have more than one solution (the reference off, the cell collapsed), and Newton,
gmin stepping and source stepping all fail on the closed loops. A plain operating point lands in the
working state when a transient hands Newton its starting point. In ngspice, put this ahead of ``op``, and
give it again after every ``reset`` or ``alterparam``, which return it to its default:

::

    optran 0 0 0 20u 5m 0

This skips the first Newton iteration, gmin stepping and source stepping, and runs 5 ms of transient in
20 us steps from all-off before the operating point is solved in full. No ``.nodeset`` is needed. A cell of
10 nF relaxes through Rct for about 10 ms, so give it 60 ms in place of 5 ms. The op_sweep bench runs this
recipe on resistor dummy cells at 20 values from 500 kohm to 50 Mohm at every corner, and every point
lands within 1.82 mV of the 0.5 V cell potential with IOUT within 0.020% of IWE (run E).

Testing with a resistor dummy cell
----------------------------------

A potentiostat is usually tested with a resistor in place of the cell: RE and CE joined at one node, and WE
joined to it through the resistor. The macro is stable on such a cell, because the control amplifier's
branch from CE to WE compensates the loop when the cell has no double layer. With the 2 pF of each pin,
the loops hold these margins (loop_resistive, run E), and a transient kicked by 10 mV on VSET settles to
0.002 mV peak to peak or less over its last 100 us (resistive_tran, 20 ns longest step):

==========================  ================  ================  ================
Resistor                    tt (deg)          ss_cold (deg)     ff_hot (deg)
==========================  ================  ================  ================
500 kohm, control           60.4              64.4              56.9
5 Mohm, control             59.4              61.6              56.7
50 Mohm, control            61.7              63.4              59.8
500 kohm, regulation        56.9              58.2              56.2
5 Mohm, regulation          65.8              65.7              66.4
50 Mohm, regulation         75.1              72.2              81.7
==========================  ================  ================  ================

A resistor cell carries 0.5 V over the resistor, so 500 kohm draws 1 uA and 50 Mohm 10 nA. The branch sits
across the cell, so a test that reads IOUT while the cell potential moves also sees the branch's 51 pF.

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
