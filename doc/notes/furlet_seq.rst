furlet_seq design notes
=======================

The sequencer is one SystemVerilog module (rtl/furlet_seq.sv) on sky130_fd_sc_hd, supplied from VCCD.
CLK enters through an or2b (port_gate) that EN low holds high, and a dlclkp (count_gate) stops the
counter's clock once READY is up. Both are instantiated kit cells, so synthesis cannot move the gating
behind another cell. The counter and the three outputs clear on RST_N AND enabled, where enabled is a
falling-edge flop that EN low clears at once and the first falling clock edge with EN high sets.

Two benches judge it. The self-checking testbench (benches/sequencer/check.sv) runs the RTL against a
cycle-level model (benches/sequencer/model.sv) for every DELAY code at both ends of the clock
tolerance, with EN dropped in mid-count and RST_N pulsed. The reset test (benches/sequencer/reset.sv)
counts unknown outputs after reset on the RTL and on the Yosys-mapped netlist. scripts/sequencer_bench.py
runs both in Icarus. The stock OpenROAD flow (flow/orfs, run by flow/run_flow.sh) places and routes it
and times the routed block at the slow and fast Liberty corners with a 5% derate.

Failures met on the way
-----------------------

Unknown outputs after a reset with EN low
   The clear was RST_N AND EN, written as one signal. With EN low the clear is already low, so a RST_N
   pulse gives the flops no edge, and Icarus left every output unknown after reset (1914 unknown
   samples on the RTL in the reset test). The mapped netlist showed a second case: at the first wake-up
   EN released the clear while the clock gate's latch was still unknown, and the kit's flop model then
   gave unknown outputs (3666 samples). The clear is now RST_N AND enabled, as above. enabled is unknown
   in simulation until the first wake-up, so RST_N always reaches the flops as an edge, and the clear is
   released half a period before the first counting edge. It costs one dfrtn_1. The supply bench at
   ff_hot gave 6.06 nA in power-down with it against 6.10 nA without (signoff sim of copies of the bench
   on the two mapped netlists, core extracted).

Port gate left without supplies
   port_gate is marked dont_touch so that the flow neither resizes nor buffers it. The flow's power
   grid step skips dont_touch instances in its global connection, and the first routed block had the
   gate's VPWR and VGND open. The mark is now lifted for the grid step alone (flow/orfs/release_gates.tcl)
   and set again after it, and the timing session fails when either kit cell is missing, resized or
   unsupplied.

Clock gate cannot be dont_touch
   The clock tree step must connect a buffer to count_gate's CLK pin, and stops with an error on a
   dont_touch instance. count_gate keeps its size because the flow may not use dlclkp_2 and dlclkp_4.

Gating hold check one period early
   OpenSTA infers a clock-gating check for EN at port_gate, but takes its hold check against the rising
   edge a period before the one that launches EN, so an EN that moves just ahead of CLK would pass. A
   multicycle exception of -1 on the hold check through port_gate/B_N moves it to the launching edge,
   where it holds with 25 ns of margin.

Open at the chip boundary
-------------------------

The benches drive CLK with 5 ns edges, 3 ns from 20 to 80%, past the 1.5 ns that the library's tables
reach at port_gate's input, and RST_N enters the clear without a synchroniser. Neither is changed in the
logic. The datasheet asks for CLK edges of 1.5 ns or faster and for RST_N to be released while EN is low
(design review, SF1 and SF2).
