* furlet_ctrl integrator parts as drawn: the four RZ segments with 25 fF for the gates and drains on x, and MC
* vc where the loop holds it at 100 nA, by corner supply (tt, ss_cold, ff_hot)
.param vc={vdd > 1.9 ? 0.80 : vdd < 1.7 ? 0.93 : 0.94}

* RZ1 to RZ4 with their far end at AC ground, driven at x
ix 0 x dc 0 ac 1
xrz1 x z1 0 sky130_fd_pr__res_high_po_0p35 L=810 mult=1 m=1
xrz2 z1 z2 0 sky130_fd_pr__res_high_po_0p35 L=810 mult=1 m=1
xrz3 z2 z3 0 sky130_fd_pr__res_high_po_0p35 L=810 mult=1 m=1
xrz4 z3 0 0 sky130_fd_pr__res_high_po_0p35 L=810 mult=1 m=1
cx x 0 25f

* MC, five units at the operating point of vc
vcap gate 0 dc {vc} ac 1
xmc 0 gate 0 0 sky130_fd_pr__nfet_01v8 W=40 L=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=5

.control
set num_threads=1
ac dec 100 1k 100meg
let zph = 180 / pi * cph(v(x))
meas ac r_low find vm(x) at=1k
let f_pole = 0
meas ac f_pole when zph=-45
if f_pole = 0
  echo "error: the x node never reaches -45 degrees"
end
let icap = imag(i(vcap))
meas ac i_cap find icap at=1k
let r_mohm = r_low / 1e6
let pole = 2 * pi * f_pole / 1e6
let c_pf = abs(i_cap) / (2 * pi * 1e3) * 1e12
let rc_us = r_low * c_pf * 1e-6
echo "r_mohm = $&r_mohm"
echo "x_pole_mrad = $&pole"
echo "c_pf = $&c_pf"
echo "rc_us = $&rc_us"
.endc
.end
