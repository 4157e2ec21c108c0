v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furlet_mirror: sense and copy devices with matched cascodes, typed out by cells/type_core.py} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=G}
C {iopin.sym} -400 160 0 0 {name=p5 lab=WE}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IOUT}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS1
W=6
L=8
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
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {sense unit 1 of 4, 48 um^2. gm/ID 17 at L 8, pfet tt, 100 nA per 24 um} 45 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MK1
W=6
L=8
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
C {lab_pin.sym} 20 280 0 0 {name=l12 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 250 0 0 {name=l13 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 220 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {copy unit 1 of 4, equal to sense} 45 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MS2
W=6
L=8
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
C {lab_pin.sym} 320 30 0 0 {name=l16 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {sense unit 2 of 4, 48 um^2. gm/ID 17 at L 8, pfet tt, 100 nA per 24 um} 345 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MK2
W=6
L=8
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
C {lab_pin.sym} 320 280 0 0 {name=l20 sig_type=std_logic lab=D2}
C {lab_pin.sym} 280 250 0 0 {name=l21 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 220 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 250 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {copy unit 2 of 4, equal to sense} 345 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MS3
W=6
L=8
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
C {lab_pin.sym} 620 30 0 0 {name=l24 sig_type=std_logic lab=D1}
C {lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {sense unit 3 of 4, 48 um^2. gm/ID 17 at L 8, pfet tt, 100 nA per 24 um} 645 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MK3
W=6
L=8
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
C {lab_pin.sym} 620 280 0 0 {name=l28 sig_type=std_logic lab=D2}
C {lab_pin.sym} 580 250 0 0 {name=l29 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 220 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 250 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {copy unit 3 of 4, equal to sense} 645 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MS4
W=6
L=8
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
C {lab_pin.sym} 920 30 0 0 {name=l32 sig_type=std_logic lab=D1}
C {lab_pin.sym} 880 0 0 0 {name=l33 sig_type=std_logic lab=G}
C {lab_pin.sym} 920 -30 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {sense unit 4 of 4, 48 um^2. gm/ID 17 at L 8, pfet tt, 100 nA per 24 um} 945 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MK4
W=6
L=8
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
C {lab_pin.sym} 920 280 0 0 {name=l36 sig_type=std_logic lab=D2}
C {lab_pin.sym} 880 250 0 0 {name=l37 sig_type=std_logic lab=G}
C {lab_pin.sym} 920 220 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 250 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {copy unit 4 of 4, equal to sense} 945 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MC1
W=20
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
C {lab_pin.sym} 1320 30 0 0 {name=l40 sig_type=std_logic lab=WE}
C {lab_pin.sym} 1280 0 0 0 {name=l41 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1320 -30 0 0 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1320 0 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {cascode, gm/ID 17 at L 1 pfet tt, 1 uA. gain 460} 1345 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 250 0 0 {name=MC2
W=20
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
C {lab_pin.sym} 1320 280 0 0 {name=l44 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 1280 250 0 0 {name=l45 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1320 220 0 0 {name=l46 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1320 250 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {copy cascode, equal to MC1} 1345 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MIB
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
C {lab_pin.sym} 20 580 0 0 {name=l48 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 550 0 0 {name=l49 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 520 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {bias diode, 100 nA, gm/ID 14 at L 4 pfet tt} 45 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=MPB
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
C {lab_pin.sym} 320 580 0 0 {name=l52 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 550 0 0 {name=l53 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 520 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 550 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {unit copy, 100 nA into MNB} 345 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MNB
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
C {lab_pin.sym} 620 520 0 0 {name=l56 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 550 0 0 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 580 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 550 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {nfet unit, gm/ID 21 at L 4 tt, 100 nA} 645 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MNS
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
C {lab_pin.sym} 920 520 0 0 {name=l60 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 880 550 0 0 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 580 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 550 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {replica sink, 100 nA} 945 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 550 0 0 {name=MRS
W=0.7
L=8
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
C {lab_pin.sym} 1220 580 0 0 {name=l64 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 550 0 0 {name=l65 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1220 520 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 550 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {drain drop of the replica. narrow and long so X sits about 0.11 V below VDD at 1 uA density, set in simulation} 1245 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=MRC
W=2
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
C {lab_pin.sym} 1520 580 0 0 {name=l68 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1480 550 0 0 {name=l69 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1520 520 0 0 {name=l70 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 550 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {cascode replica, one tenth of MC1 at 100 nA, so the 1 uA VSG} 1545 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MINP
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
C {lab_pin.sym} 20 880 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 850 0 0 {name=l73 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 820 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 850 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {inverter, L 0.5 for low leakage} 45 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MINN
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
C {lab_pin.sym} 20 1020 0 0 {name=l76 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 1050 0 0 {name=l77 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1080 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1050 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {inverter} 45 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=MPUG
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
C {lab_pin.sym} 320 880 0 0 {name=l80 sig_type=std_logic lab=G}
C {lab_pin.sym} 280 850 0 0 {name=l81 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 820 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 850 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {gate pull-up, sense and copy off} 345 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MPUC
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
C {lab_pin.sym} 620 880 0 0 {name=l84 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 580 850 0 0 {name=l85 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 820 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 850 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {cascode cut-off, WE and IOUT high impedance} 645 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 850 0 0 {name=MPUB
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
C {lab_pin.sym} 920 880 0 0 {name=l88 sig_type=std_logic lab=IB}
C {lab_pin.sym} 880 850 0 0 {name=l89 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 820 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 850 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {bias pull-up, IB is floating in power-down} 945 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MPDN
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
C {lab_pin.sym} 1220 1020 0 0 {name=l92 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 1050 0 0 {name=l93 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 1080 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1050 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {bias pull-down} 1245 1090 0 0 0.2 0.2 {}
C {capa.sym} 1800 900 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 870 0 0 {name=l96 sig_type=std_logic lab=G}
C {lab_pin.sym} 1800 930 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {wire load estimate} 1820 935 0 0 0.2 0.2 {}
C {capa.sym} 1950 900 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1950 870 0 0 {name=l98 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1950 930 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {wire load estimate} 1970 935 0 0 0.2 0.2 {}
C {capa.sym} 2100 900 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 870 0 0 {name=l100 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2100 930 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {wire load estimate} 2120 935 0 0 0.2 0.2 {}
C {capa.sym} 2250 900 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2250 870 0 0 {name=l102 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 2250 930 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {wire load estimate} 2270 935 0 0 0.2 0.2 {}
C {capa.sym} 2400 900 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 870 0 0 {name=l104 sig_type=std_logic lab=X}
C {lab_pin.sym} 2400 930 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {wire load estimate} 2420 935 0 0 0.2 0.2 {}
C {capa.sym} 2550 900 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2550 870 0 0 {name=l106 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2550 930 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {wire load estimate} 2570 935 0 0 0.2 0.2 {}
C {capa.sym} 2700 900 0 0 {name=CW7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 870 0 0 {name=l108 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2700 930 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {wire load estimate} 2720 935 0 0 0.2 0.2 {}
