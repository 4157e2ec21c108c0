Furlet system model
===================

The model (model/furlet_model.py) describes the macro by four sets of equations, each fed by named
parameters that the model bench fits from small ngspice runs at the corner that sign-off sets. The bench
is a command bench of signoff/furlet.toml (model/bench.py, decks in benches/model). It simulates the core
from its extracted netlist, the control amplifier and the reference from their schematics, and prints
the model's figures as ``name = value`` lines. Its three decks take about 75 s of one thread a corner.

Equations
---------

**Transfer.** With IWE the current out of the WE pin and the IOUT pin held at V_pin,

    IOUT = K (IWE - L_WE) + g (V_pin - V_WE) + L_OUT(V_pin)

where K is the copy ratio of the sense and copy arrays with both drains at the same level, g the output
conductance of the copy side over the pin range (negative, because IOUT falls as the pin rises), V_WE the
WE level that the regulation amplifier holds, and L_WE and L_OUT the currents the pins source with the
core powered down (junctions, gates and ngspice's gmin across each junction). K, g and V_WE are functions
of IWE and are interpolated in log current. The transfer error is IOUT/IWE - 1.

**Offset.** The systematic cell-potential error is V(WE) - V(RE) - 0.5 V of the whole macro at 100 nA.
For the random part, each control amplifier device adds A/sqrt(W L) of threshold sigma (5.86 mV um for
pfet_01v8, 3.36 mV um for nfet_01v8), referred to the cell potential by the ratio of its gm to the gm of
the RE pair. The WE pair and its followers are referred by gm_WE/gm_RE, a follower sink by
gm_sink/gm_follower on top of that, and the fold loads and top sources by their own gm. A stack of series
devices counts as one device of the summed area, with the gm of its top device, which in weak inversion
equals the stack's. The tail mismatch only scales the common-mode gain, so it is left out.

**Wake-up.** After CE_EN (25 us after EN at DELAY = 2), the double layer, relaxed by the sleep, is
charged back to 0.5 V. The control amplifier's branch C_b from CE to WE is cut from CE through a short
sleep and keeps the last reading's 0.5 V. At CE_EN it shares that charge with the double layer, so the sink
brings only Cdl times 0.5 V, whatever C_b is (a power-up from discharged pins, or a long sleep in which
C_b's charge leaks away, recharges C_b as well and is left out). The charging current is
the control amplifier's net CE sink with the cell short of its set point, or the largest current the sense
array sources with G pulled down (read with WE 100 mV under VREF) if that is smaller, less the reading's
own current IWE, which runs through the cell alongside. The loops then settle to 2% with the time
constant of the 3 dB corner of IOUT/IFAR at that Cdl:

    t_wake = 25 us + Cdl 0.5 V / (min(I_sink, I_recharge) - IWE) + ln(50) / (2 pi f_3dB(Cdl))

**Noise.** The IOUT noise density is the core's own (copy array, regulation amplifier and mirror bias)
plus the cell-potential noise driven through the cell admittance, WE to RE, and through the branch beside
it (C_b in series with R_b):

    S_IOUT(f) = S_core(f) + S_cell(f) |1 / (Rs + Rct || 1/(j 2 pi f Cdl)) + 1 / (R_b + 1/(j 2 pi f C_b))|^2

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Parameter
     - Run
     - How it is read
   * - K, g, V_WE against IWE
     - core_fit.sp: the core with 100 nA bias sources, IWE swept 10 nA to 1 uA (21 points) with the pin at
       0.45 V and at 0.75 V
     - g from the difference of the two sweeps, K from the 0.45 V sweep moved to V_WE with g, the leakage
       taken out
   * - Regulation corner
     - core_fit.sp, AC of IOUT/IWE at 100 nA
     - 3 dB frequency
   * - S_core
     - core_fit.sp, .noise of IOUT at 100 nA, 1 Hz to 1 kHz
     - as simulated, also fitted to a white floor and a flicker corner
   * - L_WE, L_OUT
     - core_limits.sp: the core powered down, WE at 1.0 V, IOUT at 0.3 and 0.9 V, temperature swept 0 to
       70 C
     - interpolated in temperature and pin level
   * - I_recharge
     - core_limits.sp: the core enabled with WE and WE_SENSE held from 0 to 0.95 V
     - current into WE at 0.9 V
   * - I_sink
     - benches/sink.sp, the sink bench's own deck: the control amplifier and the reference, enabled, with
       RE at WE (a relaxed cell) and CE held at 0.5 V
     - the current into CE
   * - C_b, R_b
     - ctrl_limits.sp: the control amplifier powered down, with an AC source on OUT and WE_COMP held
     - C_b from the branch current at 1 kHz, R_b from its real part at 100 MHz
   * - Systematic offset, gm of the control amplifier's devices
     - macro.sp: the whole macro at 100 nA, 100 pF, pin at 0.6 V, from a transient operating point that is
       checked for the working state
     - echoed, and ``show`` for each device
   * - f_3dB(Cdl)
     - macro.sp, AC of IOUT against 1 uA of Faradaic current at 100 pF, 330 pF, 1 nF, 3.3 nF and 10 nF
     - 3 dB frequency, interpolated in log Cdl; a run whose response at 10 Hz is more than 10% from one
       left the working state and fails the bench
   * - S_cell
     - macro.sp, .noise of V(WE) - V(RE)
     - as simulated

Each AC and noise run of the macro solves its operating point again, through the same transient as the
first one. From 1 nF up that transient must run 60 ms, because at 5 ms the 10 nF run landed with the
cell at 760 mV and 1 nA in WE.

The model is checked against the transistors in the same bench. macro.sp holds the pin at 0.3 V and at
0.9 V at 100 nA, and ``agreement_pp`` is the larger of |model - transistors| of the signed transfer errors,
in percentage points. The model's K and g come from the core with ideal 100 nA bias sources, and the
transistors' figure from the whole macro with its own reference, so the two are separate runs.

Results at the three corners
----------------------------

The model bench of run E (the ``.ci/run`` of commit 2383679 on a fresh clone), core extracted, at each
corner. Every figure but the two wake-up rows is the same to the digits shown as in run D, the
``.ci/run`` of commit 7ef183e, before the branch switch.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - agreement_pp, model against transistors at 100 nA
     - 0.0029
     - 0.0025
     - 0.022
   * - transfer error at 100 nA, model, worse pin (%)
     - 0.0075
     - 0.0081
     - 0.047
   * - transfer error at 100 nA, transistors, worse pin (%)
     - 0.0046
     - 0.0056
     - 0.069
   * - transfer error 10 nA to 1 uA, model, worst (%)
     - 0.061
     - 0.060
     - 0.090
   * - copy_error_pct, abs(K - 1) at 100 nA (%)
     - 0.0002
     - 0.0004
     - 0.021
   * - -g/IWE at 100 nA (% per V)
     - 0.0063
     - 0.0070
     - 0.091
   * - L_WE, L_OUT at 0.3 V, at 70 C (pA)
     - 4.7, 7.5
     - 4.0, 6.8
     - 5.4, 8.5
   * - systematic cell-potential error (mV)
     - 0.15
     - -0.04
     - 0.40
   * - cell-potential error, 3 sigma (mV)
     - 5.86
     - 5.96
     - 5.63
   * - I_recharge (uA)
     - 4.28
     - 4.55
     - 3.64
   * - I_sink (uA)
     - 2.86
     - 2.22
     - 3.76
   * - C_b (pF)
     - 50.9
     - 57.1
     - 45.0
   * - regulation corner at 100 nA (kHz)
     - 57.7
     - 60.6
     - 52.1
   * - wake-up at 100 pF, 10 nA, 100 nA and 1 uA (us)
     - 56.6, 57.2, 66.0
     - 62.7, 63.6, 80.9
     - 52.3, 52.6, 57.4
   * - wake-up at 10 nF, 100 nA (us)
     - 2133
     - 2672
     - 1734
   * - IOUT noise 1 Hz to 1 kHz, model and transistors (pA)
     - 23.8, 24.3
     - 24.0, 24.5
     - 23.2, 23.8

Where the model stands against other benches:

- The 3 sigma cell-potential error of 5.6 to 6.0 mV lies above the mismatch bench's 4.08 mV (30 samples,
  tt, run D). With 30 samples the
  sample sigma is itself uncertain by about 13%, and the model's top-device gm for the stacks is an upper
  estimate outside weak inversion. The fold loads carry the largest share: their gm is 2.8 times that of
  an RE input device.
- The wake-up at 100 pF and 100 nA, 57.2, 63.6 and 52.6 us, is 10 to 21 us under the wakeup bench's 67.6,
  84.1 and 62.7 us (run E). The model leaves out the double layer's overshoot of up to 3.9 mV and the
  dip of IOUT while WE recovers from the recharge burst, which in the bench's waveform lasts until about
  84 us at ss_cold. At 1 uA it reads 80.9 us at ss_cold against the bench's 70.3 us; that gap was not
  examined. At 10 nA it reads 52 to 63 us, while the bench needs 142 to 247 us, because it leaves out the
  settling of WE through the core's 22 pF (doc/notes/furlet_ctrl.rst).
- The leakage figures are mostly ngspice's gmin: 1 pS across each of the four drain junctions of the
  cascode gives 3.2 pA on WE at 0.8 V of reverse bias. The junctions' own leakage adds about 1.5 pA at 70 C
  and less than 0.1 pA at 0 C. Both sit in the transistor runs too. IOUT at 0.3 V has more reverse bias
  than WE, so it sources about 2.8 pA more at every temperature, which is 0.028% of the model's 0.061% at
  10 nA.
- The model's noise is within 3% of the transistors' .noise of IOUT at every corner. The cell path,
  branch included, carries 22.3 pA of the 23.8 pA at tt and the core's own noise 8.3 pA, so the output_noise stretch row is
  set by the noise of the cell potential, which the Randles cell turns into current (mostly through the
  1 Mohm Rct below 100 Hz and through Cdl above). The core's own noise fits a white floor of
  0.20 pA/rtHz with a flicker corner at 94 Hz (tt).

Records
-------

``make model-records`` runs the bench at tt and 0, 27 and 70 C (``signoff sim ... --at temp=0,27,70``)
and writes the three tables below with model/records.py, into build/model_records. The tables are from
``make model-records`` on commit 2383679, which holds the branch through a short sleep, with its parameters from
the extracted core. The transfer and noise tables are the same to the digits shown as before that commit,
and the transfer table also as on commit 3e55917, before the compensation branch. model/plot.py draws the same
tables as doc/model_transfer.png, doc/model_wakeup.png and doc/model_noise.png.

Transfer error from the model, IOUT/IWE - 1 in %, every eighth row of the 81-point table (40 points a
decade). The copy ratio and output conductance come from the run at each temperature.

.. list-table::
   :header-rows: 1

   * - IWE (nA)
     - 0 C, 0.3 V
     - 0 C, 0.9 V
     - 27 C, 0.3 V
     - 27 C, 0.9 V
     - 70 C, 0.3 V
     - 70 C, 0.9 V
   * - 10
     - 0.0608
     - 0.0111
     - 0.0609
     - 0.0114
     - 0.0614
     - 0.0120
   * - 15.8
     - 0.0387
     - 0.0069
     - 0.0387
     - 0.0071
     - 0.0389
     - 0.0074
   * - 25.1
     - 0.0249
     - 0.0044
     - 0.0248
     - 0.0044
     - 0.0248
     - 0.0046
   * - 39.8
     - 0.0163
     - 0.0028
     - 0.0161
     - 0.0028
     - 0.0160
     - 0.0029
   * - 63.1
     - 0.0110
     - 0.0019
     - 0.0108
     - 0.0018
     - 0.0105
     - 0.0018
   * - 100
     - 0.0078
     - 0.0013
     - 0.0075
     - 0.0013
     - 0.0072
     - 0.0012
   * - 158
     - 0.0060
     - 0.0010
     - 0.0056
     - 0.0010
     - 0.0052
     - 0.0009
   * - 251
     - 0.0053
     - 0.0009
     - 0.0047
     - 0.0008
     - 0.0041
     - 0.0007
   * - 398
     - 0.0055
     - 0.0010
     - 0.0046
     - 0.0008
     - 0.0038
     - 0.0006
   * - 631
     - 0.0072
     - 0.0012
     - 0.0057
     - 0.0010
     - 0.0043
     - 0.0007
   * - 1000
     - 0.0124
     - 0.0021
     - 0.0093
     - 0.0015
     - 0.0063
     - 0.0010

The error is positive everywhere and largest at 10 nA with the pin at 0.3 V, where the copy side's output
conductance acts on the smallest current.

Wake-up against Cdl at tt and 27 C, at 100 nA with a charging current of 2.76 uA and the branch holding
its charge (every fifth row of 21):

.. list-table::
   :header-rows: 1

   * - Cdl (pF)
     - Recharge (us)
     - Settling (us)
     - EN to 2% (us)
   * - 100
     - 18.1
     - 14.1
     - 57.2
   * - 316
     - 57.3
     - 19.6
     - 102
   * - 1000
     - 181
     - 43.1
     - 249
   * - 3162
     - 573
     - 120
     - 718
   * - 10000
     - 1812
     - 296
     - 2133

The model's wake-up passes 100 us at about 300 pF, between the 251 and 316 pF rows of the full table,
and READY at 89 us finds a cell above about 250 pF unsettled (an estimate from the model, not a run). The
model reads short at 100 pF against the wakeup bench (see above).

IOUT noise density at 100 nA with 100 pF, tt and 27 C, in pA/rtHz, the cell path with the branch (every
fifth row of 31):

.. list-table::
   :header-rows: 1

   * - f (Hz)
     - Core
     - Through the cell
     - Total
   * - 1
     - 1.99
     - 6.15
     - 6.46
   * - 3.16
     - 1.13
     - 3.62
     - 3.79
   * - 10
     - 0.651
     - 2.15
     - 2.25
   * - 31.6
     - 0.395
     - 1.29
     - 1.35
   * - 100
     - 0.268
     - 0.803
     - 0.847
   * - 316
     - 0.223
     - 0.549
     - 0.593
   * - 1000
     - 0.244
     - 0.547
     - 0.599

Planted fault
-------------

tests/faults/copy_unit_narrow.patch draws copy unit MK5 at W 3.5 um instead of 4 um in the layout
script, so the extracted core carries it (Magic extracts the unit at w=3.5, the other fifteen units at
w=4). On a copy of the tree built with ``make netlists core layout``, the bench gave a copy error of
0.638% (tt), 0.638% (ss_cold) and 0.660% (ff_hot) against the 0.5% of row model_copy_ratio, which the
clean core meets with 0.0002% to 0.021%. The transistors' own transfer error at 100 nA moved by the same
amount (0.638% at tt), and agreement_pp stayed at 0.0028 to 0.022 pp. The locked transfer_error row
(3%) does not see this fault.
