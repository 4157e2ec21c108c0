Top-level design notes
======================

The analog top (spice/furlet.spice) joins the reference, the control
amplifier and the core, and the benches run it with the bench cell and the
sequencer. The failures below were met while assembling it. Each names the
bench that showed it. Runs before the core was drawn are on the schematics;
the rest name their netlist.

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
   with the frozen copy had to land within 1 mV of the first, or the run
   failed. The frozen copy is now a third copy of the macro, with both loops
   closed and no injection, and the control copy must land within 1 mV of
   it (see "Sign-off ran past its time on the extracted core").
   Freezing the regulation amplifier's input instead opens the regulation
   loop at DC, and its common mode then drifts, so that loop takes a plain
   series injection.

Slow recovery from a supply ramp with CE_EN tied high
   With the enables tied to a supply that ramps over 1 ms, the control
   amplifier's first stage is not working until VDD is about 1.4 V, while
   the class-A load already pushes current into CE. The cell's common mode
   runs up to VDD, and the integrator starts from 0 V without its precharge,
   which only acts while CE_EN is low. With the previous first stage the cell
   was held again only 0.92 ms after the ramp ended at ss_cold. The present
   stage has a common-mode clamp that lifts x once RE is far above its range
   (furlet_ctrl notes), and the cell is held again 0.13 ms (tt) and 0.23 ms
   (ss_cold) after the ramp ends, and within the ramp at ff_hot (startup,
   ramp_recovery_us). After a 10 us dip to 0.9 V it takes 81 to 97 us. The
   restart rows read the cell 2 ms after the ramp.

Wake-up with every pin at VDD stalled at ss_cold
   The bench wakeup_discharged starts the cell pins and the double layer at
   0 V or at VDD. From VDD, the common mode came down only until RE was near
   1.0 V, where the first form of the common-mode clamp let go. Both input
   pairs were then saturated against each other, x rose with the trim's 8 nA
   alone, and IOUT was within 2% only 187 us after EN at ss_cold, 17 times
   its final value at READY. The clamp now feeds the fold node br instead of
   x, so it acts down to RE about 0.7 V, and the same case settles in 72 us.

Both loops lost their margin through the first stage's common mode
   With CE driven as a current and WE sourced by the sense device, the cell
   floats between two current sources. The regulation loop holds its common
   mode only through the sense device (0.8 uS at 10 nA), so a step of CE
   current moves the common mode about a hundred times more than the cell
   potential. The first stage then had a PMOS pair on RE and an NMOS pair on
   WE, so its common-mode gain eps had no set sign and drifted with corner.
   A negative eps is positive feedback through the integrator. At tt the
   regulation loop read a gain of 155 at 180 degrees at DC and 3.1 degrees
   at 100 nA and 1 nF, 12 of 63 grid points found no settled operating point,
   a whole-macro transient at ss_cold and 10 nF oscillated near 3 kHz, and 4
   of 30 mismatch samples settled with the cell at 0.27 V. An ideal
   small-signal model of both loops reproduced this with eps of -1% to -5%,
   and gave 63 to 92 degrees for eps from 0 to +10%. On a copy of the netlist
   with the NMOS tail cut from four units to three (eps near +25%), the
   regulation loop at that point went to 98 degrees. The first stage is now
   two PMOS pairs of one size, with WE and VREF shifted down by followers and
   a trim that makes eps about +3.5% (furlet_ctrl notes).

Loop bench did not settle at 10 nF and 10 nA
   The loop bench finds its operating point by a transient with CE_EN high
   from the start. That power-up overshoots the double layer (531 mV at 3 ms
   at tt with 10 nF), and the excess only bleeds through Rct, with a time
   constant of 10 ms. A PWL on CE_EN that would precharge the integrator
   first does not help, because optran uses the sources' DC values. The
   bench now retries with a 60 ms transient when the 5 ms one has not
   reached the working state, and the mismatch and noise benches do the
   same. The loop bench's second operating point, with the control
   amplifier's WE input frozen, leaves the common mode to the regulation
   loop alone, which at 10 nA and 10 nF settles in about 12 ms; with a
   single 5 ms transient it landed 1.3 to 1.6 mV away from the first point
   and failed the bench's own 1 mV check at tt and ss_cold, so it retries
   with 60 ms as well.

Sign-off ran past its time on the extracted core
   The first .ci/run with the drawn core (commit fd55977) was stopped after
   40 minutes, with the loop bench still running and the supply bench not
   yet started. Three things made it slow. The loop bench's operating
   points came from transients with a 1 us step: the point at tt, 10 nF and
   10 nA ran 23 minutes in that run, and a copy of that run folder took 818 s
   outside sign-off (724 s with the schematic core in its place), where a
   20 us step took 84 s and gave the same operating point and the same
   margins to six digits (69.6106 and 92.8711 degrees). The bench also solved three transient operating points a
   point. It now has a third copy of the macro, with both loops closed and
   no injection, whose WE drives the control copy's WE input, so that one
   transient gives every operating point, and the AC run keeps it
   (keepopinfo) for the checks. Each copy has its own VREF, VSET and EN
   resistors, since a shared VREF carried the regulation copy's injection
   into the control copy (0.75 degrees at ff_hot, 100 pF, 1 uA). The supply
   bench, whose sequencer runs as transistors at reltol 1e-5, took 31
   minutes at tt (signoff sim, beside other runs). Per timepoint the schematic core costs
   the same as the extracted one (344 and 384 s for the first 40 us), and
   device evaluation is three quarters of the time. Bypassing unchanged
   devices, KLU and a 25 ns longest step (a 5 ns step before) took the first
   40 us from 384 to 211 s with the same count, and the whole run to 13.8
   minutes (copies of the run folder, beside other runs). Its reading now starts 3.4 us after reset instead of 10 us, and
   power-down is read 40 to 60 us after EN falls (39 to 99 us before): the
   supplies' tail after EN falls is 12 nA over the first 10 us, 3.6 nA
   after 14 us and about 1.5 nA after 60 us at tt. A looser trtol (50) made
   the count run early (CE_EN at 30.98 and 26.2 us instead of 33.84 us), so
   it was not kept.
   With the model, sequencer and flow benches added, the .ci/run of 9c1ddbb
   took 29.8 minutes, because the supply bench starts only once the rows
   before it are dispatched (11.2 minutes in) and then ran 15.6 minutes.
   At reltol 3e-5 in place of 1e-5 it took 10.9 minutes at ff_hot against
   13.5 (signoff sim, three runs side by side), with CE_EN at 23.78 us and
   READY at 84.73 us at all three corners as before, 5.0183 against 5.0182
   uA active at tt and 6.13 against 6.06 nA in power-down at ff_hot, so
   3e-5 was kept. A 50 ns longest step saved nothing (13.4 minutes).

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

Discharged wake-up from VDD started the branch charged
   With the control amplifier's branch from CE to WE built, wakeup_discharged
   with every pin starting at VDD took 171 us at ss_cold and was 37.9% off
   at READY. The bench starts from .ic with uic, which left the branch's
   inner node cz at 0 V while CE and WE sat at VDD, so the branch began
   charged to 1.8 V, a state that a real power-up cannot reach because cz
   follows WE through RCZ. The bench now starts cz with the pins, and the
   same case takes 83.5 us with 1.6% at READY. It starts cs, between the
   branch switch MCS and CC, with the pins too.

op_sweep fell back to the default transient
   The first op_sweep deck set optran once and then ran reset and op for each
   resistor. reset returns optran to its default (Newton, gmin stepping,
   source stepping, then 10 us of transient), so every point ran the failing
   steps first. optran now follows every reset, as the datasheet's recipe
   says.

resistive_tran read as a unit slip
   Sign-off failed resistive_ringing on its first CI run: the ring was
   0.0003 to 0.0019 mV, and sign-off took so small a figure for one printed
   without its prefix. The loops hold, so the bench now lists cell_pp_mv in
   as_printed.

Limits
------

The figures are from ``signoff sim signoff/furlet.toml BENCH --corner CORNER`` on the schematics, one bench at
one corner at a time, with this design.

Phase margins (rows phase_margin_control and phase_margin_regulation, at least 45 degrees)
   Attempt 1: CE driven as a current, the integrator at the control
   amplifier's first stage, a follower on G and 21.8 pF on WE, with the
   first stage's common-mode gain of no set sign. The regulation loop fell
   to 2.4 degrees at 100 nA and 10 nF (tt), and 12 of 63 points gave no
   value (see above).

   Attempt 2 (this design): the same loops with a first stage whose
   common-mode gain is about +3.5 to 3.9%, and a common-mode clamp. The
   .ci/run of commit 6c0af1e gives, worst over the 63 points, 55.4 degrees
   in the control loop and 58.2 in the regulation loop, both at ff_hot,
   100 pF and 1 uA. At 10 nA and 10 nF the bench needs its 60 ms retries
   to settle (above). With the core extracted and the integrator at five
   units, the .ci/run of e20d674 gives 56.0 and 54.5 degrees, both at
   ff_hot, 100 pF and 1 uA.

Gain and cell-potential error at 3 sigma (rows gain_error and cell_potential_error)
   Attempt 1: four of 30 samples settled with the cell near 0.27 V. Attempt 2
   (this design): every sample settles, and the rows give 6.43 mV (limit
   10 mV) and 1.93% (limit 4%) at tt, 30 samples (.ci/run of 6c0af1e), and
   3.91 mV and 1.61% with the core extracted (.ci/run of e20d674, its own
   30 samples).

Cell potential after a step (row cell_potential_step, at most 3 mV)
   Attempt 1: six MC units (36 pF) in the control amplifier's integrator.
   On the schematic, 2.12 mV at tt, 2.81 mV at ss_cold and 2.11 mV at
   ff_hot (.ci/run of 6c0af1e), at the end of the 1 uA step at tt and
   ss_cold and of the 10 nA step at ff_hot. With the core extracted, 2.34,
   3.02 and 2.00 mV (reading bench in the stopped .ci/run of fd55977): the
   row failed at ss_cold. About 1.4 mV of the ss_cold figure is eps times
   the WE offset, the rest the integrator's tail dI/Gm exp(-t/(R C)) 200 us
   after the step.

   Attempt 2 (this design): five MC units (30 pF), R C 106 us at ss_cold
   instead of 127. 2.06, 2.56 and 1.90 mV at tt, ss_cold and ff_hot on the
   extracted core (.ci/run of e20d674, and the same in single ``signoff
   sim`` runs before it), and 2.36 mV at ss_cold on the schematic
   (``signoff sim --schematic``, reading bench at ss_cold).

Output noise (stretch row output_noise, at most 20 pA)
   The noise bench gives 25.0 pA at tt, 25.2 pA at ss_cold and 24.7 pA at
   ff_hot on the schematic (.ci/run of 6c0af1e), and 24.9, 25.1 and 24.6 pA
   with the core extracted and the integrator at five units (.ci/run of
   e20d674). The device breakdown has not been recorded yet, so no attempt
   has been made on this row.
