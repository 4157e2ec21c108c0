# Let the grid's global connection reach the port gate

# global_connect skips dont_touch instances and would leave port_gate's supply pins open, so the
# mark is lifted for the grid step alone and keep_gates.tcl sets it again after it
unset_dont_touch [get_cells port_gate]
