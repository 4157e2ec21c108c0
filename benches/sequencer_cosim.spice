* Wake-up sequencer RTL in Icarus, through d_cosim, with the chip's clock and controls

* Thresholds sit at half the sequencer supply (VCCD unless the instance gives supply), and in_low equals
* in_high so that no edge passes through X.
* The outputs leave through 1 kohm, about a small standard cell's drive.
.subckt furlet_seq_cosim CLK RST_N EN DELAY2 DELAY1 DELAY0 BIAS_EN CE_EN READY supply={vccd}
aread [CLK RST_N EN DELAY2 DELAY1 DELAY0] [clk_d rst_d en_d delay2_d delay1_d delay0_d] seq_in
aseq [clk_d rst_d en_d delay2_d delay1_d delay0_d] [bias_d ce_d ready_d] seq_rtl
adrive [bias_d ce_d ready_d] [bias_a ce_a ready_a] seq_out
rbias bias_a BIAS_EN 1k
rce ce_a CE_EN 1k
rready ready_a READY 1k
.model seq_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=100p fall_delay=100p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/furlet_seq.vvp"] delay=100p
.model seq_out dac_bridge out_low=0 out_high={supply} t_rise=1n t_fall=1n
.ends furlet_seq_cosim
