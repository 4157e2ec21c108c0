v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furlet_ctrl: differential-difference first stage, RC integrator at x, transconductor and degenerated 1:2 and 1:11 mirrors driving CE as a class-A current output} -200 -1080 0 0 0.5 0.5 {}
T {bias} 0 -1000 0 0 0.4 0.4 {}
T {first stage} 1700 -1000 0 0 0.4 0.4 {}
T {integrator, reference and precharge} 2650 -1000 0 0 0.4 0.4 {}
T {transconductor and output} 3750 -1000 0 0 0.4 0.4 {}
T {enables} 0 1000 0 0 0.4 0.4 {}
C {iopin.sym} -200 -900 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 900 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 1160 0 0 {name=p3 lab=EN}
C {ipin.sym} 440 1160 0 0 {name=p4 lab=CE_EN}
C {ipin.sym} 1940 -440 0 0 {name=p5 lab=RE}
C {ipin.sym} 2300 -440 0 1 {name=p6 lab=VSET}
C {ipin.sym} 1500 100 0 0 {name=p7 lab=WE}
C {ipin.sym} 1500 -200 0 0 {name=p8 lab=VREF}
C {iopin.sym} 4800 300 0 0 {name=p9 lab=OUT}
C {iopin.sym} -200 -860 0 1 {name=p10 lab=IB}
N -200 -900 4800 -900 {}
N -200 900 4800 900 {}
N -200 -860 1000 -860 {}
N 400 860 1400 860 {}
C {lab_pin.sym} 1400 860 0 1 {name=l1 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MPIB[1:0]
W=1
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
N 120 -900 120 -830 {}
N 120 -800 160 -800 {}
C {lab_pin.sym} 160 -800 0 1 {name=l2 lab=VDD}
N 80 -800 80 -860 {}
N 120 -770 120 -700 {}
N 120 -700 40 -700 {}
N 40 -700 40 -860 {}
T {IB diode, two 50 nA units.
pfet unit W 1 L 8: gm/ID 13.9,
VSG 1.12 V at 50 nA/um (pfet tt)} -160 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -800 0 0 {name=MPOFF1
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
N 280 -900 280 -830 {}
N 280 -800 320 -800 {}
C {lab_pin.sym} 320 -800 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 240 -800 0 0 {name=l4 lab=EN}
N 280 -770 280 -700 {}
N 120 -700 280 -700 {}
T {IB to VDD
in power-down} 200 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -800 0 0 {name=MPNB[3:0]
W=1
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
N 440 -900 440 -830 {}
N 440 -800 480 -800 {}
C {lab_pin.sym} 480 -800 0 1 {name=l5 lab=VDD}
N 400 -800 400 -860 {}
N 440 -770 440 770 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MNB[3:0]
W=0.5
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
N 400 800 400 740 {}
N 400 740 440 740 {}
N 400 800 400 860 {}
N 440 830 440 900 {}
N 440 800 480 800 {}
C {lab_pin.sym} 480 800 0 1 {name=l6 lab=VSS}
T {vbn diode, four units fed by four MPNB.
nfet unit W 0.5 L 4: gm/ID 20.8 at
100 nA/um (nfet tt), 50 nA a unit. The
transconductor tail and MNSUB copy vbn
into the sink limit, so the diode gets
four units to halve its mismatch} 300 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=MNOFF1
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
N 580 770 580 740 {}
N 440 740 580 740 {}
C {lab_pin.sym} 540 800 0 0 {name=l7 lab=enb}
N 580 830 580 900 {}
N 580 800 620 800 {}
C {lab_pin.sym} 620 800 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MPCN2
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -740 0 0 {name=MPCN1
W=1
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
N 720 -900 720 -830 {}
N 680 -800 680 -860 {}
N 680 -800 680 -740 {}
N 720 -800 760 -800 {}
N 720 -740 760 -740 {}
N 760 -740 760 -800 {}
N 760 -800 760 -900 {}
N 720 -710 720 590 {}
T {two units in series,
about 25 nA} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=MNCN1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 680 0 0 {name=MNCN2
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 740 0 0 {name=MNCN3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MNCN4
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
model=nfet_01v8
spiceprefix=X
}
N 680 620 680 680 {}
N 680 680 680 740 {}
N 680 740 680 800 {}
N 680 620 680 560 {}
N 680 560 720 560 {}
C {lab_pin.sym} 680 560 0 0 {name=l9 lab=vcn}
N 720 830 720 900 {}
N 720 620 760 620 {}
N 720 680 760 680 {}
N 720 740 760 740 {}
N 720 800 760 800 {}
N 760 620 760 900 {}
T {vcn diode, 4 x W 0.5 L 20 at 25 nA:
0.74 V, leaves 0.15 to 0.19 V
on the bottom mirror} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 740 0 0 {name=MNCP1
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 880 800 0 0 {name=MNCP2
W=0.5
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
N 860 740 860 800 {}
N 860 800 860 860 {}
N 900 830 900 900 {}
N 900 740 940 740 {}
N 900 800 940 800 {}
N 940 740 940 900 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -800 0 0 {name=MPCP4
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
C {sky130_fd_pr/pfet_01v8.sym} 880 -740 0 0 {name=MPCP3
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
C {sky130_fd_pr/pfet_01v8.sym} 880 -680 0 0 {name=MPCP2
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
C {sky130_fd_pr/pfet_01v8.sym} 880 -620 0 0 {name=MPCP1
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
N 900 -900 900 -830 {}
N 860 -800 860 -740 {}
N 860 -740 860 -680 {}
N 860 -680 860 -620 {}
N 860 -620 860 -560 {}
N 860 -560 900 -560 {}
C {lab_pin.sym} 860 -560 0 0 {name=l10 lab=vcp}
N 900 -590 900 710 {}
N 900 -800 940 -800 {}
N 900 -740 940 -740 {}
N 900 -680 940 -680 {}
N 900 -620 940 -620 {}
N 940 -620 940 -900 {}
T {vcp diode, 4 x W 0.5 L 20 at 25 nA,
fed by two NMOS units in series:
leaves 0.23 V on the top sources
at ss_cold} 930 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -620 0 0 {name=MPOFF2
W=0.42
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
N 1040 -650 1040 -900 {}
N 1040 -590 1040 -560 {}
N 900 -560 1040 -560 {}
C {lab_pin.sym} 1000 -620 0 0 {name=l11 lab=EN}
N 1040 -620 1080 -620 {}
C {lab_pin.sym} 1080 -620 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MPBTSW
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -740 0 0 {name=MPBT4
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -680 0 0 {name=MPBT3
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -620 0 0 {name=MPBT2
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MPBT1
W=1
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
N 1220 -900 1220 -830 {}
C {lab_pin.sym} 1180 -800 0 0 {name=l13 lab=enb}
N 1180 -740 1180 -680 {}
N 1180 -680 1180 -620 {}
N 1180 -620 1180 -560 {}
N 1180 -560 1180 -500 {}
N 1180 -500 1220 -500 {}
C {lab_pin.sym} 1180 -500 0 0 {name=l14 lab=vbt}
N 1220 -530 1220 770 {}
N 1220 -800 1260 -800 {}
N 1220 -740 1260 -740 {}
N 1220 -680 1260 -680 {}
N 1220 -620 1260 -620 {}
N 1220 -560 1260 -560 {}
N 1260 -560 1260 -900 {}
T {vbt diode: one top-source stack
(4 x W 1 L 8) at 50 nA} 1280 -640 0 0 0.2 0.2 {}
T {In power-down the diode is cut and vbt
is pulled to VSS, so at EN the diode pulls
vbt up fast. A 50 nA unit pulling the 3 pF
of the top sources down from VDD was slow.} 1280 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNBT
W=0.5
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
N 1180 800 1180 860 {}
N 1220 830 1220 900 {}
N 1220 800 1260 800 {}
C {lab_pin.sym} 1260 800 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 800 0 0 {name=MNOFF3
W=0.42
L=1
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
N 1360 770 1360 740 {}
N 1220 740 1360 740 {}
C {lab_pin.sym} 1320 800 0 0 {name=l16 lab=enb}
N 1360 830 1360 900 {}
N 1360 800 1400 800 {}
C {lab_pin.sym} 1400 800 0 1 {name=l17 lab=VSS}
N 1740 -860 2380 -860 {}
C {lab_pin.sym} 1740 -860 0 0 {name=l18 lab=vbt}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MPTL4[1:0]
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -740 0 0 {name=MPTL3[1:0]
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -680 0 0 {name=MPTL2[1:0]
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -620 0 0 {name=MPTL1[1:0]
W=1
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
N 1820 -900 1820 -830 {}
N 1780 -800 1780 -860 {}
N 1780 -800 1780 -740 {}
N 1780 -740 1780 -680 {}
N 1780 -680 1780 -620 {}
N 1820 -800 1860 -800 {}
N 1820 -740 1860 -740 {}
N 1820 -680 1860 -680 {}
N 1820 -620 1860 -620 {}
N 1860 -620 1860 -900 {}
T {top sources, two stacks of
4 x W 1 L 8 a side, 100 nA. They
carry only the cascode current now.
As L 32 they run at low gm/ID,
which keeps their mismatch near
0.6 mV at the input} 1540 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=MPTR4[1:0]
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -740 0 0 {name=MPTR3[1:0]
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -680 0 0 {name=MPTR2[1:0]
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -620 0 0 {name=MPTR1[1:0]
W=1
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
N 2420 -900 2420 -830 {}
N 2380 -800 2380 -860 {}
N 2380 -800 2380 -740 {}
N 2380 -740 2380 -680 {}
N 2380 -680 2380 -620 {}
N 2420 -800 2460 -800 {}
N 2420 -740 2460 -740 {}
N 2420 -680 2460 -680 {}
N 2420 -620 2460 -620 {}
N 2460 -620 2460 -900 {}
T {matched to the left stacks} 2480 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -800 0 0 {name=MPT[8:0]
W=2
L=16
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
N 2120 -900 2120 -830 {}
N 2080 -800 2040 -800 {}
C {lab_pin.sym} 2040 -800 0 0 {name=l19 lab=IB}
N 2120 -800 2160 -800 {}
C {lab_pin.sym} 2160 -800 0 1 {name=l20 lab=VDD}
N 2120 -770 2120 -500 {}
C {lab_pin.sym} 2120 -500 0 1 {name=l21 lab=tailp}
T {RE tail: nine units W 2 L 16 at 28 nA, 250 nA} 2140 -885 0 0 0.2 0.2 {}
N 2020 -500 2220 -500 {}
N 2020 -500 2020 -470 {}
N 2220 -500 2220 -470 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -440 0 0 {name=MPRE
W=35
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
N 2020 -440 2060 -440 {}
N 2060 -440 2060 -500 {}
N 1940 -440 1980 -440 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -440 0 1 {name=MPSET
W=35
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
N 2220 -440 2180 -440 {}
N 2180 -440 2180 -500 {}
N 2260 -440 2300 -440 {}
T {RE pair W 35 L 2, 70 um^2 for offset,
125 nA a side: gm/ID 18 at 3.6 nA/um,
L 2 (pfet tt). Bulk on the tail to
save headroom at 1.62 V} 1480 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -520 0 0 {name=MPCL
W=4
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
N 1820 -590 1820 -550 {}
C {lab_pin.sym} 1780 -520 0 0 {name=l22 lab=vcp}
N 1820 -520 1860 -520 {}
C {lab_pin.sym} 1860 -520 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -520 0 0 {name=MPCR
W=4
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
N 2420 -590 2420 -550 {}
C {lab_pin.sym} 2380 -520 0 0 {name=l24 lab=vcp}
N 2420 -520 2460 -520 {}
C {lab_pin.sym} 2460 -520 0 1 {name=l25 lab=VDD}
T {PMOS cascodes W 4 L 1:
gm/ID 17.5 at 37 nA/um,
L 1 (pfet tt)} 2480 -500 0 0 0.2 0.2 {}
N 1820 -490 1820 270 {}
N 2420 -490 2420 270 {}
N 2020 -410 2020 345 {}
N 2220 -410 2220 345 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNCL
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 300 0 0 {name=l33 lab=vcn}
N 1820 300 1860 300 {}
C {lab_pin.sym} 1860 300 0 1 {name=l34 lab=VSS}
N 1820 330 1820 360 {}
N 2020 345 1820 345 {}
C {lab_pin.sym} 2020 345 0 1 {name=l35 lab=bl}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNCR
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2380 300 0 0 {name=l36 lab=vcn}
N 2420 300 2460 300 {}
C {lab_pin.sym} 2460 300 0 1 {name=l37 lab=VSS}
N 2420 330 2420 360 {}
N 2220 345 2420 345 {}
C {lab_pin.sym} 2220 345 0 0 {name=l38 lab=br}
T {NMOS cascodes W 2 L 1:
gm/ID 23 at 75 nA/um,
L 1 (nfet tt)} 2480 240 0 0 0.2 0.2 {}
N 1820 240 1740 240 {}
N 1740 240 1740 390 {}
N 1740 390 1780 390 {}
C {lab_pin.sym} 1740 240 0 0 {name=l39 lab=xl}
C {sky130_fd_pr/nfet_01v8.sym} 1800 390 0 0 {name=MNBL1
W=4
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MNBL2
W=4
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 510 0 0 {name=MNBL3
W=4
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 570 0 0 {name=MNBL4
W=4
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 390 0 0 {name=MNBR1
W=4
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MNBR2
W=4
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 510 0 0 {name=MNBR3
W=4
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 570 0 0 {name=MNBR4
W=4
L=8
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
N 1780 390 1780 450 {}
N 1780 450 1780 510 {}
N 1780 510 1780 570 {}
N 1780 570 1780 640 {}
N 1780 640 2380 640 {}
N 2380 640 2380 570 {}
N 2380 570 2380 510 {}
N 2380 510 2380 450 {}
N 2380 450 2380 390 {}
N 1820 390 1860 390 {}
N 1820 450 1860 450 {}
N 1820 510 1860 510 {}
N 1820 570 1860 570 {}
N 1860 390 1860 900 {}
N 1820 600 1820 900 {}
N 2420 390 2460 390 {}
N 2420 450 2460 450 {}
N 2420 510 2460 510 {}
N 2420 570 2460 570 {}
N 2460 390 2460 900 {}
N 2420 600 2420 900 {}
T {bottom mirror, 4 x W 4 L 8 a side
(L 32), 280 nA: gm/ID about 19
at 70 nA/um, L 8 (nfet tt)} 1900 680 0 0 0.2 0.2 {}
N 2420 0 3760 0 {}
C {lab_pin.sym} 2700 0 0 1 {name=l40 lab=x}
C {capa.sym} 2500 30 0 0 {name=C1
m=1
value=5f}
C {lab_pin.sym} 2500 60 0 1 {name=l41 lab=VSS}
T {wire-load
estimate} 2440 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 60 0 0 {name=MNOFF2
W=0.42
L=1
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
N 2600 30 2600 0 {}
C {lab_pin.sym} 2560 60 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 2600 90 0 1 {name=l43 lab=VSS}
N 2600 60 2640 60 {}
C {lab_pin.sym} 2640 60 0 1 {name=l44 lab=VSS}
C {capa.sym} 1880 -540 0 0 {name=C2
m=1
value=3f}
C {lab_pin.sym} 1880 -510 0 1 {name=l45 lab=VSS}
C {capa.sym} 2360 -540 0 0 {name=C3
m=1
value=3f}
C {lab_pin.sym} 2360 -510 0 1 {name=l46 lab=VSS}
C {capa.sym} 1950 375 0 0 {name=C4
m=1
value=3f}
C {lab_pin.sym} 1950 405 0 1 {name=l47 lab=VSS}
C {capa.sym} 2300 375 0 0 {name=C5
m=1
value=3f}
C {lab_pin.sym} 2300 405 0 1 {name=l48 lab=VSS}
C {capa.sym} 1760 270 0 0 {name=C6
m=1
value=3f}
C {lab_pin.sym} 1760 300 0 0 {name=l49 lab=VSS}
T {C1 to C6: wire-load estimates,
5 fF on x and 3 fF on each fold node} 1480 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 60 0 0 {name=RZ1
L=810
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 120 0 0 {name=RZ2
L=810
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 180 0 0 {name=RZ3
L=810
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 240 0 0 {name=RZ4
L=810
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2700 0 2700 30 {}
N 2680 60 2680 120 {}
N 2680 120 2680 180 {}
N 2680 180 2680 240 {}
N 2680 240 2640 240 {}
C {lab_pin.sym} 2640 240 0 0 {name=l50 lab=VSS}
T {integrator R, four 810 um segments of
res_high_po_0p35, 3.2 Mohm (tt), so that
Gm = gm1 R gm2 is about 0.12 mS. In four
segments its own 0.45 pF leaves the x pole
at 5.3 Mrad/s (tt), 4.3 at ss_cold} 2740 50 0 0 0.2 0.2 {}
N 2700 270 2700 460 {}
N 2700 460 2740 460 {}
N 2700 400 3420 400 {}
C {lab_pin.sym} 2700 400 0 0 {name=l51 lab=vc}
C {sky130_fd_pr/nfet_01v8.sym} 2760 460 0 0 {name=MC[4:0]
W=40
L=20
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
N 2780 430 2820 430 {}
N 2780 460 2820 460 {}
N 2780 490 2820 490 {}
N 2820 430 2820 900 {}
T {integrator C, 5 x nfet W 40 L 20 from vc to VSS, 30 pF.
vc sits at 0.8 to 0.95 V, so the channel is inverted.
R C is about 97 us at tt. An IWE step leaves a dI/Gm tail
that decays with R C} 2860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -800 0 0 {name=MPVR
W=1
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
N 3120 -900 3120 -830 {}
N 3080 -800 3040 -800 {}
C {lab_pin.sym} 3040 -800 0 0 {name=l52 lab=IB}
N 3120 -800 3160 -800 {}
C {lab_pin.sym} 3160 -800 0 1 {name=l53 lab=VDD}
N 3120 -770 3120 -630 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -600 0 0 {name=MNFR
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 3080 -600 3080 -660 {}
N 3080 -660 3120 -660 {}
N 3120 -600 3160 -600 {}
C {lab_pin.sym} 3160 -600 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -500 0 0 {name=MNVR1
W=8
L=1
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
N 3120 -570 3120 -530 {}
N 3080 -500 3080 -550 {}
N 3080 -550 3120 -550 {}
N 3120 -500 3160 -500 {}
C {lab_pin.sym} 3160 -500 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -400 0 0 {name=MNVR2
W=8
L=1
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
N 3120 -470 3120 -430 {}
N 3080 -400 3080 -450 {}
N 3080 -450 3120 -450 {}
N 3120 -400 3160 -400 {}
C {lab_pin.sym} 3160 -400 0 1 {name=l56 lab=VSS}
N 3120 -370 3120 -340 {}
C {lab_pin.sym} 3120 -340 0 1 {name=l57 lab=VSS}
N 3080 -550 3040 -550 {}
C {lab_pin.sym} 3040 -550 0 0 {name=l58 lab=vr}
T {vr: two W 8 L 1 diodes at 50 nA,
gm/ID 25.5 at 6 nA/um, L 1 (nfet tt),
0.8 to 0.95 V over the corners. It is
the transconductor's reference gate} 2880 -320 0 0 0.2 0.2 {}
N 3120 -700 3360 -700 {}
C {lab_pin.sym} 3120 -700 0 0 {name=l59 lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -600 0 0 {name=MNOFF4
W=0.42
L=1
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
N 3280 -630 3280 -700 {}
C {lab_pin.sym} 3240 -600 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 3280 -570 0 1 {name=l61 lab=VSS}
N 3280 -600 3320 -600 {}
C {lab_pin.sym} 3320 -600 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -800 0 0 {name=MPFSW
W=1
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
N 3420 -900 3420 -830 {}
C {lab_pin.sym} 3380 -800 0 0 {name=l63 lab=CE_EN}
N 3420 -800 3460 -800 {}
C {lab_pin.sym} 3460 -800 0 1 {name=l64 lab=VDD}
N 3420 -770 3420 -630 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -600 0 0 {name=MNF[9:0]
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 3360 -700 3360 -600 {}
N 3360 -600 3380 -600 {}
N 3420 -600 3460 -600 {}
C {lab_pin.sym} 3460 -600 0 1 {name=l65 lab=VSS}
N 3420 -570 3420 400 {}
T {precharge follower, 10 units of MNFR.
Its drain is cut while CE_EN is high,
and g is pulled to VSS in power-down.
Both are lvt, so that g stays low enough
for MPVR to keep its 50 nA at 1.62 V} 3480 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 500 0 0 {name=MNPD[59:0]
W=0.5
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
N 3420 400 3420 470 {}
C {lab_pin.sym} 3380 500 0 0 {name=l66 lab=vbn}
N 3420 500 3460 500 {}
C {lab_pin.sym} 3460 500 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 600 0 0 {name=MNPDSW
W=1
L=1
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
N 3420 530 3420 570 {}
C {lab_pin.sym} 3380 600 0 0 {name=l68 lab=ceb}
N 3420 600 3460 600 {}
C {lab_pin.sym} 3460 600 0 1 {name=l69 lab=VSS}
N 3420 630 3420 900 {}
T {While CE_EN is low the follower holds
vc against a 3.0 uA pull-down, so each
wake-up starts from the same vc. 60 units
run the follower at six times the density
of MNFR, so vc starts far enough under vr
that the windup of a recharge of the cell
and CC ends near the settled level} 3480 440 0 0 0.2 0.2 {}
N 3760 0 3760 200 {}
N 3760 200 3780 200 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MTX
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
model=nfet_01v8
spiceprefix=X
}
N 3820 200 3860 200 {}
C {lab_pin.sym} 3860 200 0 1 {name=l70 lab=VSS}
N 3820 170 3820 -650 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 200 0 0 {name=MTR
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4080 200 0 0 {name=l71 lab=vr}
N 4120 200 4160 200 {}
C {lab_pin.sym} 4160 200 0 1 {name=l72 lab=VSS}
N 4120 170 4120 -900 {}
N 3820 230 3820 260 {}
N 3820 260 4120 260 {}
N 4120 230 4120 260 {}
T {transconductor pair W 2 L 1, 200 nA tail:
gm/ID 23.5 at 50 nA/um, L 1 (nfet tt).
Its fixed tail keeps Gm flat over IWE} 4180 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 320 0 0 {name=MTT[3:0]
W=0.5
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
N 3920 260 3920 290 {}
C {lab_pin.sym} 3920 260 0 0 {name=l73 lab=tailt}
C {lab_pin.sym} 3880 320 0 0 {name=l74 lab=vbn}
N 3920 320 3960 320 {}
C {lab_pin.sym} 3960 320 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 380 0 0 {name=MTSW
W=1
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
C {lab_pin.sym} 3880 380 0 0 {name=l76 lab=CE_EN}
N 3920 380 3960 380 {}
C {lab_pin.sym} 3960 380 0 1 {name=l77 lab=VSS}
N 3920 410 3920 900 {}
T {tail cut while CE_EN is low} 3700 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3820 -790 0 0 {name=RPD
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 3820 -900 3820 -820 {}
C {lab_pin.sym} 3800 -790 0 0 {name=l204 lab=VSS}
N 3820 -760 3820 -710 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -680 0 0 {name=MPD
W=1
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
N 3820 -680 3860 -680 {}
C {lab_pin.sym} 3860 -680 0 1 {name=l79 lab=VDD}
N 3780 -680 3780 -620 {}
N 3780 -620 3820 -620 {}
C {lab_pin.sym} 3780 -620 0 0 {name=l78 lab=pd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3980 -790 0 0 {name=RPM[1:0]
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 3980 -900 3980 -820 {}
C {lab_pin.sym} 3960 -790 0 0 {name=l205 lab=VSS}
N 3980 -760 3980 -710 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -680 0 0 {name=MPM[1:0]
W=1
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
C {lab_pin.sym} 3940 -680 0 0 {name=l206 lab=pd}
N 3980 -680 4020 -680 {}
C {lab_pin.sym} 4020 -680 0 1 {name=l80 lab=VDD}
N 3980 -650 3980 500 {}
T {1:2 PMOS mirror W 1 L 1 (gm/ID 17
at 50 nA/um, pfet tt). Each unit sits
on 500 um of res_high_po_0p35, 0.5
Mohm, which drops 100 mV at the sink
limit, three times nUT, so the ratio
there follows the resistors} 4140 -880 0 0 0.2 0.2 {}
N 3980 500 4540 500 {}
C {lab_pin.sym} 3980 500 0 0 {name=l81 lab=d}
C {sky130_fd_pr/nfet_01v8.sym} 4100 600 0 0 {name=MND
W=0.42
L=1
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
N 4120 500 4120 570 {}
N 4080 600 4080 540 {}
N 4080 540 4120 540 {}
N 4120 600 4160 600 {}
C {lab_pin.sym} 4160 600 0 1 {name=l82 lab=VSS}
N 4120 630 4120 670 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4120 700 0 0 {name=RND
L=760
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 4100 700 0 0 {name=l207 lab=VSS}
N 4120 730 4120 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 600 0 0 {name=MNSUB[1:0]
W=0.5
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
N 4260 500 4260 570 {}
C {lab_pin.sym} 4220 600 0 0 {name=l83 lab=vbn}
N 4260 600 4300 600 {}
C {lab_pin.sym} 4300 600 0 1 {name=l84 lab=VSS}
N 4260 630 4260 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MNDOFF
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
N 4420 500 4420 570 {}
C {lab_pin.sym} 4380 600 0 0 {name=l85 lab=ceb}
N 4420 600 4460 600 {}
C {lab_pin.sym} 4460 600 0 1 {name=l86 lab=VSS}
N 4420 630 4420 900 {}
C {capa.sym} 4480 530 0 0 {name=C7
m=1
value=3f}
C {lab_pin.sym} 4480 560 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4560 600 0 0 {name=MNO[10:0]
W=0.42
L=1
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
N 4540 500 4540 600 {}
N 4580 600 4620 600 {}
C {lab_pin.sym} 4620 600 0 1 {name=l88 lab=VSS}
N 4580 630 4580 670 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4580 700 0 0 {name=RNO[10:0]
L=700
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 4560 700 0 0 {name=l208 lab=VSS}
N 4580 730 4580 900 {}
N 4580 570 4580 300 {}
T {output mirror 1:11 from MND, units W 0.42 L 1,
each on 700 um of res_high_po_0p35 (0.7 Mohm).
At the sink limit a unit carries 300 nA and drops
210 mV, six times nUT, so the sink limit follows
the resistors rather than the thresholds of these
small devices. RND is 60 um longer than a unit's
resistor, which lifts the ratio to about 11.7 at
the sink limit. MNSUB takes 100 nA off the diode,
which centres the pair: 10 nA to 1 uA in CE is
0.61 to 1.6 uA in the mirror and 76 to 119 nA of
the 200 nA on the x side} 4660 600 0 0 0.2 0.2 {}
T {MNDOFF holds the mirror off
while CE_EN is low; C7 is a
wire-load estimate} 4440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -800 0 0 {name=MPLD[11:0]
W=1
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
N 4580 -900 4580 -830 {}
N 4540 -800 4500 -800 {}
C {lab_pin.sym} 4500 -800 0 0 {name=l89 lab=IB}
N 4580 -800 4620 -800 {}
C {lab_pin.sym} 4620 -800 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -700 0 0 {name=MPLDSW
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
N 4580 -770 4580 -730 {}
C {lab_pin.sym} 4540 -700 0 0 {name=l91 lab=ceb}
N 4580 -700 4620 -700 {}
C {lab_pin.sym} 4620 -700 0 1 {name=l92 lab=VDD}
N 4580 -670 4580 300 {}
N 4580 300 4800 300 {}
C {capa.sym} 4700 330 0 0 {name=C8
m=1
value=3f}
C {lab_pin.sym} 4700 360 0 1 {name=l93 lab=VSS}
T {class-A load, 12 units, 600 nA.
MPLDSW cuts it in its drain while
CE_EN is low, so CE is high impedance
and the load gate stays on IB} 4640 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MPINV1
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 100 1220 0 0 {name=MNINV1
W=0.42
L=0.15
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
N 120 1070 120 1040 {}
C {lab_pin.sym} 120 1040 0 1 {name=l94 lab=VDD}
N 120 1100 160 1100 {}
C {lab_pin.sym} 160 1100 0 1 {name=l95 lab=VDD}
N 120 1130 120 1190 {}
N 120 1160 200 1160 {}
C {lab_pin.sym} 200 1160 0 1 {name=l96 lab=enb}
N 80 1100 80 1220 {}
N 40 1160 80 1160 {}
N 120 1220 160 1220 {}
C {lab_pin.sym} 160 1220 0 1 {name=l97 lab=VSS}
N 120 1250 120 1280 {}
C {lab_pin.sym} 120 1280 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=MPINV2
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 500 1220 0 0 {name=MNINV2
W=0.42
L=0.15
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
N 520 1070 520 1040 {}
C {lab_pin.sym} 520 1040 0 1 {name=l99 lab=VDD}
N 520 1100 560 1100 {}
C {lab_pin.sym} 560 1100 0 1 {name=l100 lab=VDD}
N 520 1130 520 1190 {}
N 520 1160 600 1160 {}
C {lab_pin.sym} 600 1160 0 1 {name=l101 lab=ceb}
N 480 1100 480 1220 {}
N 440 1160 480 1160 {}
N 520 1220 560 1220 {}
C {lab_pin.sym} 560 1220 0 1 {name=l102 lab=VSS}
N 520 1250 520 1280 {}
C {lab_pin.sym} 520 1280 0 1 {name=l103 lab=VSS}
T {minimum-size inverters for enb and ceb} 0 1320 0 0 0.2 0.2 {}
T {vbn to VSS
in power-down} 520 840 0 0 0.2 0.2 {}
T {vcp to VDD
in power-down} 1060 -660 0 0 0.2 0.2 {}
T {one NMOS unit,
50 nA into vbt} 1130 830 0 0 0.2 0.2 {}
T {x to VSS in
power-down} 2620 100 0 0 0.2 0.2 {}
T {one unit, 50 nA
through MNFR and vr} 3170 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MPTRIM1
W=1
L=16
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 -640 0 0 {name=MPTRIM2
W=1
L=16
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 -580 0 0 {name=MPTRIM3
W=1
L=16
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
N 2220 -550 2220 -540 {}
N 2220 -540 2120 -540 {}
N 2220 -730 2220 -750 {}
N 2220 -750 2260 -750 {}
N 2220 -700 2260 -700 {}
N 2220 -640 2260 -640 {}
N 2220 -580 2260 -580 {}
N 2260 -580 2260 -750 {}
C {lab_pin.sym} 2260 -750 0 1 {name=l104 lab=VDD}
N 2180 -700 2150 -700 {}
N 2180 -640 2150 -640 {}
N 2180 -580 2150 -580 {}
N 2150 -580 2150 -700 {}
C {lab_pin.sym} 2150 -700 0 0 {name=l105 lab=IB}
T {trim, three W 1 L 16 in series, 8 nA:
the RE pair runs 3.5% above the WE pair,
so the stage's common-mode gain is
positive and the loop also holds the
cell's common mode} 2280 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -160 0 0 {name=MPREF
W=35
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
N 1980 -190 1980 -230 {}
N 1980 -230 2280 -230 {}
N 2280 -230 2280 -190 {}
N 1980 -160 2000 -160 {}
N 2000 -160 2000 -230 {}
N 1980 -130 1980 345 {}
N 1940 -160 1900 -160 {}
C {lab_pin.sym} 1900 -160 0 0 {name=l106 lab=vref_s}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -160 0 1 {name=MPWE
W=35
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
N 2280 -160 2260 -160 {}
N 2260 -160 2260 -230 {}
N 2280 -130 2280 345 {}
N 2320 -160 2360 -160 {}
C {lab_pin.sym} 2360 -160 0 1 {name=l107 lab=we_s}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -290 0 0 {name=MPTW[8:0]
W=2
L=16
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
N 2120 -260 2120 -230 {}
N 2120 -320 2120 -350 {}
N 2120 -350 2160 -350 {}
N 2120 -290 2160 -290 {}
N 2160 -290 2160 -350 {}
C {lab_pin.sym} 2160 -350 0 1 {name=l108 lab=VDD}
N 2080 -290 2040 -290 {}
C {lab_pin.sym} 2040 -290 0 0 {name=l109 lab=IB}
T {WE pair, the RE pair's twin
on the shifted WE and VREF.
Tail nine units W 2 L 16, 250 nA} 2380 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=MNFREF
W=20
L=20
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
N 1580 -230 1580 -260 {}
C {lab_pin.sym} 1580 -260 0 1 {name=l110 lab=VDD}
N 1580 -200 1620 -200 {}
N 1620 -200 1620 -120 {}
N 1580 -170 1580 -90 {}
N 1580 -120 1640 -120 {}
C {lab_pin.sym} 1640 -120 0 1 {name=l111 lab=vref_s}
N 1540 -200 1500 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -60 0 0 {name=MNSREF
W=5
L=20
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
N 1540 -60 1500 -60 {}
C {lab_pin.sym} 1500 -60 0 0 {name=l112 lab=vbn}
N 1580 -60 1620 -60 {}
C {lab_pin.sym} 1620 -60 0 1 {name=l113 lab=VSS}
N 1580 -30 1580 -10 {}
N 1580 -10 1620 -10 {}
C {lab_pin.sym} 1620 -10 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 100 0 0 {name=MNFWE
W=20
L=20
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
N 1580 70 1580 40 {}
C {lab_pin.sym} 1580 40 0 1 {name=l115 lab=VDD}
N 1580 100 1620 100 {}
N 1620 100 1620 180 {}
N 1580 130 1580 210 {}
N 1580 180 1640 180 {}
C {lab_pin.sym} 1640 180 0 1 {name=l116 lab=we_s}
N 1540 100 1500 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 240 0 0 {name=MNSWE
W=5
L=20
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
N 1540 240 1500 240 {}
C {lab_pin.sym} 1500 240 0 0 {name=l117 lab=vbn}
N 1580 240 1620 240 {}
C {lab_pin.sym} 1620 240 0 1 {name=l118 lab=VSS}
N 1580 270 1580 290 {}
N 1580 290 1620 290 {}
C {lab_pin.sym} 1620 290 0 1 {name=l119 lab=VSS}
T {level shift: matched NMOS followers
W 20 L 20, 400 um^2, for their flicker
noise, which reaches the cell directly
(0.17 mV sigma each). Each sits in
its own deep n-well with bulk on source:
with bulk on VSS the body effect cut the
WE path's gain to about 0.8. Sinks
W 5 L 20 on vbn, 100 nA, 100 um^2.
Off in power-down with vbn} 1250 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -500 0 0 {name=MPCMSW
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2720 -420 0 0 {name=MNCM
W=0.42
L=8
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
N 2740 -530 2740 -550 {}
N 2740 -550 2780 -550 {}
N 2740 -500 2780 -500 {}
N 2780 -500 2780 -550 {}
C {lab_pin.sym} 2780 -550 0 1 {name=l120 lab=VDD}
N 2700 -500 2670 -500 {}
C {lab_pin.sym} 2670 -500 0 0 {name=l121 lab=ceb}
N 2740 -470 2740 -450 {}
N 2740 -390 2740 -360 {}
N 2740 -360 2780 -360 {}
C {lab_pin.sym} 2780 -360 0 1 {name=l122 lab=br}
N 2740 -420 2780 -420 {}
C {lab_pin.sym} 2780 -420 0 1 {name=l123 lab=VSS}
N 2700 -420 2670 -420 {}
C {lab_pin.sym} 2670 -420 0 0 {name=l124 lab=RE}
T {common-mode clamp W 0.42 L 8: with the
cell's common mode run up, both pairs saturate
against each other and x gets only the trim's
8 nA. Once RE is a threshold above br (about
0.2 V), MNCM feeds br, the fold lifts x and the
sink turns on. Long and narrow, so that at
RE = 0.55 V and ff_hot it leaks under 1 nA.
Cut with CE_EN low} 2820 -560 0 0 0.2 0.2 {}
N 1880 -570 1820 -570 {}
N 2360 -570 2420 -570 {}
C {lab_pin.sym} 1880 -570 0 1 {name=l125 lab=tl}
C {lab_pin.sym} 2360 -570 0 0 {name=l126 lab=tr}
C {lab_pin.sym} 2120 -230 0 1 {name=l127 lab=tailw}
N 4800 300 5000 300 {}
N 5000 300 5000 330 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 360 0 0 {name=CC[27:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 5000 390 5000 410 {}
N 5000 410 5000 430 {}
N 5000 410 5080 410 {}
C {lab_pin.sym} 5000 410 0 0 {name=l200 lab=cz}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 460 0 0 {name=RCZ
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 4980 460 4940 460 {}
C {lab_pin.sym} 4940 460 0 0 {name=l201 lab=VSS}
N 5000 490 5000 540 {}
C {iopin.sym} 5000 540 1 0 {name=p11 lab=WE_COMP}
C {capa.sym} 5080 440 0 0 {name=C9
m=1
value=0.4p}
C {lab_pin.sym} 5080 470 0 1 {name=l203 lab=VSS}
T {compensation branch from CE to WE:
28 MIM units W 30 L 30, 51 pF, and RCZ
5 kohm. With a resistor cell the CE current
still meets CC, so the crossover stays near
Gm/CC. RCZ puts a zero near 4 Mrad/s and
holds the loop gain at Gm RCZ = 0.6 above it.
C9 estimates the bottom plate's wiring} 5100 300 0 0 0.2 0.2 {}
