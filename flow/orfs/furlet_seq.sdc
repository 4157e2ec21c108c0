# Furlet sequencer constraints, in ns and pF

# 1 MHz clock, timed 5% fast
create_clock -name clk -period 952.4 -waveform {0 476.2} [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# 20 to 80% of the benches' 5 ns CLK edge. That is past the 1.5 ns that the kit's tables reach at
# port_gate/A, so the delay of port_gate is extrapolated and shows as a max_transition violation.
set_input_transition 3 [get_ports CLK]

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RST_N EN DELAY[*]}]
set_load 0.02 [all_outputs]

# EN moves while CLK is high at the pin, because it gates CLK at port_gate (or2b) ahead of every
# other cell. The minimum is the earliest move after the rising edge in every bench, and the gating
# hold check at port_gate holds EN to it.
set_input_delay -clock clk -min 25 [get_ports EN]
# The maximum is the latest move in every bench. EN must settle before CLK falls, 476.2 ns after
# the rising edge, which the gating setup check at port_gate holds to.
set_input_delay -clock clk -max 30 [get_ports EN]
# The inferred gating hold check at port_gate is taken against the rising edge a period before the
# one that launches EN, which would pass an EN that moves just ahead of CLK. Moving it one period
# later checks that EN moves after the same rising edge at the pin.
set_multicycle_path -hold -1 -through [get_pins port_gate/B_N]

# DELAY is static while EN is high, so it has settled by the time EN rises and is timed like EN's
# latest move. It changes only while EN is low, when CLK is held high at port_gate and every flop is
# cleared, so no hold check applies.
set_input_delay -clock clk 30 [get_ports {DELAY[*]}]
set_false_path -hold -from [get_ports {DELAY[*]}]

# RST_N comes from the chip with no relation to CLK, so its release has no edge to meet and no hold
# check. It is bounded at 10 ns to every clear pin instead, which keeps the reset net short.
set_input_delay -clock clk 0 [get_ports RST_N]
set_max_delay -ignore_clock_latency 10 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# BIAS_EN, CE_EN and READY drive analog switches, which capture on no clock, so the outputs carry
# load and no output delay.

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
