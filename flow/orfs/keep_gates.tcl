# Keep the port gate of CLK as written

# port_gate (or2b_1) must stay the first cell on CLK, so it is neither resized nor buffered around
if { [[ord::get_db_block] findInst port_gate] == "NULL" } {
  utl::error FLW 1 "port_gate is not in the netlist"
}
set_dont_touch [get_cells port_gate]
