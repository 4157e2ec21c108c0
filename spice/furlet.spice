* furlet: analog top of the potentiostat macro

.subckt furlet VDD VSS VREF VSET WE RE CE IOUT BIAS_EN CE_EN
xbias VDD VSS BIAS_EN IB_CTRL IB_REG IB_MIR furlet_bias
xctrl VDD VSS BIAS_EN CE_EN RE VSET WE VREF CE IB_CTRL WE furlet_ctrl
* the core senses WE on its own pin, joined to the WE pin here
xcore VDD VSS BIAS_EN VREF WE WE IOUT IB_REG IB_MIR furlet_core
.ends furlet
