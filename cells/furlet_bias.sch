v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1760 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1760 300 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1760 -60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 1420 -680 0 1 {name=p4 lab=IB_CTRL}
C {devices/iopin.sym} 1420 -640 0 1 {name=p5 lab=IB_REG}
C {devices/iopin.sym} 1420 -600 0 1 {name=p6 lab=IB_MIR}
T {furlet_bias: beta-multiplier current reference, K = 4, three 100 nA sinks and a start-up that acts at DC} -1760 -1000 0 0 0.4 0.4 {}
T {power-down} -1760 -900 0 0 0.35 0.35 {}
T {start-up} -1040 -900 0 0 0.35 0.35 {}
T {core} -180 -900 0 0 0.35 0.35 {}
T {cascode bias} 480 -900 0 0 0.35 0.35 {}
T {output copies} 760 -900 0 0 0.35 0.35 {}
N -1760 -800 1420 -800 {lab=VDD}
N -1760 300 1420 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1640 -120 0 0 {name=MPE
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
C {sky130_fd_pr/nfet_01v8.sym} -1640 0 0 0 {name=MNE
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
T {EN inverter, W 0.42 L 0.5:
L 0.5 against leakage} -1760 150 0 0 0.2 0.2 {}
N -1760 -60 -1660 -60 {lab=EN}
N -1660 -120 -1660 0 {lab=EN}
N -1700 -700 -1700 -60 {lab=EN}
N -1700 -60 -1700 100 {lab=EN}
N -1700 -700 -1440 -700 {lab=EN}
N -1700 100 -340 100 {lab=EN}
N -1620 -90 -1620 -30 {lab=ENB}
N -1620 -60 -720 -60 {lab=ENB}
N -1620 -150 -1620 -800 {lab=VDD}
N -1620 -120 -1600 -120 {lab=VDD}
N -1600 -120 -1600 -160 {lab=VDD}
N -1600 -160 -1620 -160 {lab=VDD}
N -1620 30 -1620 300 {lab=VSS}
N -1620 0 -1600 0 {lab=VSS}
N -1600 0 -1600 40 {lab=VSS}
N -1600 40 -1620 40 {lab=VSS}
C {devices/lab_wire.sym} -1500 -60 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} -1420 -700 0 0 {name=MPD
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
T {W 0.42 L 0.5:
VGP to VDD
when EN is low} -1370 -700 0 0 0.2 0.2 {}
N -1400 -730 -1400 -800 {lab=VDD}
N -1400 -700 -1380 -700 {lab=VDD}
N -1380 -700 -1380 -740 {lab=VDD}
N -1380 -740 -1400 -740 {lab=VDD}
N -1400 -670 -1400 -620 {lab=VGP}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -150 0 0 {name=MND1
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
C {sky130_fd_pr/nfet_01v8.sym} -1180 -150 0 0 {name=MND2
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
T {MND1, MND2 W 0.42 L 0.5:
VGN and VCASN to VSS
when EN is low, so the
outputs are open} -1400 150 0 0 0.2 0.2 {}
N -1280 -180 -1280 -250 {lab=VGN}
N -1320 -150 -1340 -150 {lab=ENB}
N -1340 -150 -1340 -60 {lab=ENB}
N -1280 -120 -1280 300 {lab=VSS}
N -1280 -150 -1260 -150 {lab=VSS}
N -1260 -150 -1260 -110 {lab=VSS}
N -1260 -110 -1280 -110 {lab=VSS}
N -1160 -180 -1160 -560 {lab=VCASN}
N -1200 -150 -1220 -150 {lab=ENB}
N -1220 -150 -1220 -60 {lab=ENB}
N -1160 -120 -1160 300 {lab=VSS}
N -1160 -150 -1140 -150 {lab=VSS}
N -1140 -150 -1140 -110 {lab=VSS}
N -1140 -110 -1160 -110 {lab=VSS}
N -1400 -620 520 -620 {lab=VGP}
N -1160 -560 1140 -560 {lab=VCASN}
N -1280 -250 1140 -250 {lab=VGN}
C {devices/lab_wire.sym} -1250 -620 0 0 {name=l2 sig_type=std_logic lab=VGP}
C {devices/lab_wire.sym} -1100 -560 0 0 {name=l3 sig_type=std_logic lab=VCASN}
C {devices/lab_wire.sym} -1200 -250 0 0 {name=l4 sig_type=std_logic lab=VGN}
C {sky130_fd_pr/pfet_01v8.sym} -940 -700 0 1 {name=MSM1[1:0]
L=8
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} -800 -700 0 0 {name=MSM2
L=8
W=1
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
T {MSM1 2 units, MSM2 1 unit, W 1 L 8:
0.96 nA/um, gm/ID 17.4 at L 8, pfet tt.
MSM2 sources half the MSA current} -1000 -780 0 0 0.2 0.2 {}
N -960 -730 -960 -800 {lab=VDD}
N -960 -700 -980 -700 {lab=VDD}
N -980 -700 -980 -740 {lab=VDD}
N -980 -740 -960 -740 {lab=VDD}
N -920 -700 -820 -700 {lab=SM}
N -960 -650 -880 -650 {lab=SM}
N -880 -650 -880 -700 {lab=SM}
N -960 -670 -960 -380 {lab=SM}
C {devices/lab_wire.sym} -960 -480 0 0 {name=l5 sig_type=std_logic lab=SM}
N -780 -730 -780 -800 {lab=VDD}
N -780 -700 -760 -700 {lab=VDD}
N -760 -700 -760 -740 {lab=VDD}
N -760 -740 -780 -740 {lab=VDD}
N -780 -670 -780 -380 {lab=SENSE}
C {sky130_fd_pr/nfet_01v8.sym} -940 -350 0 1 {name=MSA
L=16
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} -800 -350 0 0 {name=MSN
L=16
W=0.5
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
T {MSA W 0.5 L 16: 1.9 nA,
gm/ID 23.5 (nfet tt, L 8 table
at the same current per square).
MSN the same unit with its source
on NR: 0.55 nA, a third of MSA} -1000 -220 0 0 0.2 0.2 {}
N -960 -320 -960 300 {lab=VSS}
N -960 -350 -980 -350 {lab=VSS}
N -980 -350 -980 -310 {lab=VSS}
N -980 -310 -960 -310 {lab=VSS}
N -920 -350 -820 -350 {lab=VGN}
N -870 -350 -870 -250 {lab=VGN}
N -780 -320 -780 -290 {lab=NR}
N -780 -290 -100 -290 {lab=NR}
C {devices/lab_wire.sym} -500 -290 0 0 {name=l6 sig_type=std_logic lab=NR}
N -780 -350 -760 -350 {lab=VSS}
N -760 -350 -760 300 {lab=VSS}
N -780 -420 -480 -420 {lab=SENSE}
C {devices/lab_wire.sym} -700 -420 0 0 {name=l7 sig_type=std_logic lab=SENSE}
C {sky130_fd_pr/nfet_01v8.sym} -680 -350 0 0 {name=MSR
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
N -660 -380 -660 -420 {lab=SENSE}
N -700 -350 -720 -350 {lab=ENB}
N -720 -350 -720 -60 {lab=ENB}
N -660 -320 -660 300 {lab=VSS}
N -660 -350 -640 -350 {lab=VSS}
N -640 -350 -640 -310 {lab=VSS}
N -640 -310 -660 -310 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 -350 0 0 {name=CS
model=cap_mim_m3_1
W=3
L=3
MF=1
spiceprefix=X
}
N -560 -380 -560 -420 {lab=SENSE}
N -560 -320 -560 300 {lab=VSS}
T {MSR W 0.42 L 0.5: SENSE low
when EN is low. CS MIM 3 x 3,
about 20 fF: holds SENSE low
while VDD ramps} -720 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 -700 0 0 {name=MPI
L=0.5
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} -460 -350 0 0 {name=MNI
L=2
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
T {MPI W 1 L 0.5, MNI W 0.42 L 2:
KICK inverter, the long MNI
keeps its threshold near VDD/2} -420 -780 0 0 0.2 0.2 {}
N -480 -700 -480 -350 {lab=SENSE}
N -440 -670 -440 -380 {lab=KICK}
C {devices/lab_wire.sym} -440 -600 0 0 {name=l8 sig_type=std_logic lab=KICK}
N -440 -730 -440 -800 {lab=VDD}
N -440 -700 -420 -700 {lab=VDD}
N -420 -700 -420 -740 {lab=VDD}
N -420 -740 -440 -740 {lab=VDD}
N -440 -320 -440 300 {lab=VSS}
N -440 -350 -420 -350 {lab=VSS}
N -420 -350 -420 -310 {lab=VSS}
N -420 -310 -440 -310 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -500 0 0 {name=MK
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 -350 0 0 {name=MKE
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
T {MK W 0.42 L 16: pulls VGP down.
The long channel keeps the
overshoot near 2.7 uA at tt
(past the tables, simulated).
MKE W 0.42 L 0.5: no kick
when EN is low} -360 -220 0 0 0.2 0.2 {}
N -440 -500 -320 -500 {lab=KICK}
N -280 -530 -280 -620 {lab=VGP}
N -280 -470 -280 -380 {lab=NK}
C {devices/lab_wire.sym} -280 -420 0 0 {name=l9 sig_type=std_logic lab=NK}
N -280 -500 -260 -500 {lab=VSS}
N -260 -500 -260 -350 {lab=VSS}
N -320 -350 -340 -350 {lab=EN}
N -340 -350 -340 100 {lab=EN}
N -280 -320 -280 300 {lab=VSS}
N -280 -350 -260 -350 {lab=VSS}
N -260 -350 -260 -310 {lab=VSS}
N -260 -310 -280 -310 {lab=VSS}
T {SENSE weighs MSA, mirrored at half, against MSN, whose source sits on NR.
Below about a quarter of the reference current MSN wins, SENSE falls
and KICK turns MK on, whatever EN did before. At the operating point MSN
carries a third of MSA, SENSE sits near VDD and MK carries only leakage.} -1000 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -700 0 1 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -700 0 0 {name=MP1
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
T {MP1, MP2 W 4 L 4: 25 nA/um, gm/ID 17
at L 4, pfet tt. Gain 1900 hides the
0.3 to 0.6 V between the two drains} -40 -780 0 0 0.2 0.2 {}
N -100 -730 -100 -800 {lab=VDD}
N -100 -700 -120 -700 {lab=VDD}
N -120 -700 -120 -740 {lab=VDD}
N -120 -740 -100 -740 {lab=VDD}
N 200 -730 200 -800 {lab=VDD}
N 200 -700 220 -700 {lab=VDD}
N 220 -700 220 -740 {lab=VDD}
N 220 -740 200 -740 {lab=VDD}
N -60 -700 160 -700 {lab=VGP}
N 0 -700 0 -620 {lab=VGP}
N -100 -670 -100 -620 {lab=VGP}
N -100 -620 -100 -530 {lab=VGP}
N 200 -670 200 -530 {lab=VGN}
N 200 -600 260 -600 {lab=VGN}
N 260 -600 260 -250 {lab=VGN}
C {sky130_fd_pr/nfet_01v8.sym} -80 -500 0 1 {name=MC2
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -500 0 0 {name=MC1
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
T {MC1, MC2 W 4 L 1: 25 nA/um,
gm/ID 24 at L 1, nfet tt. The MN1
diode is taken at the MC1 drain} -40 -480 0 0 0.2 0.2 {}
N -60 -500 160 -500 {lab=VCASN}
N 40 -500 40 -560 {lab=VCASN}
N -100 -470 -100 -380 {lab=N2}
C {devices/lab_wire.sym} -100 -410 0 0 {name=l10 sig_type=std_logic lab=N2}
N 200 -470 200 -380 {lab=N1}
C {devices/lab_wire.sym} 200 -400 0 0 {name=l11 sig_type=std_logic lab=N1}
N -100 -500 -140 -500 {lab=VSS}
N -140 -500 -140 300 {lab=VSS}
N 200 -500 220 -500 {lab=VSS}
N 220 -500 220 300 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -80 -350 0 1 {name=MN2[3:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -350 0 0 {name=MN1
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
T {MN1 unit W 8 L 4: 12.5 nA/um,
gm/ID 24 at L 4, nfet tt.
MN2 K = 4 units of MN1} -40 -330 0 0 0.2 0.2 {}
N -60 -350 160 -350 {lab=VGN}
N 40 -350 40 -250 {lab=VGN}
N -100 -350 -140 -350 {lab=VSS}
N 200 -350 220 -350 {lab=VSS}
N 200 -320 200 300 {lab=VSS}
N -100 -320 -100 -200 {lab=NR}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -170 0 0 {name=R1
L=110.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -90 0 0 {name=R2
L=110.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -10 0 0 {name=R3
L=110.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 70 0 0 {name=R4
L=110.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R1 to R4, 4 x 110.4 um, about 443 kohm:
n UT ln 4 / R, less the MSN current,
gives 100 nA at tt} -60 -150 0 0 0.2 0.2 {}
N -100 -140 -100 -120 {lab=NR1}
C {devices/lab_wire.sym} -100 -130 0 0 {name=l12 sig_type=std_logic lab=NR1}
N -100 -60 -100 -40 {lab=NR2}
C {devices/lab_wire.sym} -100 -50 0 0 {name=l13 sig_type=std_logic lab=NR2}
N -100 20 -100 40 {lab=NR3}
C {devices/lab_wire.sym} -100 30 0 0 {name=l14 sig_type=std_logic lab=NR3}
N -100 100 -100 300 {lab=VSS}
N -120 -170 -140 -170 {lab=VSS}
N -120 -90 -140 -90 {lab=VSS}
N -120 -10 -140 -10 {lab=VSS}
N -120 70 -140 70 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -700 0 0 {name=MPB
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
C {sky130_fd_pr/nfet_01v8.sym} 560 -500 0 0 {name=MB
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
T {MPB W 2 L 4: half of MP1, 75 nA,
gm/ID 16.5 at L 4, pfet tt} 620 -780 0 0 0.2 0.2 {}
T {MB W 0.42 L 8: 179 nA/um,
gm/ID 16 at L 8, nfet tt.
Sets 0.13 V on MN1 and
the copies} 620 -480 0 0 0.2 0.2 {}
N 580 -730 580 -800 {lab=VDD}
N 580 -700 600 -700 {lab=VDD}
N 600 -700 600 -740 {lab=VDD}
N 600 -740 580 -740 {lab=VDD}
N 540 -700 520 -700 {lab=VGP}
N 520 -700 520 -620 {lab=VGP}
N 580 -670 580 -560 {lab=VCASN}
N 580 -560 580 -530 {lab=VCASN}
N 540 -500 520 -500 {lab=VCASN}
N 520 -500 520 -560 {lab=VCASN}
N 580 -470 580 300 {lab=VSS}
N 580 -500 600 -500 {lab=VSS}
N 600 -500 600 -460 {lab=VSS}
N 600 -460 580 -460 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -500 0 0 {name=MOC1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -350 0 0 {name=MO1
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
N 760 -500 740 -500 {lab=VCASN}
N 740 -500 740 -560 {lab=VCASN}
N 760 -350 740 -350 {lab=VGN}
N 740 -350 740 -250 {lab=VGN}
N 800 -470 800 -380 {lab=D1}
C {devices/lab_wire.sym} 800 -410 0 0 {name=l15 sig_type=std_logic lab=D1}
N 800 -320 800 300 {lab=VSS}
N 800 -500 820 -500 {lab=VSS}
N 820 -500 820 300 {lab=VSS}
N 800 -350 820 -350 {lab=VSS}
N 800 -530 800 -680 {lab=IB_CTRL}
N 800 -680 1420 -680 {lab=IB_CTRL}
C {sky130_fd_pr/nfet_01v8.sym} 980 -500 0 0 {name=MOC2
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -350 0 0 {name=MO2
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
N 960 -500 940 -500 {lab=VCASN}
N 940 -500 940 -560 {lab=VCASN}
N 960 -350 940 -350 {lab=VGN}
N 940 -350 940 -250 {lab=VGN}
N 1000 -470 1000 -380 {lab=D2}
C {devices/lab_wire.sym} 1000 -410 0 0 {name=l16 sig_type=std_logic lab=D2}
N 1000 -320 1000 300 {lab=VSS}
N 1000 -500 1020 -500 {lab=VSS}
N 1020 -500 1020 300 {lab=VSS}
N 1000 -350 1020 -350 {lab=VSS}
N 1000 -530 1000 -640 {lab=IB_REG}
N 1000 -640 1420 -640 {lab=IB_REG}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -500 0 0 {name=MOC3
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -350 0 0 {name=MO3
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
N 1160 -500 1140 -500 {lab=VCASN}
N 1140 -500 1140 -560 {lab=VCASN}
N 1160 -350 1140 -350 {lab=VGN}
N 1140 -350 1140 -250 {lab=VGN}
N 1200 -470 1200 -380 {lab=D3}
C {devices/lab_wire.sym} 1200 -410 0 0 {name=l17 sig_type=std_logic lab=D3}
N 1200 -320 1200 300 {lab=VSS}
N 1200 -500 1220 -500 {lab=VSS}
N 1220 -500 1220 300 {lab=VSS}
N 1200 -350 1220 -350 {lab=VSS}
N 1200 -530 1200 -600 {lab=IB_MIR}
N 1200 -600 1420 -600 {lab=IB_MIR}
T {MOC1 to MOC3 as MC1,
MO1 to MO3 copies of MN1,
32 um2 each for matching.
Each copy holds from 0.1 V
and sinks from the
consumer's PMOS diode} 1250 -330 0 0 0.2 0.2 {}
T {wire-load estimates, CW1 to CW13, until layout} -1000 500 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 270 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 300 240 300 -620 {lab=VGP}
C {devices/capa.sym} 340 270 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 340 240 340 -560 {lab=VCASN}
C {devices/capa.sym} 380 270 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 380 240 380 -250 {lab=VGN}
T {wire load} 280 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 -420 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 240 -450 200 -450 {lab=N1}
N 240 -390 220 -390 {lab=VSS}
T {wire load} 250 -470 0 0 0.15 0.15 {}
C {devices/capa.sym} -180 -420 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N -180 -450 -100 -450 {lab=N2}
N -180 -390 -140 -390 {lab=VSS}
T {wire load} -240 -470 0 0 0.15 0.15 {}
C {devices/capa.sym} -200 270 0 0 {name=CW6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N -200 240 -200 -290 {lab=NR}
T {wire load} -230 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 860 -420 0 0 {name=CW7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 860 -450 800 -450 {lab=D1}
N 860 -390 820 -390 {lab=VSS}
C {devices/capa.sym} 1060 -420 0 0 {name=CW8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 1060 -450 1000 -450 {lab=D2}
N 1060 -390 1020 -390 {lab=VSS}
C {devices/capa.sym} 1260 -420 0 0 {name=CW9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 1260 -450 1200 -450 {lab=D3}
N 1260 -390 1220 -390 {lab=VSS}
T {wire loads} 1270 -470 0 0 0.15 0.15 {}
C {devices/capa.sym} -1020 270 0 0 {name=CW10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N -1020 240 -1020 -450 {lab=SM}
N -1020 -450 -960 -450 {lab=SM}
C {devices/capa.sym} -600 270 0 0 {name=CW11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N -600 240 -600 -420 {lab=SENSE}
C {devices/capa.sym} -400 270 0 0 {name=CW12
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N -400 240 -400 -500 {lab=KICK}
C {devices/capa.sym} -1080 270 0 0 {name=CW13
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N -1080 240 -1080 -60 {lab=ENB}
T {wire loads} -1100 320 0 0 0.2 0.2 {}
