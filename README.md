# Furlet

Furlet is a potentiostat hard macro on SKY130 (1.8 V devices) for an ingestible electrochemical sensor. It holds a
three-electrode cell at the potential VREF - VSET and sources a 1:1 copy of the working-electrode current, 10 nA to
1 uA, into the IOUT pin. Between samples it powers down with every cell pin in high impedance, and a small
sequencer wakes it to a settled reading. Every block is drawn as transistors in xschem. The core (the regulation
amplifier and the output mirror) is laid out in Magic and judged on its extracted netlist, and the other blocks on
their schematics.

```
             VDD                                         VDD
              |                                           |
  VREF --[furlet_reg]--G--+--[sense]--[casc]-- WE          +--[copy]--[casc]-- IOUT
              ^           +-------------------------------'      (cascodes share VCASP)
           WE_SENSE          furlet_reg + furlet_mirror = furlet_core, drawn in Magic
                             (WE_SENSE joins WE at the macro's WE pin)
  RE VSET WE VREF --[furlet_ctrl: diff-diff input, integrator, class-A current drive]-- CE
  [furlet_bias] beta multiplier --> IB_CTRL, IB_REG, IB_MIR (about 100 nA each)
  CLK RST_N EN DELAY[2:0] --[furlet_seq]--> BIAS_EN, CE_EN, READY
```

## Results

The extracted column below is from the `.ci/run` of commit 2383679 on a fresh clone with an empty HOME
(run E), at tt, ss_cold and ff_hot, and for wakeup_time_crossings at 1.62 and 1.98 V with 0 and 70 C at
each of them; the mismatch rows use 30 fixed-seed samples at tt. In it the core
(furlet_reg and furlet_mirror) is extracted from its layout by sign-off, and the reference, the control
amplifier and the sequencer are their schematics. The schematic column is from the `.ci/run` of commit
6c0af1e, every block from its schematic, before the core was drawn and before the control amplifier got its
compensation branch, its lower precharge, its degenerated sink mirrors and the branch switch. doc/datasheet.rst gives the same
figures with their minimum, typical and maximum.

Run E ended with `SIGNOFF OPEN` for signoff/furlet.toml (37 of 39 spec items passed, and the two misses
are the two 10 nA wake-up rows of signoff/pending) and `SIGNOFF PASS` for signoff/furlet_core.toml, and
all 127 tests passed. It took 15.8 minutes.

| Row | Limit | Schematic, 6c0af1e | Extracted core, run E | Where (extracted) | Bench | Status |
|---|---|---|---|---|---|---|
| reading_tt | at most 3% | 0.12% | 1.64% | tt, end of the 10 nA step | reading | met |
| reading | at most 3% | 0.22% (ss_cold) | 2.37% | ss_cold, end of the 10 nA step | reading | met |
| cell_potential_step (own row) | at most 3 mV | 2.81 mV (ss_cold) | 2.53 mV | ss_cold (least 1.87, ff_hot) | reading | met |
| transfer_error | at most 3% | 0.034% (ss_cold) | 0.330% | ff_hot, IOUT at 0.9 V | transfer | met |
| transfer_error_30n (stretch) | at most 2% | 0.034% (ss_cold) | 0.330% | ff_hot, IOUT at 0.9 V | transfer | met |
| cell_potential_error | within 10 mV, 3 sigma | 6.43 mV | 4.26 mV | tt, 100 nA | mismatch | met |
| cell_potential_error_range | within 10 mV, 3 sigma | | 5.72 mV | tt, 1 uA (5.30 mV at 10 nA) | mismatch | met |
| gain_error | within 4%, 3 sigma | 1.93% | 2.12% | tt | mismatch | met |
| ce_sink (own row) | at least 1.5 uA, every sample | | 2.24 uA | tt, least of 30 samples | sink | met |
| wakeup_time | at most 100 us | 76.1 us (ss_cold) | 84.1 us | ss_cold (62.7 at ff_hot) | wakeup | met |
| ready_error (own row) | at most 2% | 0.41% (ss_cold) | 1.15% | ss_cold | wakeup | met |
| wakeup_time_crossings (own row) | at most 100 us | | 84.1 us | ss, 1.62 V, 0 C (least 62.7, ff, 1.98 V, 70 C; 12 crossings) | wakeup_crossings | met |
| wakeup_time_1u (own row) | at most 100 us | | 70.3 us | ss_cold (49.9 at ff_hot) | wakeup_range | met |
| ready_error_1u (own row) | at most 2% | | 0.08% | ss_cold (0.004 at tt) | wakeup_range | met |
| wakeup_time_10n (own row) | at most 100 us | | 247 us | ff_hot (least 142, ss_cold) | wakeup_range | **open** |
| ready_error_10n (own row) | at most 2% | | 18.8% | tt (least 11.6, ff_hot) | wakeup_range | **open** |
| wakeup_discharged_time (own row) | at most 100 us | 74.5 us (ss_cold) | 86.3 us | ss_cold, pins from VDD, cell biased from EN | wakeup_discharged | met |
| wakeup_discharged_ready (own row) | at most 2% | 0.65% (ss_cold) | 1.72% | ss_cold, pins from VDD, cell biased from EN | wakeup_discharged | met |
| phase_margin_control | at least 45 deg | 55.4 deg (ff_hot, 100 pF, 1 uA) | 61.3 deg | ff_hot, 100 pF, 1 uA (63 points) | loop | met |
| phase_margin_regulation | at least 45 deg | 58.2 deg (ff_hot, 100 pF, 1 uA) | 60.3 deg | ff_hot, 100 pF, 1 uA (63 points) | loop | met |
| phase_margin_control_resistive (own row) | at least 45 deg | | 56.7 deg | ff_hot, 5 Mohm (9 points) | loop_resistive | met |
| phase_margin_regulation_resistive (own row) | at least 45 deg | | 56.2 deg | ff_hot, 500 kohm (9 points) | loop_resistive | met |
| resistive_ringing (own row) | at most 1 mV | | 0.0019 mV | ff_hot, 50 Mohm | resistive_tran | met |
| op_sweep_cell (own row) | at most 3 mV | | 1.82 mV | ff_hot (20 resistor cells) | op_sweep | met |
| op_sweep_copy (own row) | at most 1% | | 0.020% | ff_hot (20 resistor cells) | op_sweep | met |
| reference_startup | at most 20 us | 6.79 us (ss_cold) | 6.76 us | ss_cold | startup | met |
| restart_cell_potential (own row) | at most 3 mV | 0.54 mV (ff_hot) | 0.40 mV | ff_hot | startup | met |
| restart_output (own row) | at most 3% | 0.0032% (ss_cold) | 0.0039% | ss_cold | startup | met |
| collapse_recovery (own row) | at most 3 mV | 0.79 mV (ss_cold) | 0.99 mV | ss_cold | collapse | met |
| active_current | at most 6 uA | 5.00 uA | 5.25 uA | tt | supply | met |
| powerdown_current | at most 50 nA | 4.04 nA | 6.14 nA | ff_hot | supply | met |
| output_noise (stretch) | at most 20 pA | 25.2 pA (ss_cold) | 24.5 pA | ss_cold (least 23.7, ff_hot) | noise | **open** |
| model_agreement | at most 0.5 pp | | 0.022 pp | ff_hot | model | met |
| model_copy_ratio (own row) | at most 0.5% | | 0.021% | ff_hot | model | met |
| sequencer_bench | no failure | | 0 | RTL in Icarus | sequencer | met |
| sequencer_reset | no unknown output | | 0 | RTL and mapped netlist in Icarus | sequencer | met |
| flow_routing | no violation | | 0 | sky130_fd_sc_hd | flow | met |
| flow_setup_slow, flow_hold_slow | slack 0 or more | | 9.45 ns, 0.92 ns | ss_n40C_1v60, 5% derate | flow | met |
| flow_setup_fast, flow_hold_fast | slack 0 or more | | 9.80 ns, 0.26 ns | ff_100C_1v95, 5% derate | flow | met |

The reading rows compare IOUT with the WE pin current over the last 20 us of each Faradaic step (200 to
300 us each). Against the Faradaic current itself, a reading also carries the cell-potential error through
the cell's Rct, 1 nA per mV on the bench cell's 1 Mohm: at 10 nA and tt the WE current in run E was
11.2 nA, 12% above the Faradaic current, while IOUT was within 1.7% of the WE current.

The compensation branch costs the reading and transfer rows part of their margin. Its displacement current
passes through the sense device while the cell potential settles, and after the reading bench's step from
1 uA to 10 nA the integrator's tail no longer cancels against the Rct current, so IOUT is still 2.4% low
300 us later at ss_cold (design review, TR4). The two open 10 nA wake-up rows stand in signoff/pending
with their reason. The model bench's figures come from the model fitted to block runs of the same corner, and
the model's records over current, temperature and Cdl are in doc/notes/model.rst. Sign-off notes that the
mismatch, loop, noise and op_sweep benches reach their operating points through ngspice's transient
fallback; each of them checks that it landed in the working state (cell potential, WE current, supply
current) and fails otherwise.

The drawn core alone (signoff/furlet_core.toml, run E): no DRC error, an LVS match, a transfer error of
at most 0.160% (ff_hot, IOUT at 0.3 V) on its extracted netlist, and both planted layout faults caught by
LVS; the block is 200.8 by 191 um (38354 um^2). Of the four planted faults of signoff/furlet.toml and
signoff/furlet_core.toml, a copy unit drawn narrow is caught by the model bench's own row, the DELAY clamp
written as 16 clocks by the sequencer's testbench, and the two layout slips by LVS.

Both loops hold their margin because the control amplifier's first stage has a common-mode gain of set,
positive sign (about 4%). With CE driven as a current and WE sourced by the sense device, the cell floats
between two current sources, and a first stage whose common-mode gain could go negative made both loops
fail and let 4 of 30 mismatch samples latch. doc/notes/furlet_top.rst and doc/notes/furlet_ctrl.rst record
both attempts, and doc/notes/crossings.rst the block decks at the crossings of the ranges. signoff/pending
lists every open item with its reason.

The control amplifier's class-A sink runs its current mirrors in weak inversion, where the threshold
mismatch of small devices spread the largest sink of the first design over a factor of eight, and samples
whose sink ran out under 1 uA left the cell up to 223 mV off. Every mirror device now has a resistor in its
source, the mismatch bench runs at 10 nA and 1 uA besides 100 nA, and the sink bench holds each of its 30
samples above 1.5 uA (2.24 uA at least, run E).

The wakeup bench keeps the cell relaxed until CE_EN and reads IOUT against its settled value, the average 745
to 795 us after EN. The control amplifier cuts its branch from CE while CE_EN is low (MCS), so the branch
keeps the cell potential through a short sleep (1 ms in the wakeup bench) and a wake-up recharges the double
layer alone. Over a long sleep (seconds at 70 C) its charge leaks away with the floating pins, and the next
wake-up is like one from discharged pins: after power-up, or after a long sleep, IOUT at 100 nA can still be
more than 2% off at READY at fast devices, and is within 2% by 100 us. The rows of wakeup_discharged bias
their cell from EN, so that it recharges its own double layer through Rct during the bias wait, and they do
not show this case. A branch that relaxes with the cell makes the recharge half as long again, winds the
integrator past its settled level, and leaves IOUT 2% low near 100 us at fast devices and 1.98 V. The row
wakeup_time_crossings runs the same wake-up at the twelve crossings of supply and temperature
(doc/notes/furlet_ctrl.rst, Wake-up tail after a relaxed-cell recharge).

The control amplifier is not the Miller-compensated two-stage amplifier that the specification names.
That form drives CE as a voltage, and was built first: it gave 24.8 degrees at 10 nA and 10 nF, because a
voltage-driven CE forms a divider with WE, which the sense device holds only softly (about 1 Mohm at
10 nA). Driving CE as a current removed the divider (56.0 degrees or more over the Randles grid), but left
the double layer as the loop's only compensation, so a resistor dummy cell made the loop oscillate. A
branch of 51 pF in series with 5 kohm from CE to WE, inside furlet_ctrl, now compensates the control loop
with any cell. It closes from the class-A output to the amplifier's WE input through the pins, and is not
a Miller capacitor around an internal stage. doc/datasheet.rst gives the margins with the Randles cell and
with resistor dummy cells, and the recipe for a chip-level operating point.

## Commands

The project needs `signoff`, the sign-off command installed on every machine, besides ngspice, xschem, Magic,
Netgen, KLayout, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python with numpy, scipy and matplotlib (requirements.txt,
installed by `make deps`). The last line of `signoff` is the verdict, and only `SIGNOFF PASS` is signed off.
While rows stand in signoff/pending, a clean run ends in `SIGNOFF OPEN`.

```
make sim BENCH=reading CORNER=tt     # builds everything from source, then takes a reading at typical
make test                            # pytest tests of the measurement code and the model
```

`make signoff` runs `signoff run` on each configuration in signoff/ (furlet.toml for the macro's rows, the
model, the sequencer's testbench and its flow, furlet_core.toml for the drawn core's DRC, LVS, own row and
planted faults), and `.ci/run` does what a landing needs: build, print signoff/pending, sign off, and test.
`make sim` takes any bench of signoff/furlet.toml and any corner. Outside CI:

| Target | Does |
|---|---|
| `make layout`, `make layout-plot` | draws the core into build/layout/furlet_core.gds, and doc/furlet_core_layout.png from it |
| `make sequencer` | the sequencer's testbench and reset test in Icarus, as its bench runs them |
| `make flow`, `make flow-plot` | the sequencer through the stock OpenROAD flow in build/flow, and doc/furlet_seq_layout.png |
| `make model-records` | the model's records at 0, 27 and 70 C (transfer error, wake-up against Cdl, noise spectrum) and their plots |
| `make datasheet-plots` | the datasheet's curves in doc/, from the runs of the last `make signoff` |
| `make crossings` | each block's shortest deck at the crossings of the ranges, a table for doc/notes/crossings.rst |

## Operation

EN rising asserts BIAS_EN at the next clock, which starts the reference. After 8(DELAY+1) clocks (codes below 2
count as 2, so 24 clocks at least) CE_EN releases the counter electrode to the control loop, and READY follows
CE_EN after a fixed 64 clocks. With the default DELAY = 2 and CLK at 1 MHz, CE_EN comes 25 us after EN and READY
89 us after EN (89.0 us in the reading bench, and 84.7 us in the supply bench, whose clock runs 5% fast). EN or
RST_N low clears all three at once. EN must change after CLK rises and settle before CLK falls, because CLK
enters through a gate held by EN. The 100 us wake-up holds for
DELAY codes 0 to 2 over the 5% clock tolerance. RST_N must be released while EN is low, and CLK edges must be
1.5 ns or faster (20 to 80%). At 10 nA the reading is not yet settled at READY (doc/datasheet.rst).

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.62 to 1.98 V |
| VCCD | supply | sequencer supply, equal to VDD |
| VREF | in | WE level, 1.0 V |
| VSET | in | sets the cell potential VREF - VSET (0.5 V in every bench) |
| WE | analog | sourced by the sense device |
| RE | in | reference electrode, a MOS gate |
| CE | analog | counter electrode, class-A sink |
| IOUT | out | current copy into a node held at 0.3 to 0.9 V |
| CLK | in | 1 MHz within 5% |
| RST_N | in | asynchronous reset, active low |
| EN | in | reading request, changes while CLK is high |
| DELAY[2:0] | in | bias wait code |
| READY | out | reading valid |

## Layout of the tree

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells with their symbols, drawn by hand |
| spice/ | furlet_core and the analog top furlet |
| layout/ | the Magic script that draws furlet_core, and the script of its picture |
| rtl/, flow/ | the sequencer, its Yosys mapping for transistor-level benches, and its OpenROAD flow (flow/orfs) |
| model/ | the system model, its bench and its records |
| benches/ | one ngspice deck a row, the bench cell, post scripts, the model's decks (benches/model), the sequencer's Icarus benches (benches/sequencer) and block decks (benches/blocks) |
| gmid/ | the gm/ID sweep and look-up that the sizing comments quote |
| scripts/ | block runner, crossings runner, sequencer netlister and bench runner, and the datasheet's plot scripts (scripts/plots) |
| signoff/ | the configurations, the copy of the locked limits, and pending |
| doc/ | datasheet, design review table and design notes with each failure met |
| tests/ | pytest tests, with tests/cases and tests/faults |
