v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furlet_reg: folded-cascode regulation amplifier with a flat gain, typed out by cells/type_core.py} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 160 0 0 {name=p5 lab=WE}
C {opin.sym} -400 200 0 0 {name=p6 lab=G}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1
W=7
L=2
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
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=FA}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=WE}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {input, gm/ID 23 at L 2 nfet tt, 0.3 uA} 45 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MI2
W=7
L=2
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
C {lab_pin.sym} 320 -30 0 0 {name=l12 sig_type=std_logic lab=FB}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {input, equal to MI1} 345 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT1
W=1
L=4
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
C {lab_pin.sym} 20 270 0 0 {name=l16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {tail unit 1 of 6, 0.6 uA in all} 45 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MT2
W=1
L=4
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
C {lab_pin.sym} 320 270 0 0 {name=l20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {tail unit 2 of 6, 0.6 uA in all} 345 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT3
W=1
L=4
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
C {lab_pin.sym} 620 270 0 0 {name=l24 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 300 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {tail unit 3 of 6, 0.6 uA in all} 645 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MT4
W=1
L=4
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
C {lab_pin.sym} 920 270 0 0 {name=l28 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 300 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 330 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {tail unit 4 of 6, 0.6 uA in all} 945 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MT5
W=1
L=4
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
C {lab_pin.sym} 1220 270 0 0 {name=l32 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1180 300 0 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {tail unit 5 of 6, 0.6 uA in all} 1245 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MT6
W=1
L=4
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
C {lab_pin.sym} 1520 270 0 0 {name=l36 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1480 300 0 0 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1520 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {tail unit 6 of 6, 0.6 uA in all} 1545 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MFA1
W=1
L=4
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
C {lab_pin.sym} 20 -570 0 0 {name=l40 sig_type=std_logic lab=FA}
C {lab_pin.sym} -20 -600 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -630 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -600 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {fold unit 1 of 7, 0.7 uA in all} 45 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MFB1
W=1
L=4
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
C {lab_pin.sym} 20 -320 0 0 {name=l44 sig_type=std_logic lab=FB}
C {lab_pin.sym} -20 -350 0 0 {name=l45 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -380 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -350 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {fold unit 1 of 7} 45 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MFA2
W=1
L=4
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
C {lab_pin.sym} 320 -570 0 0 {name=l48 sig_type=std_logic lab=FA}
C {lab_pin.sym} 280 -600 0 0 {name=l49 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 -630 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -600 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {fold unit 2 of 7, 0.7 uA in all} 345 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=MFB2
W=1
L=4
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
C {lab_pin.sym} 320 -320 0 0 {name=l52 sig_type=std_logic lab=FB}
C {lab_pin.sym} 280 -350 0 0 {name=l53 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 -380 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -350 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {fold unit 2 of 7} 345 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MFA3
W=1
L=4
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
C {lab_pin.sym} 620 -570 0 0 {name=l56 sig_type=std_logic lab=FA}
C {lab_pin.sym} 580 -600 0 0 {name=l57 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 -630 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -600 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {fold unit 3 of 7, 0.7 uA in all} 645 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MFB3
W=1
L=4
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
C {lab_pin.sym} 620 -320 0 0 {name=l60 sig_type=std_logic lab=FB}
C {lab_pin.sym} 580 -350 0 0 {name=l61 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 -380 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -350 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {fold unit 3 of 7} 645 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MFA4
W=1
L=4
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
C {lab_pin.sym} 920 -570 0 0 {name=l64 sig_type=std_logic lab=FA}
C {lab_pin.sym} 880 -600 0 0 {name=l65 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 -630 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -600 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {fold unit 4 of 7, 0.7 uA in all} 945 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=MFB4
W=1
L=4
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
C {lab_pin.sym} 920 -320 0 0 {name=l68 sig_type=std_logic lab=FB}
C {lab_pin.sym} 880 -350 0 0 {name=l69 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 -380 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -350 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {fold unit 4 of 7} 945 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MFA5
W=1
L=4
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
C {lab_pin.sym} 1220 -570 0 0 {name=l72 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1180 -600 0 0 {name=l73 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 -630 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -600 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {fold unit 5 of 7, 0.7 uA in all} 1245 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=MFB5
W=1
L=4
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
C {lab_pin.sym} 1220 -320 0 0 {name=l76 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1180 -350 0 0 {name=l77 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 -380 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -350 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {fold unit 5 of 7} 1245 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MFA6
W=1
L=4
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
C {lab_pin.sym} 1520 -570 0 0 {name=l80 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1480 -600 0 0 {name=l81 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1520 -630 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -600 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {fold unit 6 of 7, 0.7 uA in all} 1545 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -350 0 0 {name=MFB6
W=1
L=4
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
C {lab_pin.sym} 1520 -320 0 0 {name=l84 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1480 -350 0 0 {name=l85 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1520 -380 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -350 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {fold unit 6 of 7} 1545 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MFA7
W=1
L=4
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
C {lab_pin.sym} 1820 -570 0 0 {name=l88 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1780 -600 0 0 {name=l89 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 -630 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -600 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {fold unit 7 of 7, 0.7 uA in all} 1845 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -350 0 0 {name=MFB7
W=1
L=4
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
C {lab_pin.sym} 1820 -320 0 0 {name=l92 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1780 -350 0 0 {name=l93 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 -380 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -350 0 0 {name=l95 sig_type=std_logic lab=VDD}
T {fold unit 7 of 7} 1845 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MC1
W=6
L=1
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
C {lab_pin.sym} 2220 -570 0 0 {name=l96 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2180 -600 0 0 {name=l97 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2220 -630 0 0 {name=l98 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2220 -600 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {cascode, gm/ID 17 at L 1 pfet tt, 0.4 uA} 2245 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -350 0 0 {name=MC2
W=6
L=1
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
C {lab_pin.sym} 2220 -320 0 0 {name=l100 sig_type=std_logic lab=G}
C {lab_pin.sym} 2180 -350 0 0 {name=l101 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2220 -380 0 0 {name=l102 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2220 -350 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {cascode, equal to MC1} 2245 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MM1
W=1.5
L=4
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
C {lab_pin.sym} 2220 -30 0 0 {name=l104 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2180 0 0 0 {name=l105 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2220 30 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {mirror, gm/ID 17 at L 4 nfet tt, 0.4 uA} 2245 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MM2
W=1.5
L=4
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
C {lab_pin.sym} 2520 -30 0 0 {name=l108 sig_type=std_logic lab=G}
C {lab_pin.sym} 2480 0 0 0 {name=l109 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2520 30 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 0 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {mirror, equal to MM1} 2545 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -300 0 0 {name=RL
L=320
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 -330 0 0 {name=l112 sig_type=std_logic lab=G}
C {lab_pin.sym} 2800 -270 0 0 {name=l113 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2780 -300 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {load, 320 kohm. sets Kp near 3 with the MREP diode} 2825 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=MREP
W=14
L=2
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
C {lab_pin.sym} 2820 -570 0 0 {name=l115 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2780 -600 0 0 {name=l116 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2820 -630 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -600 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {replica of the sense gate at 100 nA. VSG 0.975 at L 2 W 14, 0.3 uA, as the sense pair at L 8, pfet tt} 2845 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MNR1
W=1
L=4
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
C {lab_pin.sym} 2220 270 0 0 {name=l119 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2180 300 0 0 {name=l120 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2220 330 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 300 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {replica sink unit 1 of 3, 0.3 uA} 2245 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MNR2
W=1
L=4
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
C {lab_pin.sym} 2520 270 0 0 {name=l123 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2480 300 0 0 {name=l124 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2520 330 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 300 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {replica sink unit 2 of 3, 0.3 uA} 2545 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MNR3
W=1
L=4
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
C {lab_pin.sym} 2820 270 0 0 {name=l127 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2780 300 0 0 {name=l128 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2820 330 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {replica sink unit 3 of 3, 0.3 uA} 2845 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MIB
W=1
L=4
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
C {lab_pin.sym} 20 680 0 0 {name=l131 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 650 0 0 {name=l132 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 620 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 650 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {bias diode, 100 nA, gm/ID 14 at L 4 pfet tt} 45 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 650 0 0 {name=MPB
W=1
L=4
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
C {lab_pin.sym} 320 680 0 0 {name=l135 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 650 0 0 {name=l136 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 620 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 650 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {unit copy, 100 nA into MNB} 345 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=MNB
W=1
L=4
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
C {lab_pin.sym} 620 620 0 0 {name=l139 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 650 0 0 {name=l140 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 680 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 650 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {nfet unit, gm/ID 21 at L 4 tt, 100 nA} 645 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MNV
W=1
L=4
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
C {lab_pin.sym} 920 620 0 0 {name=l143 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 880 650 0 0 {name=l144 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 680 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 650 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {cascode bias sink, 100 nA} 945 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=MPV
W=0.5
L=20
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
C {lab_pin.sym} 1220 680 0 0 {name=l147 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1180 650 0 0 {name=l148 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 620 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 650 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {long diode, keeps the fold nodes about 0.22 V below VDD} 1245 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MINP
W=0.42
L=0.5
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
C {lab_pin.sym} 20 980 0 0 {name=l151 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 950 0 0 {name=l152 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 920 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 950 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {inverter, L 0.5 for low leakage} 45 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MINN
W=0.42
L=0.5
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
C {lab_pin.sym} 20 1120 0 0 {name=l155 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 1150 0 0 {name=l156 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1180 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1150 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {inverter} 45 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 950 0 0 {name=MPUB
W=0.42
L=0.5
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
C {lab_pin.sym} 320 980 0 0 {name=l159 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 950 0 0 {name=l160 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 920 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 950 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {bias pull-up, IB is floating in power-down} 345 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=MPUR
W=0.42
L=0.5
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
C {lab_pin.sym} 620 980 0 0 {name=l163 sig_type=std_logic lab=VR}
C {lab_pin.sym} 580 950 0 0 {name=l164 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 920 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 950 0 0 {name=l166 sig_type=std_logic lab=VDD}
T {load pull-up, G follows VDD} 645 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=MPDN
W=0.42
L=0.5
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
C {lab_pin.sym} 920 1120 0 0 {name=l167 sig_type=std_logic lab=NB}
C {lab_pin.sym} 880 1150 0 0 {name=l168 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 1180 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1150 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {bias pull-down} 945 1190 0 0 0.2 0.2 {}
C {capa.sym} 1600 1000 0 0 {name=CW1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 970 0 0 {name=l171 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1600 1030 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {wire load estimate} 1620 1035 0 0 0.2 0.2 {}
C {capa.sym} 1750 1000 0 0 {name=CW2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1750 970 0 0 {name=l173 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1750 1030 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {wire load estimate} 1770 1035 0 0 0.2 0.2 {}
C {capa.sym} 1900 1000 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1900 970 0 0 {name=l175 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1900 1030 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {wire load estimate} 1920 1035 0 0 0.2 0.2 {}
C {capa.sym} 2050 1000 0 0 {name=CW4
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2050 970 0 0 {name=l177 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2050 1030 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {wire load estimate} 2070 1035 0 0 0.2 0.2 {}
C {capa.sym} 2200 1000 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2200 970 0 0 {name=l179 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2200 1030 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {wire load estimate} 2220 1035 0 0 0.2 0.2 {}
C {capa.sym} 2350 1000 0 0 {name=CW6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2350 970 0 0 {name=l181 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2350 1030 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {wire load estimate} 2370 1035 0 0 0.2 0.2 {}
C {capa.sym} 2500 1000 0 0 {name=CW7
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2500 970 0 0 {name=l183 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2500 1030 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {wire load estimate} 2520 1035 0 0 0.2 0.2 {}
C {capa.sym} 2650 1000 0 0 {name=CW8
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2650 970 0 0 {name=l185 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2650 1030 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {wire load estimate} 2670 1035 0 0 0.2 0.2 {}
