Top-level design notes
======================

The analog top (spice/furlet.spice) joins the reference, the control
amplifier and the core, and the benches run it with the bench cell and the
sequencer. The failures below were met while assembling it. Each names the
bench that showed it. All runs are on the schematics.

Failures met on the way
-----------------------

Regulation loop too slow for a current-driven CE
   With CE driven as a current, only capacitance holds the cell's common
   mode, so the regulation loop's plant is gm_sense/(s C). The first-cut core
   gave 2.4 degrees at 1 uA and 100 pF with a stand-in for the control loop.
   The core now has a follower on G and 21.8 pF on WE (furlet_core notes).

DC benches found no operating point
   With the integrator at the control amplifier's first stage, Newton fails
   on every closed-loop operating point of the macro, and ngspice's own
   fallback, a 10 us transient, stopped with the cell at 0.16 V and the cell's
   common mode above VDD. The mismatch, noise and loop benches now take their
   operating point from a 5 ms transient (optran) and check the state they
   reached: the cell potential, the WE current and the supply current. No
   starting values inside the macro are given. The loop bench starts each
   double layer charged to the set point (the vdl source of the bench cell),
   so that 10 nF needs no longer transient.

Loop bench froze its own inputs
   The first loop bench broke the control amplifier's WE input with 1 GH and
   1 F. Under a transient operating point the 1 F capacitor holds that input
   at 0 V. The RE input now takes a series injection (the inputs are gates,
   so this is exact), and the WE input is driven by a copy of WE that is
   frozen at the operating point before the AC run. A second operating point
   with the frozen copy must land within 1 mV of the first, or the run fails.
   Freezing the regulation amplifier's input instead opens the regulation
   loop at DC, and its common mode then drifts, so that loop takes a plain
   series injection.

Slow recovery from a supply ramp with CE_EN tied high
   With the enables tied to a supply that ramps over 1 ms, the control
   amplifier's first stage is not working until VDD is about 1.4 V, while
   the class-A load already pushes current into CE. The cell's common mode
   runs up to VDD, and the integrator starts from 0 V without its precharge,
   which only acts while CE_EN is low. The first stage then recovers with
   the 50 nA by which its PMOS tail exceeds its NMOS tail, so the cell is
   held again 0.92 ms after the ramp ends at ss_cold (startup,
   ramp_recovery_us). After a 10 us dip to 0.9 V it takes 35 us. The
   restart rows read the cell 2 ms after the ramp. A clamp that lifts the
   integrator node from VSS was tried on a copy and did not help, because
   the first stage drives x low while VDD is below 1.4 V.

Transfer sweep lost the cell near 0.6 uA
   A DC sweep of the Faradaic current, continued from the settled point at
   100 nA, held the cell up to 0.5 uA and then fell into the collapsed state
   at 0.6 uA, in ngspice's HSPICE-compatible mode, which sign-off uses for
   the kit. Smaller steps made it fail sooner, and iteration limits, gmin
   and rshunt did not help. The transient holds the cell through the same
   currents (the reading bench steps to 1 uA with a 0.06% error at tt), so
   the transfer bench is now a staircase in time from the all-off state,
   with each level read at the end of its hold. It gives 0.105% at tt,
   0.205% at ss_cold and 0.046% at ff_hot, with the output at 0.3 V.

Sequencer counted twice per clock in d_cosim
   The adc_bridge models first had a band between in_low and in_high. A slow
   clock edge then passed through X, and the Verilog side saw an extra rising
   edge, so the counter advanced twice per clock and CE_EN came early. The
   bridges now have in_low equal to in_high at vccd/2, so no edge passes
   through X (benches/sequencer_cosim.spice).

Sequencer as transistors never reached CE_EN
   In the supply bench the mapped sequencer on the kit's cell netlists kept
   its first count bit in step with the clock, high while the clock was high
   and low while it was low, so the count never passed 1 and CE_EN and READY
   never rose (tt). A short deck of the sequencer alone (12 us, tt) showed the
   same with gear at a 5 ns and at a 1 ns maximum step, and at reltol 1e-4,
   while reltol 1e-5, or a 0.2 ns maximum step with either method, counted
   right. The flops race inside the solver and take both clock edges. The
   supply bench and the sequencer's block decks now run at reltol 1e-5, and
   the supply bench prints when CE_EN and READY rose, so a sequence that
   goes wrong fails the run. The same bench first also moved EN 4 ns before
   a rising clock edge, against the pin timing of the port gate (design
   review S4); EN now moves 25 to 30 ns after a rising edge in every bench.

Limits still missed
-------------------

The figures are from ``signoff sim signoff/furlet.toml BENCH --corner CORNER`` on the schematics, one bench at
one corner at a time, with this design.

Phase margins (rows phase_margin_control and phase_margin_regulation, at least 45 degrees)
   Attempt 1 (this design): CE driven as a current, the integrator at the
   control amplifier's first stage, a follower on G and 21.8 pF on WE. The
   control loop holds 56 degrees or more at every point that the loop bench
   could measure (56.4 at ff_hot, 58.4 at tt and 61.1 at ss_cold, all at
   100 pF and 1 uA). The regulation loop, measured with the control loop
   closed, holds 52 to 62 degrees at 100 pF and at 1 uA, but falls at 100 nA
   as Cdl grows: 43.1 (220 pF), 18.0 (470 pF), 3.1 (1 nF) and 2.4 degrees
   (10 nF) at tt, and -0.6 degrees at 470 pF at ss_cold. At ss_cold the
   bench finds no settled operating point at 100 nA from 1 nF and at 10 nA
   from 2.2 nF, and a transient of the whole macro at 10 nF shows why: a
   relaxation oscillation near 3 kHz, with IWE swinging from -77 to 422 nA
   around its 10 nA set point. ff_hot holds 62 degrees or more everywhere
   but 10 nF and 10 nA.

   The cause is that both electrodes are now driven as currents. The double
   layer only integrates IWE, so the control loop, which drives CE, can move
   the cell potential only through the common mode, WE and the regulation
   loop. The control loop therefore runs through the regulation loop, and
   where the regulation loop is not much faster than the control loop
   (100 nA, where C_WE puts its crossover near 50 kHz, with Cdl from 220 pF
   up) the two interact. Trying a larger integrator capacitor (nine units)
   or a smaller Kp (RL of 700 kohm) on copies of the netlist did not stop the
   oscillation at ss_cold and 10 nF.

   The next attempt should give each loop the electrode that acts on its own
   variable: the control amplifier drives the sense device's gate, so that
   it sets IWE and the double layer directly, and the regulation amplifier
   drives CE as a current and holds the common mode (WE at VREF). This
   changes the architecture again and gets its own review first.

Gain and cell-potential error at 3 sigma (rows gain_error and cell_potential_error)
   Attempt 1: the mirror is eight units of W 4 L 16 a side. Four of the 30
   seeded samples at tt (10, 17, 18 and 28) end with the cell near 0.27 V and
   about -125 nA in WE, with a 5 ms, a 20 ms and a 60 ms transient operating
   point alike, so they have found a second DC state that holds, a latch that
   the collapse bench does not reach at nominal. The latch appears under the
   sign-off's HSPICE-compatible mode; the same deck run in ngspice's own mode
   lands in the working state. The circuit must prevent it, and that is not
   done yet. The core alone, with a stand-in for the control loop, gives a
   gain error within -1.97% to 1.51% at 3 sigma (sigma 0.58%).

Output noise (stretch row output_noise, at most 20 pA)
   The noise bench gives 27.1 pA at tt, 26.5 pA at ss_cold and 27.6 pA at
   ff_hot (first cut 37.5 pA at tt). The device breakdown has not been
   recorded yet, so no attempt has been made on this row.
