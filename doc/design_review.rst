Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working by hand calculation
from the specification and the plan. A second reading of the plan raised three more cases (C1 to C3), and
the change to the sequencer's clock path and READY timing that followed was reviewed again the same way,
with small simulations of the sequencer (S1 to S4). A planned pre-bias of the control amplifier's output
for a faster wake-up was reviewed with worked numbers before it was built (P1 to P3). A second look at the
first cut, with its netlists, waveforms and a few cases that no bench ran, found R1 to R9. The control loop
that drives CE as a current was reviewed by hand and on ideal small-signal models before it was built (RV1
to RV10), and so was the core that changed with it (RC rows). The control amplifier's first stage, changed
to two PMOS pairs with a common-mode gain of set sign after the loop bench failed, was reviewed again with
device runs and a small-signal model before it was built in full (RW rows). The core's separate sense pin
WE_SENSE, which lets the loop bench break the regulation loop on the extracted core, was reviewed the same
way, by hand calculation, while the change was made (RS rows). The sequencer's flow and testbench showed
two more cases at the block's boundary once they were built (SF rows). A reading of the drawn core's landing, with cases
that no bench ran, found T1 to T7 (T rows, of which T1 to T4 are answered here). The control amplifier's
compensation branch and the wake-up that follows it were reviewed by hand calculation and small models
before they were built (TR rows). Each row gives the failing case, its severity,
the fix or the reason for none, and the run that covers it. A run named here is a bench of signoff/furlet.toml
unless it says otherwise, and its result is in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A regulation loop with a held slow integrator leaves WE off by dG/Kp whenever the current differs
       from the held state. A 1 uA reading, sleep, then a wake-up at 100 nA gives a 7.9 mV cell-potential
       error and IOUT about 8% high for tens of ms, unseen by rows that compare IOUT with IWE.
     - The control amplifier senses the cell potential itself (differential-difference input on RE, VSET,
       WE and VREF). The regulation amplifier is proportional, with no integrator and no held state.
     - wakeup (cell_error_mv at the end of the timed wake-up), reading (cell_error_*_mv at each step)
   * - DR2
     - serious
     - READY 32 clocks after CE_EN came before IOUT had settled at DELAY = 7, and other clock rates broke
       the bias wait or the 100 us row.
     - CLK is fixed at 1 MHz within 5%, the bias wait is 8(DELAY+1) clocks with codes below 2 taken as 2.
       READY now follows CE_EN by a fixed 64 clocks (case C2).
     - wakeup (ready_error row, IOUT error from READY on); sequencer (sequencer_bench, every DELAY code at
       both ends of the clock tolerance)
   * - DR3
     - serious
     - A free-running sequencer clock drew about 0.25 uA in sleep against the 50 nA row, while the row
       measured VDD only and d_cosim draws nothing.
     - The sequencer holds its clock at the port while EN is low and gates the counter once READY is up.
       The supply rows count VDD plus VCCD, and the supply bench runs the sequencer as transistors.
     - supply (sleep_na, active_ua, sequencer_sleep_na)
   * - DR4
     - serious
     - The rule Kp gm Rs below 1 left out the CE driver's impedance, so the real product was 3 to 6 and
       the margin at 1 uA and 100 pF fell to about 29 degrees.
     - The rule is Kp gm_sense(1 uA)(Rs + 1/gm_CE) below 1, Kp is about 4, and the loop bench carries
       2 pF on WE, RE and CE.
     - loop (pm_regulation_deg over the 21-point grid at each corner; 57.2 degrees at the worst point,
       67.5 degrees at 1 uA and 100 pF, tt, schematic)
   * - DR5
     - serious
     - The control loop's load adds a lag that does not depend on Cdl, so a margin dip fell between the
       grid points of a coarse Cdl sweep.
     - The loop bench sweeps Cdl at 1-2-5 steps from 100 pF to 10 nF at three currents.
     - loop (pm_control_deg over the grid)
   * - DR6
     - serious
     - A sense and copy pair sized with a matching coefficient 1.6 times better than the kit's gave a
       5.9% gain error at 3 sigma against 4%.
     - Each device is about 190 um^2 from the kit's coefficient (four W 6 L 8 units a side, 192 um^2),
       and the gate capacitance is carried into the regulation amplifier's poles.
     - mismatch (gain_error_pct, 30 samples)
   * - DR7
     - serious
     - Two amplifier offsets added to 9.9 mV against the 10 mV row, and the row's mean plus and minus
       3 sigma counts the systematic part too.
     - The cell potential depends on the control amplifier alone, budgeted at 6 mV at 3 sigma plus 1 mV
       systematic. The gain error is budgeted at 2.7% plus 0.5% systematic.
     - mismatch (cell_error_mv and gain_error_pct, 30 samples)
   * - DR8
     - minor
     - The loop numbers assumed gm/ID 28 at every current, and the drain allowance a 0.2 V VDSAT.
     - Loop numbers use gm of about 0.27 uS at 10 nA and 6 uS at 1 uA, and VCASP comes from a replica at
       the 1 uA current density.
     - transfer at vout 0.3 and 0.9 V at ss_cold
   * - DR9
     - minor
     - Poles above 0.5 MHz at Kp = 10 with 3 pF on G needed about 4.5 uA.
     - Kp is about 3 to 4 with a pole target of 0.25 MHz and a 2.4 uA budget.
     - supply (active_ua)
   * - DR10
     - minor
     - The noise budget left out the control amplifier, whose noise appears across the cell.
     - The control amplifier carries 12 pA in the budget.
     - noise (out_pa_rms, stretch)
   * - DR11
     - minor
     - The wake-up recharge runs the regulation loop above the 1 uA grid, and an overshoot of the double
       layer can only bleed through Rct.
     - The wakeup bench prints the double-layer overshoot.
     - wakeup (overshoot_mv)
   * - DR12
     - minor
     - An isolation resistor in the CE lead, with RE sensed after it, cancels its own zero.
     - A capacitor from the class-A output to the RE input is the remedy named instead.
     - loop
   * - DR13
     - minor
     - The wake-up timeline counted the reference start twice and gave settling only 20 us.
     - The reference starts inside the bias wait and settling has 40 us.
     - wakeup (settle_us at every corner)
   * - C1
     - serious
     - With WE only softly held (1/(Kp gm_sense), about 0.93 Mohm at 10 nA), V(WE) - V(RE) answers CE
       through a pole at (Kp gm_sense + 1/Rct)/Cdl, 208 rad/s at 10 nF and 10 nA, in series with the Miller
       integrator. A 45 degree margin there needs a unity-gain frequency so low that the 100 pF wake-up
       takes milliseconds.
     - Not fixed yet. The loop bench confirms the case on the schematic: 26.3 degrees at 10 nF and 10 nA
       at tt, 24.8 degrees at ff_hot, and 33.9 to 40.4 degrees at 4.7 nF and 10 nA. The row
       phase_margin_control stays in signoff/pending. The proposed structure, with the control amplifier
       comparing RE with VSET alone and a higher regulation gain, changes the architecture and takes a
       review of its own before it is built.
     - loop (pm_control_deg at 10 nF and 10 nA), wakeup (settle_us)
   * - C2
     - serious
     - READY at 73 us (69.5 us with a 5% fast clock) rose before the budgeted 2% point at 80 us, and only
       the settling row was checked.
     - READY follows CE_EN by a fixed 64 clocks (89 us after EN at DELAY = 2, 84.8 to 93.7 us over the
       clock tolerance). A row of the project's own holds IOUT within 2% from READY to the end of the run.
     - wakeup (ready_error row)
   * - C3
     - serious
     - The clock still toggles ahead of a clock-gate cell while EN is low, and 2.5 fF at 1.98 V and 1 MHz
       draws 5 nA, the whole margin, while a bench with CLK stopped would not show it.
     - CLK enters through an or2b held high by EN low, ahead of every other cell, and the supply bench
       runs CLK at 1.05 MHz through power-down.
     - supply (sleep_na at ff_hot)
   * - S1
     - minor
     - With the clear written as one combined RST_N AND EN edge, a RST_N pulse while EN is low gives no
       event, so Icarus leaves every output unknown after reset. The mapped netlist had a second case: EN
       released the clear while the clock gate's latch was still unknown, and the first clock edge then
       left every output unknown.
     - The counter clears on RST_N AND enabled. enabled is a flop that EN low clears at once and the first
       falling clock edge with EN high sets, so RST_N reaches the flops as an edge whatever EN does, and the
       clear is released half a period ahead of the first counting edge. It adds one dfrtn_1 and no clock in
       power-down, where the port gate holds CLK high.
     - sequencer (sequencer_reset, on the RTL and on the mapped netlist; sequencer_bench)
   * - S2
     - minor
     - READY comes W + 65 clocks after EN, so only DELAY codes 0 to 2 give a valid reading within 100 us
       at a 5% slow clock (DELAY = 3 gives 102 us, 7 gives 136 us).
     - None in the logic. The datasheet states that the 100 us figure holds for DELAY codes 0 to 2.
     - datasheet; wakeup runs at the default DELAY = 2
   * - S3
     - minor
     - The wake-up budget did not add up (25 + 40 is not 80 us) and the 5% slow READY time is 93.7 us.
     - The budget is 15 us of recharge and 40 us of settling after CE_EN, which leaves 6 us to READY at
       1.05 MHz and 18.7 us to the 100 us row at 0.95 MHz.
     - wakeup (settle_us, ready_error)
   * - S4
     - minor
     - Nothing times EN against CLK at the or2b. EN arriving 0.2 ns before the clock edge at the pin
       makes a runt pulse and a recovery violation on every flop.
     - EN must change after CLK rises at the pin and settle before CLK falls (476 ns at 1.05 MHz). Every
       bench moves EN 25 to 30 ns after a rising CLK edge, and the flow's SDC gives EN the same input
       delays.
     - reading, wakeup and supply (EN timing); flow (EN's input delays of 25 and 30 ns in
       flow/orfs/furlet_seq.sdc, with the gating setup and hold checks at port_gate at the slow and fast
       corners); datasheet
   * - P1
     - serious
     - The Miller capacitor keeps the voltage of the last reading across it through power-down, so the
       first microseconds after CE_EN depend on the previous reading, and a pre-bias of the output node
       alone moves only one plate.
     - Both plates of the Miller capacitor are shorted together while CE_EN is low (MNCS1/MPCS1 and
       MNCS2/MPCS2 in furlet_ctrl), so every wake-up starts from the same state; the pre-bias was dropped.
     - wakeup (settle_us and ready_error after a 1 uA reading and a full sleep)
   * - P2
     - minor
     - A pre-bias current left on after CE_EN overcharges CE and drives the cell past its set point.
     - None needed: the pre-bias was not built (P1).
     - wakeup (overshoot_mv)
   * - P3
     - minor
     - A pre-bias sized at typical overshoots at ff_hot, where the class-A load is stronger.
     - None needed: the pre-bias was not built (P1).
     - wakeup (overshoot_mv at ff_hot)
   * - R1
     - serious
     - The control loop missed 45 degrees at 10 nA with 4.7 and 10 nF (24.8 degrees at ff_hot). With CE
       driven as a voltage, V(RE) - V(WE) = V(CE)(Rs + Zdl)/(R_WE + Rs + Zdl) with R_WE near 1 Mohm at
       10 nA, a lag spanning about 900.
     - CE is driven as a current by the class-A stage, with no capacitor around it, and the integrator
       sits at the first stage's output with its series resistor (furlet_ctrl). With both electrodes
       driven as currents the first stage also needs a common-mode gain of positive sign (RW1 to RW5).
     - loop (both margins over the 21-point grid at three corners), wakeup, reading
   * - R2
     - serious
     - The cell potential was not held after a current step, and no row saw it (-17.7 mV at ss_cold 200 us
       after the 100 nA to 1 uA step).
     - A row of the project's own, cell_potential_step, holds the worst error at the end of each step of
       the reading within 3 mV at every corner. On the extracted core it first read 3.02 mV at ss_cold;
       the integrator capacitor went from six units to five, so the dI/Gm tail decays with R C of 106 us
       instead of 127 us at ss_cold (furlet_top notes, two recorded attempts).
     - reading (cell_step_error_mv)
   * - R3
     - serious
     - The gain error read 3.98% against 4% at 3 sigma (sigma 1.28%).
     - The sense and copy arrays are eight units of W 4 L 16 each (512 um^2 a side). The pfet's gm/ID at
       100 nA is about 17 for every W/L tried, so area is the lever.
     - mismatch (gain_error_pct, 30 samples)
   * - R4
     - serious
     - The mismatch, loop and noise benches read .nodeset cards that a build step wrote from other
       simulations, and the macro has a second DC state with the cell collapsed.
     - The build step is gone. Each DC bench sets the cell's own nodes in the deck, checks the cell
       potential, the WE current and the supply current, and prints an error instead of figures when
       the operating point is not the working state. The collapse bench releases the macro from the
       collapsed state with a small kick, and recovers at all three corners. Four of 30 mismatch
       samples of the previous first stage settled in a second state (cell near 0.27 V). Their cause was
       the stage's common-mode gain (RW rows), and with the present stage all 30 settle.
     - mismatch, loop, noise (state checks), collapse (collapse_recovery row)
   * - R5
     - minor
     - The loop script judged the first unity crossing only.
     - benches/post/loop.py takes the worst margin over every unity crossing, rising or falling, and
       prints the gain margin.
     - tests/test_loop_post.py, loop
   * - R6
     - minor
     - Three of the four schematics were grids of devices joined by labels, typed out by scripts.
     - furlet_ctrl, furlet_reg, furlet_mirror and furlet_bias are drawn with wires, matched units as vector
       instances, and the typing scripts are deleted.
     - reading the schematics
   * - R7
     - minor
     - Output noise was 41.2 pA against the 20 pA stretch row, with no breakdown by device.
     - The noise bench prints the split by block (ctrl_pa, core_pa, bias_pa, cell_pa, bench_pa) and lists the
       largest devices. The control amplifier's first stage carries about 82% of the noise power, nearly all
       of it flicker noise. The largest single devices, the top units of its bottom mirror, are held by
       0.15 V of headroom at ss_cold. The followers, next in size, went from W 10 L 10 to W 20 L 20, which
       moved the output noise from 24.9 to 23.7 pA at tt. The stretch row stays open (furlet_ctrl notes,
       section Noise).
     - noise (stretch; benches/post/noise.py and tests/test_noise_post.py)
   * - R8
     - minor
     - A relaxed 10 nF cell takes about 1.9 ms to recharge, and no row asks for it.
     - The model gives the recharge current (3.6 to 4.6 uA over the corners) and the wake-up time against
       Cdl, and the datasheet states both. At tt a relaxed 10 nF cell is settled about 1.5 ms after EN,
       and a cell above about 200 pF is not settled at READY (an estimate from the model), so the host
       must wait longer there.
     - model bench; make model-records (doc/notes/model.rst); datasheet
   * - R9
     - serious
     - The reference started only on an EN edge, so a slow supply ramp with EN high, a supply dip, or a
       plain operating point left it off.
     - The start-up acts at DC: it injects whenever the reference current is below a fraction of its value
       and is gated by EN.
     - startup (restart_cell_potential and restart_output rows after a 1 ms ramp and a 10 us dip at every
       corner), mismatch (operating point with EN high and no starting values inside the macro)
   * - RV1
     - serious
     - With a plain class-A sink, gm2 follows 0.6 uA + IWE (2.6:1), so Gm and the control crossover at
       1 uA and 100 pF rise to 2.4 Mrad/s, while a 2.5 Mohm res_high_po (2240 um, about 310 fF) puts the
       first stage's output pole at 2 to 2.8 Mrad/s: 22 to 37 degrees on ideal models.
     - The integrator's resistor is 3.2 Mohm (four 810 um res_high_po segments), so the first stage's
       output pole is 4.3 to 6.6 Mrad/s, and the second stage is a fixed-tail transconductor, so Gm no
       longer follows the sink current. The worst control margin in ctrl_loop is 56.8 degrees (ss_cold, 100
       pF, 1 uA).
     - loop (pm_control_deg at 1 uA and 100 pF, every corner)
   * - RV2
     - serious
     - The regulation loop at 1 uA crosses near 3.8 Mrad/s with 6 pF on WE, so two amplifier poles at
       10 Mrad/s leave 44 to 48 degrees, and 25 to 29 degrees at 100 pF where the control crossover sits
       just below.
     - The core makes WE its dominant pole (21.8 pF of MIM) and drives G through a follower, so the
       regulation crossover at 1 uA is about 1.2 Mrad/s (RC rows).
     - loop (pm_regulation_deg over the grid), core_loop
   * - RV3
     - serious
     - The integrator's time constant is set by the lowest Gm, so with Gm falling to 0.05 mS at 10 nA the
       tail after the 1 uA to 10 nA step is still 3.7 to 6 mV after 200 to 300 us, against the 3 mV row.
     - The second stage is a fixed-tail NMOS pair into a 1:22 mirror that sinks CE, so Gm is flat within 6%
       from 10 nA to 1 uA (0.10 to 0.135 mS). R C is 102 to 127 us (k of 1.0 to 1.7, short of the 1.5 to 2
       asked for, because nine capacitor units put the ff_hot 1 uA step at -2.99 mV).
     - reading (cell_potential_step row)
   * - RV4
     - serious
     - An integrator reset to VSS must be lifted about 0.45 V through the series resistor after CE_EN,
       which saturates the first stage (64 mV cell error) and takes 155 to 230 us, so READY and the
       100 us row both fail.
     - While CE_EN is low, a source follower holds the integrator node about 20 mV under the
       transconductor's reference, and the sink, its mirror and the load are off. ctrl_settle wakes in 30
       to 32 us.
     - wakeup (settle_us, ready_error)
   * - RV5
     - serious
     - A Miller capacitor around a replica of the class-A stage has no DC operating point, because the
       replica shares the input that the loop sets for 0.6 uA + IWE. Its output sits at a rail and the
       multiplication collapses (22 to 32 degrees at 10 nA).
     - No replica. The integrator capacitor is NMOS units of W 40 L 20 (six, 36 pF, then five, 30 pF) from the integrator node
       to VSS, which sits near 0.9 V and stays in inversion. It closes around no stage, so the amplifier is
       not Miller-compensated in the strict sense, and the schematic says so.
     - loop (10 nA and 100 nA, 1 nF and above)
   * - RV6
     - serious
     - A start-up whose detector is pulled by leakage alone re-arms in 0.75 to 7.5 ms after a dip, and one
       not gated by EN injects through power-down.
     - The detector compares two units on VGN, one with its source on the resistor, fed by a 2:1 PMOS
       mirror (2.5 nA at tt), so it decides from the reference's own current, and its injector is in
       series with an EN switch. bias_dip recovers in 0.6 to 7.4 us.
     - startup (restart rows), supply (sleep_na), bias_dip, bias_ramp
   * - RV7
     - serious at Kp 2
     - WE moves by about 340 mV/Kp over the current range, and both input pairs of the control amplifier
       run off balance by that amount, which scales Gm by sech^2 and turns a tail-ratio error into
       cell-potential error.
     - The NMOS pair grew to W 6.4 L 7 so that its gm matches the PMOS pair's between ss_cold and ff_hot.
       With WE 50 mV off VREF the error is -1.9 to 1.7 mV (ctrl_offset). At ss, 70 C and 1.62 V the 1 uA
       step still ends 3.58 mV off, which is listed with the crossings.
     - transfer (cell_error_max_mv), reading (cell_potential_step row)
   * - RV8
     - minor
     - Driving 3 pF or more on G directly at 10 Mrad/s needs 2.4 to 4.8 uA per input device.
     - A follower drives G (LVT NMOS, 1 uA). It keeps A below VDD - 0.2 V at ff_hot and 10 nA.
     - supply (active_current), core_loop, crossings
   * - RV9
     - minor
     - A class-A load left on while CE_EN is low pushes 14 pC into CE during the bias wait.
     - CE_EN low cuts the load in its drain as well as the sink (ctrl_sleep: 10 to 50 pA on CE).
     - wakeup
   * - RV10
     - minor
     - A literal 1 uA VCASP replica would use up the current margin.
     - The replica runs a one-tenth cascode at 100 nA.
     - supply (active_current)
   * - RC1
     - serious
     - The load resistor of the regulation amplifier (1.2 Mohm, about 150 fF) and the diodes that hold
       VRA (0.7 to 0.8 Mohm) put a pole on A near 4.4 Mrad/s, which left 47.6 degrees at ss_cold, 1 uA and
       100 pF, so a few fF of wiring would take it under 45.
     - 5.4 pF of MIM from VRA to VDD holds VRA for AC: 56.9 degrees at that point in core_loop.
     - core_loop, loop (pm_regulation_deg at 1 uA and 100 pF)
   * - RC2
     - minor
     - With 21.8 pF on WE the regulation loop settles with a time constant of 20 to 28 us at 10 nA, so a
       step to 10 nA takes about 100 us to 2% and a wake-up to a 10 nA reading about 140 us (estimate).
       No row tests it.
     - The reading and transfer benches hold their 10 nA steps 300 and 400 us. The datasheet gives the
       wake-up at 10 nA: 151 us to 2% at tt, with IOUT 27.7% low at READY, from a signoff sim of a copy of
       the wakeup bench with 10 nA. No row holds it yet.
     - reading, transfer; datasheet
   * - RC3
     - minor
     - The wakeup bench starts with WE near 0.9 V after its sleep, so the charge of the 21.8 pF on WE
       from a fully discharged cell (25 to 31 pC) is never tested.
     - A bench of the project's own wakes the macro at 100 nA with every cell pin and the double layer
       at 0 V, and again at VDD, at every corner. The VDD case first took 187 us at ss_cold, because the
       common mode stalled with RE near 1.0 V; the clamp into the fold now brings it down (furlet_ctrl
       notes), and every case settles in 66 to 76 us.
     - wakeup_discharged (wakeup_discharged_time and wakeup_discharged_ready rows)
   * - RC4
     - minor
     - With the gate of the VCASP drop device on VSS the sense array would sit in triode at 1 uA (1.0 to
       1.6% transfer error at IOUT 0.3 V).
     - The drop device's gate is on VCASP, so the sense drain sits 0.18 to 0.28 V below VDD at 1 uA.
     - transfer (vout 0.3 V)
   * - RW1
     - serious
     - With the level-shift followers' bulk on VSS, body effect leaves them a gain of 0.82, so the WE path
       loses 18% and eps is 19 to 25%. At WE 25 to 45 mV from VREF that puts the cell potential 5 to
       11 mV off, against the 3 mV row.
     - Each follower has its bulk on its source, in its own deep n-well (gain 0.993 in the device run).
       The loop bench's cell error against V(WE) - VREF gives eps of 3.6 to 3.9% at the three corners.
     - loop (cell_c_mv at 10 nA and 1 uA), reading (cell_potential_step)
   * - RW2
     - serious
     - eps is not fixed by unit counts: a W 1 L 32 trim carries 20 to 25 nA, not 12 nA, so the tail ratio
       moves from 4.0% to 9.9% over the corners, and the RE tail has only 0.12 V at ss_cold.
     - The tails are nine W 2 L 16 units each and the trim three W 1 L 16 in series (about 8 nA). The
       loop bench gives eps 3.9% (tt), 3.6% (ss_cold) and 3.9% (ff_hot), and the cell errors stay within
       -1.2 to +1.8 mV. The RE tail's headroom at ss_cold is unchanged from the previous stage.
     - loop, reading (cell_potential_step at every corner)
   * - RW3
     - minor
     - WE swings about 90 mV over 10 nA to 1 uA, not 50 mV, so a 5% eps would cost 2.3 mV of the 3 mV row.
     - eps was set near 3.5%. The loop bench puts WE 24 to 47 mV above VREF at 10 nA and 24 to 30 mV
       below at 1 uA over the corners, and the worst cell error after a step was 2.81 mV (ss_cold, schematic),
       3.02 mV with the core extracted, and 2.56 mV with the integrator at five units (furlet_ctrl notes).
     - reading (cell_potential_step), loop
   * - RW4
     - serious if the top devices are fixed sources
     - With 100 nA top sources the stage sources at most 100 nA into x, against 250 nA before, which could
       slow the wake-up.
     - The wake-up direction needs x to rise by about 0.3 V above vr, which the 100 nA through R gives
       (0.32 V). wakeup_time is 66 to 76 us over the three corners, ready_error at most 0.41%.
     - wakeup
   * - RW5
     - minor
     - The offset count left out the follower sinks (0.36 mV sigma), so the stage is 1.46 mV sigma, about
       4.4 mV at 3 sigma.
     - None needed. The mismatch bench gives 6.4 mV at 3 sigma for the whole macro (30 samples, tt).
     - mismatch (cell_potential_error)
   * - RS1
     - minor
     - WE_SENSE is a core pin that the macro's pin table does not show, so an integration can leave it open
       or join it through a resistance. Open, the amplifier's gate floats and G goes to a rail at the first
       wake-up (IOUT at least 2.7 uA in a 10 nA reading, or near zero). Joined through R, R sits in the
       regulation loop with about 4.7 pF: 7 degrees lost in a recharge at 10 kohm, 22 degrees at 1 uA and
       100 kohm, where the 0.33 V drop also takes the cascode's 0.15 V allowance.
     - The join is in the analog top's netlist (spice/furlet.spice), so any level above sees one WE, and
       doc/notes/furlet_core.rst gives the rule: the join sits between the core and the WE pin, well under
       1 kohm from the MIM, never through a pad, switch or resistor. The datasheet repeats it.
     - lvs of signoff/furlet_core.toml (WE and WE_SENSE apart); every bench of signoff/furlet.toml runs
       through the join. A copy of the loop bench with a resistor between the core's WE and the join, run
       once through signoff sim on the extracted core (tt, 100 pF, 1 uA), gave a regulation margin of 56.6
       degrees with none, 56.2 with 1 kohm, 52.9 with 10 kohm and 24.9 with 100 kohm.
   * - RS2
     - minor
     - Breaking the regulation loop at WE_SENSE with a DC source there, or with an inductor, leaves WE
       without DC feedback or reads the margin wrong (65 degrees for 60 at 10 nA with 1 kH).
     - None needed. The loop bench breaks it with a 0 V source carrying AC 1 in series between WE and
       WE_SENSE, exact at DC because the load is a gate, and fails when the operating point is not the
       working state.
     - loop (pm_regulation_deg), tests/test_loop_post.py
   * - SF1
     - minor
     - The benches drive CLK with 5 ns edges (3 ns from 20 to 80%), past the 1.5 ns that the kit's timing
       tables reach at the port gate's input, so the flow's timing extrapolates the or2b's delay and its
       log reports a max-transition violation there. No row judges slew.
     - None in the logic. The datasheet asks for CLK edges of 1.5 ns or less (20 to 80%), and the flow's
       SDC keeps the benches' 3 ns so that its slack covers them.
     - flow (log of its timing session); datasheet
   * - SF2
     - minor
     - RST_N enters the clear without a synchroniser, so a release while EN is high and CLK runs can miss
       recovery at the counter's flops.
     - None in the logic. RST_N must be released while EN is low: enabled then holds the clear until the
       first falling clock edge with EN high, half a period ahead of the first counting edge. The datasheet
       states it.
     - sequencer (RST_N pulses with EN low); datasheet
   * - T1
     - serious
     - The control loop rested on the double layer alone. A resistor dummy cell (RE and CE on one node, WE
       through 500 kohm to 50 Mohm, the 2 pF pins) gave -22 to -32 degrees at a 1.3 to 1.4 MHz crossover at
       tt, and a transient with a 20 ns longest step oscillated with 228 to 248 mV peak to peak.
     - A branch of 51 pF (28 MIM units) in series with 5 kohm from CE to WE inside furlet_ctrl, on its own
       port WE_COMP, so the CE current always meets at least 51 pF and the 5 kohm puts a zero near
       4 Mrad/s. The branch rides on the cell's WE, since on the amplifier's WE input the loop bench read it
       as a capacitor to a quiet node (32 degrees at 10 nA and 10 nF).
     - loop_resistive (both margins at 500 kohm, 5 Mohm and 50 Mohm, three corners), resistive_tran
       (cell_pp_mv), loop (the Randles grid)
   * - T2
     - serious
     - At 10 nA the wake-up gives no settled reading at READY. The branch made it worse at every current,
       because it is recharged with the double layer, and broke the 100 nA rows at tt and ff_hot (120 and
       127 us, 2.7 and 3.4% at READY).
     - The precharge starts vc lower (70 pull-down units, lvt followers), so the windup of the longer
       recharge ends near the settled level, and the 100 nA and 1 uA wake-ups hold their rows. The 10 nA
       wake-up stays unmet after five recorded attempts at conditional integration
       (doc/notes/furlet_ctrl.rst): the core's 22 pF on WE turns the settling of WE after the recharge
       burst into 2 to 4 nA of IOUT error at READY. Its rows stand in signoff/pending, and the datasheet
       gives the settling time against current.
     - wakeup, wakeup_range (wakeup_time_1u met; ready_error_1u and both 10 nA rows pending),
       wakeup_discharged
   * - T3
     - minor
     - Newton, gmin and source stepping fail on every closed-loop operating point of the macro, and
       ngspice's fallback lands some resistor cells in a wrong state.
     - The datasheet gives the recipe (optran 0 0 0 20u 5m 0 ahead of a plain op, given again after every
       reset), and op_sweep runs it over 20 resistor cells from 500 kohm to 50 Mohm.
     - op_sweep (op_sweep_cell, op_sweep_copy)
   * - T4
     - minor
     - No document said that the control amplifier is not the Miller-compensated form that the
       specification names.
     - The README and the datasheet state it, with the margins of both forms, and name the CE to WE
       branch as the compensation.
     - reading the README and the datasheet
   * - TR1
     - serious
     - With the branch the recharge carries 75 pC, not 50, at a net sink of about 2.1 to 2.7 uA, so at
       ss_cold with the clock 5% fast READY could come before IOUT is within 2%.
     - The lower precharge shortens the settling after the recharge instead of raising the sink limit. A
       boost of the sink to 5.5 uA or more was tried (attempts 1, 3 and 5), and at 7.7 uA the recharge
       chattered. The clock's fast end is not run with the wakeup bench.
     - wakeup (at 1 MHz), model (sink_ua, branch_pf, wakeup figures)
   * - TR2
     - serious
     - At 1 uA the reading's own current uses up part of the sink limit, so the recharge is slowest there
       (ss_cold 1 uA with the branch and the first precharge: 96.8 us, 54.7% at READY).
     - Not fixed. With the lower precharge the 1 uA wake-up settles in 94.0 us at ss_cold but is 5.07%
       off at READY, so ready_error_1u stands in signoff/pending. A boost of the sink while x is high met it
       (attempts 3 and 5) but broke the 100 nA row at ss_cold. The model's recharge takes the sink less the
       reading's current.
     - wakeup_range (wakeup_time_1u, ready_error_1u), model
   * - TR3
     - minor
     - A hold released on the class-A limit would let the cell overshoot at 10 nA and at 10 nF.
     - No hold was built. The overshoot at 100 nA is 0 to 3.9 mV and the wakeup bench prints it.
     - wakeup (overshoot_mv)
   * - TR4
     - minor
     - The branch's displacement current no longer cancels the Rct current of the integrator's tail, so
       IOUT recovers slowly after a step from 1 uA to 10 nA.
     - None in the circuit. The reading bench's 10 nA step ends 300 us after the 1 uA step, and its worst
       step error is still inside the 3% row; the datasheet states the tail.
     - reading (step_error_pct, worst at the 10 nA step)
   * - TR5
     - minor
     - op_sweep's 1% limit on IOUT could fail on leakage at 10 nA and ff_hot, where the transfer budget
       allows 2%.
     - None needed. The worst point of the sweep reads far under 1%, since the plain operating point is
       judged against the WE current it carries.
     - op_sweep (op_sweep_copy)
   * - TR6
     - minor
     - The branch adds about 0.3 uS at 1 kHz beside the cell, so more of the control amplifier's noise
       reaches IOUT.
     - None. The stretch row was already missed, and the model and the noise bench include the branch.
     - noise (output_noise, stretch), model (noise_pa_rms)
   * - MM1
     - serious
     - At 1 uA, mismatch samples whose weak-inversion 1:22 sink mirror ran out under the reading left the
       cell up to 223 mV off.
     - Degenerated 1:2 and 1:11 mirrors, a four-unit vbn diode.
     - mismatch (cell_potential_error_range), sink (ce_sink)
   * - WK1
     - serious
     - With the cell relaxed until CE_EN, CC relaxed too, and the longer recharge wound the integrator past
       its level: 104 us at ff, 1.98 V, 0 C.
     - MCS holds CC through a short sleep.
     - wakeup_crossings (wakeup_time_crossings)
   * - RD1
     - minor
     - The reading rows compare IOUT with the WE pin current; against the Faradaic current a 10 nA
       reading at tt is 12% high, through the cell error on Rct.
     - None; the datasheet states the reference.
     - reading (iwe3)
   * - WK2
     - minor
     - CC holds through a 1 ms sleep, not through seconds at 70 C; the discharged bench biases its cell
       from EN.
     - None; the datasheet states both conditions.
     - No bench runs either case.
