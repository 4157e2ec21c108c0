Crossings
=========

Each block's shortest deck was run once at the crossings of the specification's ranges, outside
sign-off, with ``make crossings`` (scripts/crossings.py, which runs scripts/blocksim.py on the
schematic netlists). The four crossings are fast and hot at the low supply (ff, 70 C, 1.62 V), slow and
hot at the low supply (ss, 70 C, 1.62 V), slow devices with low resistors and capacitors, and fast
devices with high ones, each of the last two at its corner's own supply and temperature. The table
below is that run's output, from 2026-12-25, with the figures rounded to four digits. Every run gave
its figures and no error. It was made with six capacitor units (36 pF) in the control amplifier's
integrator; the integrator now has five (doc/notes/furlet_ctrl.rst), and the crossings have not been
run again since, so the furlet_ctrl rows are the 36 pF design's, before the compensation branch and the
degenerated sink mirrors. The core's rows are from its
schematic as it was then, with wire-load estimates that have since been removed, not from its layout.

The control amplifier's deck runs it against a stand-in for the core, so its rows show the amplifier's
own offset and its common-mode gain (the cell error with WE 50 mV above and below VREF, about 4% of
it). Of the whole macro, sign-off runs the timed wake-up at each crossing of 1.62 and 1.98 V with 0 and 70 C
at every corner (row wakeup_time_crossings), and its other benches at the three corners only.

Nothing stopped working or missed a row here, so no case was added to the rows or to
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 6 62

   * - Block
     - Deck
     - Crossing
     - Result
     - Figures
   * - furlet_bias
     - bias_startup.sp
     - ff_low_hot
     - ran
     - ib_reg_off_na 0.004686, ib_ctrl_na 125.9, ib_reg_na 125.9, ib_mir_na 125.9, vdd_ua 0.7228, startup_na 0.0002054, sense_na 3.345, kick_final_v 4.506e-08, kick_us 2.637, ib_reg_peak_na 2084, ref_settle_us 4.823
   * - furlet_bias
     - bias_startup.sp
     - ss_low_hot
     - ran
     - ib_reg_off_na 0.0031, ib_ctrl_na 100.9, ib_reg_na 100.9, ib_mir_na 100.9, vdd_ua 0.5777, startup_na 0.0001027, sense_na 1.935, kick_final_v 8.166e-08, kick_us 4.8, ib_reg_peak_na 1613, ref_settle_us 7.409
   * - furlet_bias
     - bias_startup.sp
     - ss_rc_low
     - ran
     - ib_reg_off_na 0.001093, ib_ctrl_na 113.9, ib_reg_na 113.9, ib_mir_na 113.9, vdd_ua 0.6583, startup_na 1.779e-06, sense_na 2.451, kick_final_v 4.106e-08, kick_us 3.753, ib_reg_peak_na 1753, ref_settle_us 5.716
   * - furlet_bias
     - bias_startup.sp
     - ff_rc_high
     - ran
     - ib_reg_off_na 0.005142, ib_ctrl_na 93.8, ib_reg_na 93.8, ib_mir_na 93.8, vdd_ua 0.5391, startup_na 0.000209, sense_na 2.566, kick_final_v 7.044e-08, kick_us 2.015, ib_reg_peak_na 3634, ref_settle_us 4.933
   * - furlet_ctrl
     - ctrl_offset.sp
     - ff_low_hot
     - ran
     - cell_error_standin_mv -0.8107, we_offset_standin_mv -19.43, cell_error_atref_mv -0.03749, we_offset_atref_mv -9.986e-05, cell_error_above_mv 2.177, we_offset_above_mv 50, cell_error_below_mv -2.174, we_offset_below_mv -50
   * - furlet_ctrl
     - ctrl_offset.sp
     - ss_low_hot
     - ran
     - cell_error_standin_mv -0.7905, we_offset_standin_mv -19.43, cell_error_atref_mv -0.05435, we_offset_atref_mv -9.985e-05, cell_error_above_mv 1.992, we_offset_above_mv 50, cell_error_below_mv -2.104, we_offset_below_mv -50
   * - furlet_ctrl
     - ctrl_offset.sp
     - ss_rc_low
     - ran
     - cell_error_standin_mv -0.712, we_offset_standin_mv -19.45, cell_error_atref_mv -0.07268, we_offset_atref_mv -9.983e-05, cell_error_above_mv 1.473, we_offset_above_mv 50, cell_error_below_mv -1.949, we_offset_below_mv -50
   * - furlet_ctrl
     - ctrl_offset.sp
     - ff_rc_high
     - ran
     - cell_error_standin_mv -0.8005, we_offset_standin_mv -19.43, cell_error_atref_mv -0.03818, we_offset_atref_mv -9.986e-05, cell_error_above_mv 2.133, we_offset_above_mv 50, cell_error_below_mv -2.15, we_offset_below_mv -50
   * - furlet_core
     - core_transfer.sp
     - ff_low_hot
     - ran
     - error_pct 0.002279, error30_pct 0.001703, we_10n_v 1.044, we_1u_v 0.9622, g_10n_v 0.8706, g_1u_v 0.5638
   * - furlet_core
     - core_transfer.sp
     - ss_low_hot
     - ran
     - error_pct 0.002445, error30_pct 0.001138, we_10n_v 1.04, we_1u_v 0.9667, g_10n_v 0.8496, g_1u_v 0.5421
   * - furlet_core
     - core_transfer.sp
     - ss_rc_low
     - ran
     - error_pct 0.00256, error30_pct 0.00256, we_10n_v 1.034, we_1u_v 0.9698, g_10n_v 0.7032, g_1u_v 0.4411
   * - furlet_core
     - core_transfer.sp
     - ff_rc_high
     - ran
     - error_pct 0.001827, error30_pct 0.001304, we_10n_v 1.045, we_1u_v 0.9739, g_10n_v 1.23, g_1u_v 0.9239
   * - furlet_seq
     - seq_wake_fast.sp
     - ff_low_hot
     - ran
     - clock_us 0.9524, bias_clocks 0.9903, ce_clocks 24, ready_clocks 64, bias_low_v 1.568, ce_low_v 1.617, ready_low_v 1.618, sleep_na 2.027, counting_ua 0.2186, ready_na 25.83
   * - furlet_seq
     - seq_wake_fast.sp
     - ss_low_hot
     - ran
     - clock_us 0.9524, bias_clocks 0.991, ce_clocks 24, ready_clocks 64, bias_low_v 1.574, ce_low_v 1.617, ready_low_v 1.618, sleep_na 0.6189, counting_ua 0.197, ready_na 17.53
   * - furlet_seq
     - seq_wake_fast.sp
     - ss_rc_low
     - ran
     - clock_us 0.9524, bias_clocks 0.9912, ce_clocks 24, ready_clocks 64, bias_low_v 1.574, ce_low_v 1.617, ready_low_v 1.618, sleep_na 0.5595, counting_ua 0.1921, ready_na 16.74
   * - furlet_seq
     - seq_wake_fast.sp
     - ff_rc_high
     - ran
     - clock_us 0.9524, bias_clocks 0.9903, ce_clocks 24, ready_clocks 64, bias_low_v 1.907, ce_low_v 1.977, ready_low_v 1.977, sleep_na 3.319, counting_ua 0.3067, ready_na 56.22
