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

Two runs of `.ci/run`, each on a fresh clone with an empty HOME on 2026-12-25, give the figures below (table.md and
values.csv in build/signoff/furlet/spec), at tt, ss_cold and ff_hot; the mismatch rows use 30 fixed-seed samples at
tt. The extracted column is from commit e20d674: the core (furlet_reg and furlet_mirror) as extracted from its
layout by sign-off, the reference, the control amplifier and the sequencer from their schematics. It ended in
`SIGNOFF OPEN` for furlet.toml, with the 8 failing rows all on signoff/pending, and `SIGNOFF PASS` for
furlet_core.toml, passed the 28 pytest tests, and took 25.1 minutes on 8 cores. The schematic column is from commit
6c0af1e, every block from its schematic, before the core was drawn; that run took 32.7 minutes. Two things differ
besides the layout: the control amplifier's integrator had six capacitor units (36 pF) where it now has five
(30 pF), which moves the reading and step rows, and each run draws its own 30 mismatch samples from its own
netlist. To separate the two, `signoff sim` of the reading bench at ss_cold on the schematic of e20d674 gives
0.054% (reading) and 2.36 mV (cell_potential_step), against 0.074% and 2.56 mV on the extracted core.

| Row | Limit | Schematic, 6c0af1e | Extracted core, e20d674 | Where (extracted) | Bench | Status |
|---|---|---|---|---|---|---|
| reading_tt | at most 3% | 0.12% | 0.0053% | tt | reading | met |
| reading | at most 3% | 0.22% (ss_cold) | 0.081% | ff_hot | reading | met |
| cell_potential_step (own row) | at most 3 mV | 2.81 mV (ss_cold) | 2.56 mV | ss_cold, end of the 1 uA step (least 1.90, ff_hot) | reading | met |
| transfer_error | at most 3% | 0.034% (ss_cold) | 0.127% | ff_hot, IOUT at 0.3 V | transfer | met |
| transfer_error_30n (stretch) | at most 2% | 0.034% (ss_cold) | 0.127% | ff_hot, IOUT at 0.3 V | transfer | met |
| cell_potential_error | within 10 mV, 3 sigma | 6.43 mV | 3.91 mV | tt | mismatch | met |
| gain_error | within 4%, 3 sigma | 1.93% | 1.61% | tt | mismatch | met |
| wakeup_time | at most 100 us | 76.1 us (ss_cold) | 79.8 us | ss_cold (67.2 at ff_hot) | wakeup | met |
| ready_error (own row) | at most 2% | 0.41% (ss_cold) | 0.49% | ff_hot | wakeup | met |
| wakeup_discharged_time (own row) | at most 100 us | 74.5 us (ss_cold) | 80.5 us | ss_cold, pins from VDD | wakeup_discharged | met |
| wakeup_discharged_ready (own row) | at most 2% | 0.65% (ss_cold) | 0.48% | ff_hot, pins from 0 V | wakeup_discharged | met |
| phase_margin_control | at least 45 deg | 55.4 deg (ff_hot, 100 pF, 1 uA) | 56.0 deg | ff_hot, 100 pF, 1 uA (63 points) | loop | met |
| phase_margin_regulation | at least 45 deg | 58.2 deg (ff_hot, 100 pF, 1 uA) | 54.5 deg | ff_hot, 100 pF, 1 uA (63 points) | loop | met |
| reference_startup | at most 20 us | 6.79 us (ss_cold) | 6.78 us | ss_cold | startup | met |
| restart_cell_potential (own row) | at most 3 mV | 0.54 mV (ff_hot) | 0.43 mV | ff_hot | startup | met |
| restart_output (own row) | at most 3% | 0.0032% (ss_cold) | 0.0039% | ss_cold | startup | met |
| collapse_recovery (own row) | at most 3 mV | 0.79 mV (ss_cold) | 0.94 mV | ss_cold | collapse | met |
| active_current | at most 6 uA | 5.00 uA | 5.01 uA | tt | supply | met |
| powerdown_current | at most 50 nA | 4.04 nA | 4.40 nA | ff_hot | supply | met |
| output_noise (stretch) | at most 20 pA | 25.2 pA (ss_cold) | 25.1 pA | ss_cold (least 24.6, ff_hot) | noise | **open** |
| model_agreement | at most 0.5 pp | | | | model | not built |
| sequencer_bench, sequencer_reset | no failure | | | | sequencer | not built |
| flow_routing, flow setup and hold | no violation, slack 0 or more | | | | flow | not built |

The two power-down figures are read at different times: 39 to 99 us after EN falls in the first run and 40 to 60 us
after in the second, where the supplies' tail has not quite ended (1.73 nA at tt in the second run, against 1.49 nA
over 39 to 99 us in a `signoff sim` of the earlier timing on the extracted core). The regulation margin at ff_hot,
100 pF and 1 uA is 54.4 degrees on the extracted core with either integrator (54.42 with six units, in a .ci/run of
fd55977 that was stopped after 40 minutes), against 58.2 on the schematic, so the drawn core costs it about 3.8
degrees; its wiring adds about 1 pF on WE. Sign-off notes that the
mismatch, loop and noise benches reach their operating points through ngspice's transient fallback; each of them
checks that it landed in the working state (cell potential, WE current, supply current) and fails otherwise.

The drawn core alone (signoff/furlet_core.toml, same run): no DRC error, an LVS match, a transfer error of at most
0.160% (ff_hot, IOUT at 0.3 V) on its extracted netlist, and both planted layout faults caught by LVS; the block is
200.8 by 191 um (38354 um^2).

Both loops hold their margin because the control amplifier's first stage has a common-mode gain of set, positive
sign (about 4%). With CE driven as a current and WE sourced by the sense device, the cell floats between two current
sources, and a first stage whose common-mode gain could go negative made both loops fail and let 4 of 30
mismatch samples latch. doc/notes/furlet_top.rst and doc/notes/furlet_ctrl.rst record both attempts, and
doc/notes/crossings.rst the block decks at the crossings of the ranges. signoff/pending lists every open item with
its reason.

## Commands

The project needs `signoff`, the sign-off command installed on every machine, besides ngspice, xschem, Magic,
Netgen, KLayout, Yosys with read_slang, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows stand in signoff/pending, a clean run ends in `SIGNOFF OPEN`.

```
make sim BENCH=reading CORNER=tt     # builds everything from source, then takes a reading at typical
make test                            # pytest tests of the measurement code
```

`make signoff` runs `signoff run` on each configuration in signoff/ (furlet.toml for the macro's rows,
furlet_core.toml for the drawn core's DRC, LVS, own row and planted faults), and `.ci/run` does what a landing needs:
build, print signoff/pending, sign off, and test. `make layout` draws the core into build/layout/furlet_core.gds,
and `make layout-plot` redraws doc/furlet_core_layout.png from it. `make sim` takes any bench of signoff/furlet.toml and any corner.
`make crossings` runs each block's shortest deck at the crossings of the ranges, outside CI, and prints a table for
doc/notes/crossings.rst.

## Operation

EN rising asserts BIAS_EN at the next clock, which starts the reference. After 8(DELAY+1) clocks (codes below 2
count as 2, so 24 clocks at least) CE_EN releases the counter electrode to the control loop, and READY follows
CE_EN after a fixed 64 clocks. With the default DELAY = 2 and CLK at 1 MHz, CE_EN comes 25 us after EN and READY
89 us after EN (89.0 us in the reading bench, and 84.7 us in the supply bench, whose clock runs 5% fast). EN or
RST_N low clears all three at once. EN must change after CLK rises and settle before CLK falls, because CLK
enters through a gate held by EN. The 100 us wake-up holds for
DELAY codes 0 to 2 over the 5% clock tolerance.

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
| rtl/, flow/ | the sequencer and its Yosys mapping for transistor-level benches |
| benches/ | one ngspice deck a row, the bench cell, post scripts and block decks (benches/blocks) |
| gmid/ | the gm/ID sweep and look-up that the sizing comments quote |
| scripts/ | block runner, crossings runner and sequencer netlister |
| signoff/ | the configurations, the copy of the locked limits, and pending |
| doc/ | design review table and design notes with each failure met |
| tests/ | pytest tests, with tests/cases and tests/faults |
