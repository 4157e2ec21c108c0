v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furlet_reg: folded-cascode regulation amplifier with a flat gain, and a follower that drives the mirror gate G} -400 -660 0 0 0.4 0.4 {}
N -400 -500 1700 -500 {lab=VDD}
N -400 500 1700 500 {lab=VSS}
C {iopin.sym} -400 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 500 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1300 340 0 0 {name=p3 lab=EN}
C {ipin.sym} 960 200 0 1 {name=p4 lab=VREF}
C {ipin.sym} 100 200 0 0 {name=p5 lab=WE}
C {opin.sym} 1600 150 0 0 {name=p6 lab=G}
C {iopin.sym} -400 -300 0 1 {name=p7 lab=IB}
T {bias} -360 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -350 0 0 {name=MIB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -350 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -280 -380 -280 -500 {lab=VDD}
N -280 -320 -280 -300 {lab=IB}
N -400 -300 -320 -300 {lab=IB}
N -320 -300 -280 -300 {lab=IB}
N -320 -350 -320 -300 {lab=IB}
N -320 -350 -320 -440 {lab=IB}
N -320 -440 -120 -440 {lab=IB}
N -120 -440 280 -440 {lab=IB}
N 280 -440 660 -440 {lab=IB}
T {IB diode, 100 nA; every mirror} -390 -260 0 0 0.2 0.2 {}
T {below is W 1 L 4 units of it} -390 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -350 0 0 {name=MPB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -350 0 0 {name=l2 sig_type=std_logic lab=VDD}
N -80 -380 -80 -500 {lab=VDD}
N -120 -350 -120 -440 {lab=IB}
N -80 -320 -80 240 {lab=NB}
N -80 240 -80 270 {lab=NB}
C {lab_wire.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=MNB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -80 330 -80 500 {lab=VSS}
N -120 300 -120 240 {lab=NB}
N -120 240 -80 240 {lab=NB}
N -80 240 30 240 {lab=NB}
N 30 240 30 300 {lab=NB}
T {nfet diode; NB sets the tail,} -200 360 0 0 0.2 0.2 {}
T {replica and follower sinks} -200 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 300 0 0 {name=MNV W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 300 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 70 330 70 500 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 -100 0 0 {name=MPV W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -100 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 70 -130 70 -500 {lab=VDD}
N 70 -70 70 -50 {lab=VCP}
N 70 -50 70 270 {lab=VCP}
N 30 -100 30 -50 {lab=VCP}
N 30 -50 70 -50 {lab=VCP}
N 70 -50 250 -50 {lab=VCP}
N 250 -50 250 -140 {lab=VCP}
N 250 -140 280 -140 {lab=VCP}
C {lab_wire.sym} 200 -50 0 0 {name=l7 sig_type=std_logic lab=VCP}
T {long narrow diode: 0.22 V across the fold sources} 90 -90 0 0 0.2 0.2 {}
T {input pair} 400 -620 0 0 0.3 0.3 {}
N 100 200 130 200 {lab=WE}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MI1 W=7 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 170 170 170 -260 {lab=FA}
N 170 -260 320 -260 {lab=FA}
N 170 230 170 420 {lab=TAIL}
N 170 420 520 420 {lab=TAIL}
N 520 420 870 420 {lab=TAIL}
N 870 420 870 230 {lab=TAIL}
T {W 7 L 2 at 100 nA: gm/ID 21 (nfet tt);} 190 100 0 0 0.2 0.2 {}
T {Kp = gm R_L, about 4} 190 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 890 200 0 1 {name=MI2 W=7 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 960 200 910 200 {lab=VREF}
N 870 170 870 -260 {lab=FB}
N 870 -260 720 -260 {lab=FB}
T {matched to MI1} 910 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MT[1:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 450 0 1 {name=l11 sig_type=std_logic lab=NB}
N 520 480 520 500 {lab=VSS}
T {tail, 200 nA: the output swings} 540 440 0 0 0.2 0.2 {}
T {G by 100 nA x R_L, 0.15 V each way} 540 460 0 0 0.2 0.2 {}
T {folded cascode} 300 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=MFA[2:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 320 -380 320 -500 {lab=VDD}
N 280 -350 280 -440 {lab=IB}
N 320 -320 320 -260 {lab=FA}
N 320 -260 320 -230 {lab=FA}
T {fold source, 300 nA} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MC1 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -200 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 280 -200 280 -140 {lab=VCP}
N 280 -140 660 -140 {lab=VCP}
N 660 -140 660 -200 {lab=VCP}
N 660 -200 680 -200 {lab=VCP}
N 320 -170 320 240 {lab=NA}
N 320 240 320 270 {lab=NA}
C {lab_wire.sym} 320 100 0 0 {name=l14 sig_type=std_logic lab=NA}
T {cascode} 340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MM1 W=1.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 320 330 320 500 {lab=VSS}
N 280 300 280 240 {lab=NA}
N 280 240 320 240 {lab=NA}
N 320 240 660 240 {lab=NA}
N 660 240 660 300 {lab=NA}
N 660 300 680 300 {lab=NA}
T {mirror, 200 nA} 340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -350 0 0 {name=MFB[2:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -350 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 720 -380 720 -500 {lab=VDD}
N 660 -440 660 -350 {lab=IB}
N 660 -350 680 -350 {lab=IB}
N 720 -320 720 -260 {lab=FB}
N 720 -260 720 -230 {lab=FB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MC2 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -200 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 720 -170 720 0 {lab=A}
N 720 0 720 270 {lab=A}
C {lab_wire.sym} 720 100 0 0 {name=l18 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MM2 W=1.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 300 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 720 330 720 500 {lab=VSS}
C {lab_wire.sym} 500 420 0 0 {name=l20 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 250 -260 0 0 {name=l21 sig_type=std_logic lab=FA}
C {lab_wire.sym} 800 -260 0 0 {name=l22 sig_type=std_logic lab=FB}
T {load and level} 960 -620 0 0 0.3 0.3 {}
N 720 0 1000 0 {lab=A}
N 1000 0 1000 -70 {lab=A}
N 1000 0 1480 0 {lab=A}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -100 0 0 {name=RL L=1200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {R_L, 1.2 Mohm: 100 nA of the} 1020 -120 0 0 0.2 0.2 {}
T {tail swings A by 0.15 V} 1020 -100 0 0 0.2 0.2 {}
N 1000 -130 1000 -300 {lab=VRA}
N 1000 -300 1080 -300 {lab=VRA}
N 1080 -300 1160 -300 {lab=VRA}
N 1080 -300 1080 -370 {lab=VRA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -400 2 0 {name=CVRA[2:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1080 -430 1080 -500 {lab=VDD}
T {5.4 pF holds VRA for AC, so RL alone} 880 -470 0 0 0.2 0.2 {}
T {sets Kp at the 1 uA crossover} 880 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -380 0 0 {name=MPRF[1:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -380 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -380 0 1 {name=l25 sig_type=std_logic lab=IB}
N 1200 -410 1200 -500 {lab=VDD}
N 1200 -350 1200 -300 {lab=VRA}
N 1200 -300 1200 -280 {lab=VRA}
C {lab_wire.sym} 1100 -300 0 0 {name=l26 sig_type=std_logic lab=VRA}
T {200 nA into the follower replica} 1220 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -250 0 0 {name=MRF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 -250 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1160 -250 1160 -300 {lab=VRA}
N 1160 -300 1200 -300 {lab=VRA}
N 1200 -220 1200 -100 {lab=VR}
N 1200 -100 1200 20 {lab=VR}
N 1200 -100 1370 -100 {lab=VR}
C {lab_wire.sym} 1280 -100 0 0 {name=l28 sig_type=std_logic lab=VR}
T {follower replica at the follower's density} 1220 -240 0 0 0.2 0.2 {}
T {(W 4 at 200 nA): VRA = VR + VGS} 1220 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -380 0 0 {name=MREP W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -380 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 1370 -410 1370 -500 {lab=VDD}
N 1370 -350 1370 -330 {lab=VR}
N 1370 -330 1370 -100 {lab=VR}
N 1330 -380 1330 -330 {lab=VR}
N 1330 -330 1370 -330 {lab=VR}
T {sense replica: W 8 L 4 at 100 nA has the} 1390 -360 0 0 0.2 0.2 {}
T {VSG of the W 32 L 16 sense at 100 nA} 1390 -340 0 0 0.2 0.2 {}
T {within 9 mV at all three corners, so G} 1390 -320 0 0 0.2 0.2 {}
T {rests at the 100 nA gate voltage} 1390 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 50 0 0 {name=MNR[2:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 50 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 50 0 1 {name=l31 sig_type=std_logic lab=NB}
N 1200 80 1200 500 {lab=VSS}
T {300 nA: sense replica plus follower replica} 1220 60 0 0 0.2 0.2 {}
T {follower} 1460 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MF W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1520 -30 1520 -500 {lab=VDD}
N 1520 30 1520 150 {lab=G}
N 1520 150 1600 150 {lab=G}
N 1520 150 1520 220 {lab=G}
T {LVT follower, W 12 L 1 at 1 uA: gm about 20 uS} 1540 -60 0 0 0.2 0.2 {}
T {puts the pole of G (5 pF) near 4 Mrad/s; LVT} 1540 -40 0 0 0.2 0.2 {}
T {keeps A below VDD - 0.2 V at ff_hot and 10 nA} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MFS[9:0] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 250 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 250 0 1 {name=l34 sig_type=std_logic lab=NB}
N 1520 280 1520 500 {lab=VSS}
T {follower sink, 1 uA} 1540 240 0 0 0.2 0.2 {}
T {power-down: EN low pulls IB, VR and A to VDD and NB to VSS} 1300 300 0 0 0.2 0.2 {}
N 1300 340 1320 340 {lab=EN}
N 1320 340 1320 420 {lab=EN}
N 1320 340 1340 340 {lab=EN}
N 1320 420 1340 420 {lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 1360 340 0 0 {name=MINP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 340 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 310 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 420 0 0 {name=MINN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 420 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 1380 450 1380 500 {lab=VSS}
N 1380 370 1380 380 {lab=ENB}
N 1380 380 1380 390 {lab=ENB}
N 1380 380 1430 380 {lab=ENB}
C {lab_pin.sym} 1430 380 0 1 {name=l38 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -350 0 0 {name=MPUB W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -350 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -380 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -320 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1780 -350 0 1 {name=l42 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPUR W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -200 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -230 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -170 0 0 {name=l45 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1780 -200 0 1 {name=l46 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -50 0 0 {name=MPUA W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -50 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -80 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -20 0 0 {name=l49 sig_type=std_logic lab=A}
C {lab_pin.sym} 1780 -50 0 1 {name=l50 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MPDN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 100 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 130 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 70 0 0 {name=l53 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1780 100 0 1 {name=l54 sig_type=std_logic lab=ENB}
T {pull-ups and pull-down, minimum size} 1840 -420 0 0 0.2 0.2 {}
