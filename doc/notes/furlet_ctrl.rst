furlet_ctrl design notes
========================

The control amplifier compares V(RE) - VSET with V(WE) - VREF in a
differential-difference first stage. A PMOS pair (W 35, L 2) takes RE and
VSET, an NMOS pair (W 3.125, L 8) takes WE and VREF, and both fold into one
cascoded current summer whose bottom NMOS mirror gives a single-ended output
at node x. A class-A NMOS (MNOUT) with a 600 nA PMOS load drives OUT, and a
20 pF MIM capacitor with a 6.5 Mohm res_high_po nulling resistor closes the
Miller loop. Every bias current is a multiple of a 50 nA unit mirrored from
the IB diode. The benches below are run with
``python3 scripts/blocksim.py benches/blocks/DECK.sp --corner CORNER``.

Failures met on the way
-----------------------

Mirror ratio set by width
   The first class-A load was one pfet of W 12, L 8 against a W 2 IB diode.
   It gave 337 nA instead of 600 nA (open-loop operating point, tt), because
   the two widths fall in different model bins. Every mirror is now built from
   repeated W 1, L 8 pfet and W 0.5, L 4 nfet units of 50 nA.

Load gate switch at ss_cold
   A lone PMOS pass device between IB and the load gate could not pass the IB
   level of 0.51 V at ss_cold, so the load gate stayed high and the load gave
   4.4 nA. An NMOS (MNSW) now sits in parallel with it.

False operating point with starved folds
   With 150 nA top sources and a 200 nA NMOS tail, ctrl_loop.sp at tt found a
   state with RE at 1.22 V and WE at 1.09 V. Both pairs were fully steered
   against each other, the folds were starved and the stage had no net gain.
   The top sources are now 200 nA, above the 150 nA NMOS tail, and the PMOS
   tail (200 nA) is larger than the NMOS tail, so the RE pair wins whenever
   both pairs saturate and the loop pulls RE back first.

Loop broken at RE with WE live
   Breaking the loop at the RE input alone gave a DC loop gain of 16 dB at tt.
   The WE input by itself forms a positive loop (OUT up raises WE, which drives
   OUT further up), so that ratio has a right-half-plane pole and its phase
   margin means nothing. ctrl_loop.sp therefore holds the WE input at its
   operating point for AC and reads the returned cell potential
   -(V(RE) - V(WE))/V(inj). The DC loop gain is then 69 dB.

Wake-up started the wrong way
   The first cut pulled x to VSS while CE_EN was low. After release the PMOS
   load pulled OUT up to 1.12 V for 30 us while x slewed up through the Miller
   capacitor, so the cell potential went negative first (ctrl_settle.sp, tt,
   2.5 pF and 2.8 Mohm at that point, 96 us to 2 mV). x is now held on a
   replica diode (MNPRE) near the class-A gate voltage, and MNOUT is cut off
   by a source switch instead. The same case then settled in 68 us.

Systematic error from the pair transconductances
   A differential-difference stage only cancels WE's own offset from VREF when
   both pairs have the same gm. WE sits 17 mV below VREF at 100 nA on the
   stand-in, and with the NMOS pair at W 6.25, L 4 its gm was 12% above the
   PMOS pair, giving a 2.5 mV cell-potential error (ctrl_offset.sp, tt). With
   WE forced to VREF the error was 0.47 mV. The NMOS pair moved to W 3.125,
   L 8 (gm/ID 22.0 instead of 23.8), and the error is now 0.58 mV at tt,
   -0.36 mV at ss_cold and 0.44 mV at ff_hot.

Loop-gain plateau at 100 pF
   At small Cdl the WE pin capacitance and Cdl form a divider, so above about
   1 kHz V(RE) - V(WE) is a fixed 2% of OUT and the loop gain is flat. With a
   9.3 Mohm nulling resistor that plateau sat at 0 dB with about 160 degrees of
   lag at (100 pF, 10 nA), and the printed margin jumped between 23 and 107
   degrees with netlist details alone. The resistor was cut to 6.5 Mohm, which
   keeps the plateau below 0 dB (105 degrees at tt).

Control loop against wake-up
----------------------------

This is still open. With WE held only by 1/(Kp gm_sense), V(RE) - V(WE)
follows OUT through a pole at (Kp gm_sense + 1/Rct)/Cdl, about 208 rad/s at
10 nF and 10 nA, and above it the plant is an integrator until 1/(Rs Cdl).
A plain Miller integrator needs its crossover below that pole, which is a
closed-loop time constant of milliseconds at 100 pF. The nulling resistor
turns the amplifier into a proportional-integral stage (gain about gm1 Rz
above 1/(Rz Cc)), which keeps the crossover on a single slope, but its
integral corner must stay below the 10 nF crossover while its flat gain must
reach past the 100 pF crossover near 160 kHz. With the kit parts this needs
Cc far above 20 pF or Rz far above 10 Mohm, whose own poly capacitance then
adds the lag it should remove. The integral corner also leaves a slow tail
on every wake-up.

The sweep over Cc and Rz (ctrl_loop.sp over the grid, tt) showed the trade.

===========  ==========  ===========================  ===================
Cc           Rz          worst margin (Cdl, IWE)      100 pF wake-up
===========  ==========  ===========================  ===================
2.5 pF       2.8 Mohm    11 deg (10 nF, 10 nA)        68 us
10 pF        4.7 Mohm    16 deg (10 nF, 10 nA)        168 us
20 pF        6.5 Mohm    27 deg (10 nF, 10 nA)        457 us
34 pF        6.5 Mohm    33 deg (10 nF, 10 nA)        not run
===========  ==========  ===========================  ===================

The 10 pF and 2.5 pF rows were measured before the NMOS pair change, and
their wake-up times used a 300 us run whose final value was taken too early,
so they read short. The cell keeps 20 pF and 6.5 Mohm, which gives the best
margin with a practical area. What would fix the conflict is a stiffer WE at
the control loop's crossover, for example a regulation loop whose gain holds
WE well above 1/(Rwe Cdl), or a proportional path in the control amplifier
whose gain does not depend on a large resistor.
