# Map the sequencer onto sky130_fd_sc_hd for transistor-level benches
yosys -import
set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib -ignore_miss_func $liberty
read_slang rtl/furlet_seq.sv --top furlet_seq
hierarchy -check -top furlet_seq
synth -top furlet_seq -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *_0
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
stat -liberty $liberty
write_json $out/furlet_seq.json
write_verilog -noattr $out/furlet_seq.v
