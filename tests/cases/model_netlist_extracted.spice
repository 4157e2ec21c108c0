.subckt furlet_core VDD VSS EN VREF WE WE_SENSE IOUT IB_REG IB_MIR
X0 xreg_vr xreg_vr VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X1 WE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 WE VSS 1.2f
.ends
.subckt furlet_ctrl VDD VSS EN CE_EN RE VSET WE VREF OUT IB
XMPRE bl RE tailp tailp sky130_fd_pr__pfet_01v8 l=2 w=35
.ends
