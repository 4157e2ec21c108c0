.subckt furlet_core VDD VSS EN VREF WE WE_SENSE IOUT IB_REG IB_MIR
xreg VDD VSS EN VREF WE_SENSE G IB_REG furlet_reg
xmirror VDD VSS EN G WE IOUT IB_MIR furlet_mirror
.ends furlet_core
