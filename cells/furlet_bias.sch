v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1400 -820 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -1400 -780 0 0 {name=p4 lab=IB_CTRL}
C {devices/iopin.sym} -1400 -740 0 0 {name=p5 lab=IB_REG}
C {devices/iopin.sym} -1400 -700 0 0 {name=p6 lab=IB_MIR}
T {furlet_bias: beta-multiplier reference, K = 4, with three 100 nA sinks, typed out by cells/type_bias.py} -1400 -1000 0 0 0.4 0.4 {}
T {core} -900 -830 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -700 0 0 {name=MP2
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -780 -730 -780 -750 {lab=VDD}
C {devices/lab_pin.sym} -780 -750 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -780 -670 -780 -650 {lab=VGP}
C {devices/lab_pin.sym} -780 -650 0 1 {name=l2 sig_type=std_logic lab=VGP}
N -820 -700 -840 -700 {lab=VGP}
C {devices/lab_pin.sym} -840 -700 0 0 {name=l3 sig_type=std_logic lab=VGP}
N -780 -700 -760 -700 {lab=VDD}
C {devices/lab_pin.sym} -760 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {25 nA/um, gm/ID 17 at L 4, pfet tt;
gain 1900 hides the VSD spread} -860 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -700 0 0 {name=MP1
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -480 -730 -480 -750 {lab=VDD}
C {devices/lab_pin.sym} -480 -750 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -480 -670 -480 -650 {lab=VGN}
C {devices/lab_pin.sym} -480 -650 0 1 {name=l6 sig_type=std_logic lab=VGN}
N -520 -700 -540 -700 {lab=VGP}
C {devices/lab_pin.sym} -540 -700 0 0 {name=l7 sig_type=std_logic lab=VGP}
N -480 -700 -460 -700 {lab=VDD}
C {devices/lab_pin.sym} -460 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matches MP2} -560 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -450 0 0 {name=MC2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -780 -480 -780 -500 {lab=VGP}
C {devices/lab_pin.sym} -780 -500 0 1 {name=l9 sig_type=std_logic lab=VGP}
N -780 -420 -780 -400 {lab=N2}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l10 sig_type=std_logic lab=N2}
N -820 -450 -840 -450 {lab=VCASN}
C {devices/lab_pin.sym} -840 -450 0 0 {name=l11 sig_type=std_logic lab=VCASN}
N -780 -450 -760 -450 {lab=VSS}
C {devices/lab_pin.sym} -760 -450 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {25 nA/um, gm/ID 24 at L 1, nfet tt} -860 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -450 0 0 {name=MC1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -480 -480 -480 -500 {lab=VGN}
C {devices/lab_pin.sym} -480 -500 0 1 {name=l13 sig_type=std_logic lab=VGN}
N -480 -420 -480 -400 {lab=N1}
C {devices/lab_pin.sym} -480 -400 0 1 {name=l14 sig_type=std_logic lab=N1}
N -520 -450 -540 -450 {lab=VCASN}
C {devices/lab_pin.sym} -540 -450 0 0 {name=l15 sig_type=std_logic lab=VCASN}
N -480 -450 -460 -450 {lab=VSS}
C {devices/lab_pin.sym} -460 -450 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches MC2; diode taken at its drain} -560 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MN1
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -480 -230 -480 -250 {lab=N1}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l17 sig_type=std_logic lab=N1}
N -480 -170 -480 -150 {lab=VSS}
C {devices/lab_pin.sym} -480 -150 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -520 -200 -540 -200 {lab=VGN}
C {devices/lab_pin.sym} -540 -200 0 0 {name=l19 sig_type=std_logic lab=VGN}
N -480 -200 -460 -200 {lab=VSS}
C {devices/lab_pin.sym} -460 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit: 12.5 nA/um, gm/ID 24 at L 4, nfet tt} -560 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=MN2A
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -1080 -230 -1080 -250 {lab=N2}
C {devices/lab_pin.sym} -1080 -250 0 1 {name=l21 sig_type=std_logic lab=N2}
N -1080 -170 -1080 -150 {lab=NR}
C {devices/lab_pin.sym} -1080 -150 0 1 {name=l22 sig_type=std_logic lab=NR}
N -1120 -200 -1140 -200 {lab=VGN}
C {devices/lab_pin.sym} -1140 -200 0 0 {name=l23 sig_type=std_logic lab=VGN}
N -1080 -200 -1060 -200 {lab=VSS}
C {devices/lab_pin.sym} -1060 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {K = 4 units of MN1} -1160 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -950 -50 0 0 {name=MN2B
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -930 -80 -930 -100 {lab=N2}
C {devices/lab_pin.sym} -930 -100 0 1 {name=l25 sig_type=std_logic lab=N2}
N -930 -20 -930 0 {lab=NR}
C {devices/lab_pin.sym} -930 0 0 1 {name=l26 sig_type=std_logic lab=NR}
N -970 -50 -990 -50 {lab=VGN}
C {devices/lab_pin.sym} -990 -50 0 0 {name=l27 sig_type=std_logic lab=VGN}
N -930 -50 -910 -50 {lab=VSS}
C {devices/lab_pin.sym} -910 -50 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit} -1010 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -200 0 0 {name=MN2C
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -780 -230 -780 -250 {lab=N2}
C {devices/lab_pin.sym} -780 -250 0 1 {name=l29 sig_type=std_logic lab=N2}
N -780 -170 -780 -150 {lab=NR}
C {devices/lab_pin.sym} -780 -150 0 1 {name=l30 sig_type=std_logic lab=NR}
N -820 -200 -840 -200 {lab=VGN}
C {devices/lab_pin.sym} -840 -200 0 0 {name=l31 sig_type=std_logic lab=VGN}
N -780 -200 -760 -200 {lab=VSS}
C {devices/lab_pin.sym} -760 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit} -860 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -650 -50 0 0 {name=MN2D
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -630 -80 -630 -100 {lab=N2}
C {devices/lab_pin.sym} -630 -100 0 1 {name=l33 sig_type=std_logic lab=N2}
N -630 -20 -630 0 {lab=NR}
C {devices/lab_pin.sym} -630 0 0 1 {name=l34 sig_type=std_logic lab=NR}
N -670 -50 -690 -50 {lab=VGN}
C {devices/lab_pin.sym} -690 -50 0 0 {name=l35 sig_type=std_logic lab=VGN}
N -630 -50 -610 -50 {lab=VSS}
C {devices/lab_pin.sym} -610 -50 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {unit} -710 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1100 200 0 0 {name=R1
L=111
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -1100 170 -1100 150 {lab=NR}
C {devices/lab_pin.sym} -1100 150 0 1 {name=l37 sig_type=std_logic lab=NR}
N -1100 230 -1100 250 {lab=R1}
C {devices/lab_pin.sym} -1100 250 0 1 {name=l38 sig_type=std_logic lab=R1}
N -1120 200 -1140 200 {lab=VSS}
C {devices/lab_pin.sym} -1140 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {4 x 111 um, 445 kohm:
n UT ln 4 / R = 100 nA at tt} -1160 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -950 200 0 0 {name=R2
L=111
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -950 170 -950 150 {lab=R1}
C {devices/lab_pin.sym} -950 150 0 1 {name=l40 sig_type=std_logic lab=R1}
N -950 230 -950 250 {lab=R2}
C {devices/lab_pin.sym} -950 250 0 1 {name=l41 sig_type=std_logic lab=R2}
N -970 200 -990 200 {lab=VSS}
C {devices/lab_pin.sym} -990 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {segment} -1010 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -800 200 0 0 {name=R3
L=111
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -800 170 -800 150 {lab=R2}
C {devices/lab_pin.sym} -800 150 0 1 {name=l43 sig_type=std_logic lab=R2}
N -800 230 -800 250 {lab=R3}
C {devices/lab_pin.sym} -800 250 0 1 {name=l44 sig_type=std_logic lab=R3}
N -820 200 -840 200 {lab=VSS}
C {devices/lab_pin.sym} -840 200 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {segment} -860 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -650 200 0 0 {name=R4
L=111
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -650 170 -650 150 {lab=R3}
C {devices/lab_pin.sym} -650 150 0 1 {name=l46 sig_type=std_logic lab=R3}
N -650 230 -650 250 {lab=VSS}
C {devices/lab_pin.sym} -650 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
N -670 200 -690 200 {lab=VSS}
C {devices/lab_pin.sym} -690 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {segment} -710 260 0 0 0.25 0.25 {}
T {cascode bias} -200 -830 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -700 0 0 {name=MPB
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -80 -730 -80 -750 {lab=VDD}
C {devices/lab_pin.sym} -80 -750 0 1 {name=l49 sig_type=std_logic lab=VDD}
N -80 -670 -80 -650 {lab=VCASN}
C {devices/lab_pin.sym} -80 -650 0 1 {name=l50 sig_type=std_logic lab=VCASN}
N -120 -700 -140 -700 {lab=VGP}
C {devices/lab_pin.sym} -140 -700 0 0 {name=l51 sig_type=std_logic lab=VGP}
N -80 -700 -60 -700 {lab=VDD}
C {devices/lab_pin.sym} -60 -700 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {half of MP1: 74 nA, gm/ID 16.5 at L 4} -160 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -450 0 0 {name=MB
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -80 -480 -80 -500 {lab=VCASN}
C {devices/lab_pin.sym} -80 -500 0 1 {name=l53 sig_type=std_logic lab=VCASN}
N -80 -420 -80 -400 {lab=VSS}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l54 sig_type=std_logic lab=VSS}
N -120 -450 -140 -450 {lab=VCASN}
C {devices/lab_pin.sym} -140 -450 0 0 {name=l55 sig_type=std_logic lab=VCASN}
N -80 -450 -60 -450 {lab=VSS}
C {devices/lab_pin.sym} -60 -450 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {176 nA/um, gm/ID 16 at L 8, nfet tt;
sets 0.13 V on MN1 and the copies} -160 -390 0 0 0.25 0.25 {}
T {output copies} 200 -830 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=MOC1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -480 320 -500 {lab=IB_CTRL}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l57 sig_type=std_logic lab=IB_CTRL}
N 320 -420 320 -400 {lab=D1}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l58 sig_type=std_logic lab=D1}
N 280 -450 260 -450 {lab=VCASN}
C {devices/lab_pin.sym} 260 -450 0 0 {name=l59 sig_type=std_logic lab=VCASN}
N 320 -450 340 -450 {lab=VSS}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as MC1; copy holds from 0.11 V} 240 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MO1
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -230 320 -250 {lab=D1}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l61 sig_type=std_logic lab=D1}
N 320 -170 320 -150 {lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 280 -200 260 -200 {lab=VGN}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l63 sig_type=std_logic lab=VGN}
N 320 -200 340 -200 {lab=VSS}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {copy of MN1, 32 um2 for matching} 240 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MOC2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -480 620 -500 {lab=IB_REG}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l65 sig_type=std_logic lab=IB_REG}
N 620 -420 620 -400 {lab=D2}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l66 sig_type=std_logic lab=D2}
N 580 -450 560 -450 {lab=VCASN}
C {devices/lab_pin.sym} 560 -450 0 0 {name=l67 sig_type=std_logic lab=VCASN}
N 620 -450 640 -450 {lab=VSS}
C {devices/lab_pin.sym} 640 -450 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as MC1} 540 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MO2
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -230 620 -250 {lab=D2}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l69 sig_type=std_logic lab=D2}
N 620 -170 620 -150 {lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 580 -200 560 -200 {lab=VGN}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l71 sig_type=std_logic lab=VGN}
N 620 -200 640 -200 {lab=VSS}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {copy of MN1} 540 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=MOC3
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 -480 920 -500 {lab=IB_MIR}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l73 sig_type=std_logic lab=IB_MIR}
N 920 -420 920 -400 {lab=D3}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l74 sig_type=std_logic lab=D3}
N 880 -450 860 -450 {lab=VCASN}
C {devices/lab_pin.sym} 860 -450 0 0 {name=l75 sig_type=std_logic lab=VCASN}
N 920 -450 940 -450 {lab=VSS}
C {devices/lab_pin.sym} 940 -450 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as MC1} 840 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MO3
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 -230 920 -250 {lab=D3}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l77 sig_type=std_logic lab=D3}
N 920 -170 920 -150 {lab=VSS}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 880 -200 860 -200 {lab=VGN}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l79 sig_type=std_logic lab=VGN}
N 920 -200 940 -200 {lab=VSS}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {copy of MN1} 840 -140 0 0 0.25 0.25 {}
T {power-down} -900 380 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 700 0 0 {name=MNE
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -780 670 -780 650 {lab=ENB}
C {devices/lab_pin.sym} -780 650 0 1 {name=l81 sig_type=std_logic lab=ENB}
N -780 730 -780 750 {lab=VSS}
C {devices/lab_pin.sym} -780 750 0 1 {name=l82 sig_type=std_logic lab=VSS}
N -820 700 -840 700 {lab=EN}
C {devices/lab_pin.sym} -840 700 0 0 {name=l83 sig_type=std_logic lab=EN}
N -780 700 -760 700 {lab=VSS}
C {devices/lab_pin.sym} -760 700 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {EN inverter, L 0.5 against leakage} -860 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 500 0 0 {name=MPE
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -780 470 -780 450 {lab=VDD}
C {devices/lab_pin.sym} -780 450 0 1 {name=l85 sig_type=std_logic lab=VDD}
N -780 530 -780 550 {lab=ENB}
C {devices/lab_pin.sym} -780 550 0 1 {name=l86 sig_type=std_logic lab=ENB}
N -820 500 -840 500 {lab=EN}
C {devices/lab_pin.sym} -840 500 0 0 {name=l87 sig_type=std_logic lab=EN}
N -780 500 -760 500 {lab=VDD}
C {devices/lab_pin.sym} -760 500 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {with MNE} -860 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 500 0 0 {name=MPD
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -480 470 -480 450 {lab=VDD}
C {devices/lab_pin.sym} -480 450 0 1 {name=l89 sig_type=std_logic lab=VDD}
N -480 530 -480 550 {lab=VGP}
C {devices/lab_pin.sym} -480 550 0 1 {name=l90 sig_type=std_logic lab=VGP}
N -520 500 -540 500 {lab=EN}
C {devices/lab_pin.sym} -540 500 0 0 {name=l91 sig_type=std_logic lab=EN}
N -480 500 -460 500 {lab=VDD}
C {devices/lab_pin.sym} -460 500 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {PMOS gates to VDD when off} -560 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 700 0 0 {name=MND1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -480 670 -480 650 {lab=VGN}
C {devices/lab_pin.sym} -480 650 0 1 {name=l93 sig_type=std_logic lab=VGN}
N -480 730 -480 750 {lab=VSS}
C {devices/lab_pin.sym} -480 750 0 1 {name=l94 sig_type=std_logic lab=VSS}
N -520 700 -540 700 {lab=ENB}
C {devices/lab_pin.sym} -540 700 0 0 {name=l95 sig_type=std_logic lab=ENB}
N -480 700 -460 700 {lab=VSS}
C {devices/lab_pin.sym} -460 700 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {NMOS gates to VSS when off} -560 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=MND2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 670 -180 650 {lab=VCASN}
C {devices/lab_pin.sym} -180 650 0 1 {name=l97 sig_type=std_logic lab=VCASN}
N -180 730 -180 750 {lab=VSS}
C {devices/lab_pin.sym} -180 750 0 1 {name=l98 sig_type=std_logic lab=VSS}
N -220 700 -240 700 {lab=ENB}
C {devices/lab_pin.sym} -240 700 0 0 {name=l99 sig_type=std_logic lab=ENB}
N -180 700 -160 700 {lab=VSS}
C {devices/lab_pin.sym} -160 700 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {cascodes off, outputs open} -260 760 0 0 0.25 0.25 {}
T {start-up} 100 380 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MPX
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 470 220 450 {lab=VDD}
C {devices/lab_pin.sym} 220 450 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 220 530 220 550 {lab=X}
C {devices/lab_pin.sym} 220 550 0 1 {name=l102 sig_type=std_logic lab=X}
N 180 500 160 500 {lab=EN}
C {devices/lab_pin.sym} 160 500 0 0 {name=l103 sig_type=std_logic lab=EN}
N 220 500 240 500 {lab=VDD}
C {devices/lab_pin.sym} 240 500 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {sets X while EN is low} 140 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPK
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 270 520 250 {lab=VDD}
C {devices/lab_pin.sym} 520 250 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 520 330 520 350 {lab=K}
C {devices/lab_pin.sym} 520 350 0 1 {name=l106 sig_type=std_logic lab=K}
N 480 300 460 300 {lab=VGP}
C {devices/lab_pin.sym} 460 300 0 0 {name=l107 sig_type=std_logic lab=VGP}
N 520 300 540 300 {lab=VDD}
C {devices/lab_pin.sym} 540 300 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {keeper limited by VGP to 16 to 22 nA
(simulated, L 16 is past the tables)} 440 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MPH
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 470 520 450 {lab=K}
C {devices/lab_pin.sym} 520 450 0 1 {name=l109 sig_type=std_logic lab=K}
N 520 530 520 550 {lab=X}
C {devices/lab_pin.sym} 520 550 0 1 {name=l110 sig_type=std_logic lab=X}
N 480 500 460 500 {lab=XB}
C {devices/lab_pin.sym} 460 500 0 0 {name=l111 sig_type=std_logic lab=XB}
N 520 500 540 500 {lab=VDD}
C {devices/lab_pin.sym} 540 500 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {keeper switch} 440 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MS3
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 670 520 650 {lab=X}
C {devices/lab_pin.sym} 520 650 0 1 {name=l113 sig_type=std_logic lab=X}
N 520 730 520 750 {lab=VSS}
C {devices/lab_pin.sym} 520 750 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 480 700 460 700 {lab=VGN}
C {devices/lab_pin.sym} 460 700 0 0 {name=l115 sig_type=std_logic lab=VGN}
N 520 700 540 700 {lab=VSS}
C {devices/lab_pin.sym} 540 700 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {8 times MN1 W/L: at the operating point
it sinks over 5 times the keeper current} 440 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MPI
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 470 820 450 {lab=VDD}
C {devices/lab_pin.sym} 820 450 0 1 {name=l117 sig_type=std_logic lab=VDD}
N 820 530 820 550 {lab=XB}
C {devices/lab_pin.sym} 820 550 0 1 {name=l118 sig_type=std_logic lab=XB}
N 780 500 760 500 {lab=X}
C {devices/lab_pin.sym} 760 500 0 0 {name=l119 sig_type=std_logic lab=X}
N 820 500 840 500 {lab=VDD}
C {devices/lab_pin.sym} 840 500 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {latch inverter} 740 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MNI
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 670 820 650 {lab=XB}
C {devices/lab_pin.sym} 820 650 0 1 {name=l121 sig_type=std_logic lab=XB}
N 820 730 820 750 {lab=VSS}
C {devices/lab_pin.sym} 820 750 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 780 700 760 700 {lab=X}
C {devices/lab_pin.sym} 760 700 0 0 {name=l123 sig_type=std_logic lab=X}
N 820 700 840 700 {lab=VSS}
C {devices/lab_pin.sym} 840 700 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {with MPI} 740 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MS1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 470 1120 450 {lab=VGP}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l125 sig_type=std_logic lab=VGP}
N 1120 530 1120 550 {lab=NS}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l126 sig_type=std_logic lab=NS}
N 1080 500 1060 500 {lab=X}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l127 sig_type=std_logic lab=X}
N 1120 500 1140 500 {lab=VSS}
C {devices/lab_pin.sym} 1140 500 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {pulls VGP down until X clears} 1040 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=MSE
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 720 1120 700 {lab=NS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l129 sig_type=std_logic lab=NS}
N 1120 780 1120 800 {lab=VSS}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l130 sig_type=std_logic lab=VSS}
N 1080 750 1060 750 {lab=EN}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l131 sig_type=std_logic lab=EN}
N 1120 750 1140 750 {lab=VSS}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {no kick while EN is low} 1040 810 0 0 0.25 0.25 {}
T {X is set in power-down and cleared by MS3 as soon as the reference runs. The latch then
holds MS1 off with no static current, so the start-up path draws only leakage.} 100 900 0 0 0.25 0.25 {}
T {wire load estimate} -900 1000 0 0 0.35 0.35 {}
C {devices/capa.sym} -800 1150 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N -800 1120 -800 1100 {lab=VGP}
C {devices/lab_pin.sym} -800 1100 0 1 {name=l133 sig_type=std_logic lab=VGP}
N -800 1180 -800 1200 {lab=VSS}
C {devices/lab_pin.sym} -800 1200 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -650 1150 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N -650 1120 -650 1100 {lab=VGN}
C {devices/lab_pin.sym} -650 1100 0 1 {name=l135 sig_type=std_logic lab=VGN}
N -650 1180 -650 1200 {lab=VSS}
C {devices/lab_pin.sym} -650 1200 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -500 1150 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N -500 1120 -500 1100 {lab=VCASN}
C {devices/lab_pin.sym} -500 1100 0 1 {name=l137 sig_type=std_logic lab=VCASN}
N -500 1180 -500 1200 {lab=VSS}
C {devices/lab_pin.sym} -500 1200 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -350 1150 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N -350 1120 -350 1100 {lab=N1}
C {devices/lab_pin.sym} -350 1100 0 1 {name=l139 sig_type=std_logic lab=N1}
N -350 1180 -350 1200 {lab=VSS}
C {devices/lab_pin.sym} -350 1200 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -200 1150 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N -200 1120 -200 1100 {lab=N2}
C {devices/lab_pin.sym} -200 1100 0 1 {name=l141 sig_type=std_logic lab=N2}
N -200 1180 -200 1200 {lab=VSS}
C {devices/lab_pin.sym} -200 1200 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -50 1150 0 0 {name=CW6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N -50 1120 -50 1100 {lab=NR}
C {devices/lab_pin.sym} -50 1100 0 1 {name=l143 sig_type=std_logic lab=NR}
N -50 1180 -50 1200 {lab=VSS}
C {devices/lab_pin.sym} -50 1200 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 100 1150 0 0 {name=CW7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 100 1120 100 1100 {lab=D1}
C {devices/lab_pin.sym} 100 1100 0 1 {name=l145 sig_type=std_logic lab=D1}
N 100 1180 100 1200 {lab=VSS}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 250 1150 0 0 {name=CW8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 250 1120 250 1100 {lab=D2}
C {devices/lab_pin.sym} 250 1100 0 1 {name=l147 sig_type=std_logic lab=D2}
N 250 1180 250 1200 {lab=VSS}
C {devices/lab_pin.sym} 250 1200 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 1150 0 0 {name=CW9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 400 1120 400 1100 {lab=D3}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l149 sig_type=std_logic lab=D3}
N 400 1180 400 1200 {lab=VSS}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 550 1150 0 0 {name=CW10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 550 1120 550 1100 {lab=X}
C {devices/lab_pin.sym} 550 1100 0 1 {name=l151 sig_type=std_logic lab=X}
N 550 1180 550 1200 {lab=VSS}
C {devices/lab_pin.sym} 550 1200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 1150 0 0 {name=CW11
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 700 1120 700 1100 {lab=K}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l153 sig_type=std_logic lab=K}
N 700 1180 700 1200 {lab=VSS}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 850 1150 0 0 {name=CW12
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N 850 1120 850 1100 {lab=ENB}
C {devices/lab_pin.sym} 850 1100 0 1 {name=l155 sig_type=std_logic lab=ENB}
N 850 1180 850 1200 {lab=VSS}
C {devices/lab_pin.sym} 850 1200 0 1 {name=l156 sig_type=std_logic lab=VSS}
