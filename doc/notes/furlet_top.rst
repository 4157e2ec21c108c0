Top-level design notes
======================

The analog top (spice/furlet.spice) joins the reference, the control
amplifier and the core, and the benches run it with the bench cell and the
sequencer. The failures below were met while assembling it. Each names the
bench that showed it. All runs are on the schematics.

Failures met on the way
-----------------------

Control loop woke the wrong way from a floating cell
   In the first assembled wake-up, the class-A load of the control amplifier
   was switched at its gate, by a pass device between IB and the load gate.
   When CE_EN rose, the charge on the load gate was dumped onto IB, the bias
   line of the whole amplifier dipped, and CE ran away before the first stage
   had recovered. The switch (MPLDSW) now sits in the drain of the load, so
   the load gate stays on IB all the time and nothing is shared at the edge.

Miller capacitor remembered the last reading
   The Miller capacitor kept the voltage of the previous reading through
   power-down, so the first microseconds after CE_EN depended on what was
   read before, and a pre-bias of the output alone moved only one plate
   (design review row P1). Both plates are now shorted while CE_EN is low
   (MNCS1 to MPCS2), every wake-up starts from the same state, and the
   planned pre-bias was dropped. The wakeup bench, which reads at 1 uA before
   a full sleep, settles in 56.2 us at tt and 66.8 us at ss_cold.

DC benches found states with the cell collapsed
   The macro's DC equations have more than one solution: the reference can
   be off, and there is a state with the cell potential near zero and a few
   microamperes in WE. Newton iteration from ngspice's own starting point,
   or from a starting point taken at another corner, falls into them. The
   noise bench gave 0.0016 pA at ss_cold for that reason. The DC benches
   (mismatch, loop, noise) now start from .nodeset cards that
   scripts/nodeset.py takes from the settled end of benches/settle.sp at
   each corner, chosen in the bench by vdd. The cards set only the starting
   point.

Loop bench read a collapsed cell at 1 uA
   With starting values settled at 100 nA only, the loop bench's operating
   point at 1 uA fell into the collapsed state at tt and ss_cold. The control
   loop gain then never reached unity, and the regulation margin read 22 to
   30 degrees at every Cdl, which looked like a broken rule for Kp gm_sense
   (Rs + 1/gm_CE). The settle bench now also runs at 10 nA and 1 uA, and
   the loop bench's cards pick the nearest current. With the right operating
   point the regulation margin at 1 uA is 67.5 degrees at 100 pF and tt, and
   the smallest over the whole grid and all corners is 57.2 degrees (tt,
   4.7 nF, 10 nA).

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

Starting points failed on a clean build
   scripts/nodeset.py first wrote each settle deck from inside the parallel
   runs, so the three corners of one current wrote the same file while
   another run read it, and ngspice found an empty netlist (ss_cold, in the
   first .ci/run on a fresh clone). Each deck is now written once before
   the runs start.

Limits still missed
-------------------

The figures are from ``signoff run signoff/furlet.toml`` on the schematics.
No design attempt has been made on either row yet, so neither counts as out
of reach.

Control loop phase margin (row phase_margin_control, at least 45 degrees)
   At 10 nA the regulated WE node is only held by 1/(Kp gm_sense), about
   1 Mohm, so the cell adds a pole near (Kp gm_sense + 1/Rct)/Cdl inside the
   control loop (design review C1). The loop bench gives 26.3 degrees at
   10 nF and 10 nA at tt, 29.2 at ss_cold and 24.8 at ff_hot, and 36.2, 40.4
   and 33.9 degrees at 4.7 nF. Every other point of the grid holds 46.5
   degrees or more. Attempts: none yet. The first will be the structure the
   review proposes (the control amplifier comparing RE with VSET alone, with
   more regulation gain), which changes the architecture and is reviewed
   before it is built.

Output noise (stretch row output_noise, at most 20 pA)
   The noise bench gives 37.5 pA at tt, 32.5 pA at ss_cold and 41.2 pA at
   ff_hot against a 17.9 pA budget. Which device sets it has not been
   broken down yet. Attempts: none yet.
