v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {furlet_mirror: sense and copy devices with matched cascodes, and the regulation loop's capacitor on WE} -200 -560 0 0 0.4 0.4 {}
N -200 -400 1300 -400 {lab=VDD}
N -200 400 1300 400 {lab=VSS}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1000 160 0 0 {name=p3 lab=EN}
C {ipin.sym} 400 -360 0 0 {name=p4 lab=G}
C {iopin.sym} 760 0 0 0 {name=p5 lab=WE}
C {iopin.sym} 1100 -60 0 0 {name=p6 lab=IOUT}
C {iopin.sym} -100 -250 0 1 {name=p7 lab=IB}
T {bias for VCASP} -60 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MIB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -330 20 -400 {lab=VDD}
N 20 -270 20 -250 {lab=IB}
N -100 -250 -20 -250 {lab=IB}
N -20 -250 20 -250 {lab=IB}
N -20 -300 -20 -250 {lab=IB}
N 20 -250 110 -250 {lab=IB}
N 110 -250 110 -300 {lab=IB}
N 110 -300 130 -300 {lab=IB}
T {IB diode, 100 nA} -100 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -300 0 0 {name=MPB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -300 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 170 -330 170 -400 {lab=VDD}
N 170 -270 170 150 {lab=NB}
N 170 150 170 170 {lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MNB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 200 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 170 230 170 400 {lab=VSS}
N 130 200 130 150 {lab=NB}
N 130 150 170 150 {lab=NB}
N 170 150 260 150 {lab=NB}
N 260 150 260 200 {lab=NB}
N 260 200 280 200 {lab=NB}
T {100 nA copy into the nfet diode} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNS W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 320 230 320 400 {lab=VSS}
T {replica sink, 100 nA} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MRS W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 320 -330 320 -400 {lab=VDD}
N 320 -270 320 -130 {lab=X}
T {drop device in triode: its 0.2 to 0.3 V is the} 200 -250 0 0 0.2 0.2 {}
T {sense drain's room at 1 uA, above VDSAT 0.13 V} 200 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MRC W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -100 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 320 -70 320 -40 {lab=VCASP}
N 320 -40 320 170 {lab=VCASP}
N 280 -300 240 -300 {lab=VCASP}
N 240 -300 240 -100 {lab=VCASP}
N 280 -100 240 -100 {lab=VCASP}
N 240 -100 240 -40 {lab=VCASP}
N 240 -40 320 -40 {lab=VCASP}
T {cascode replica, W 2 at 100 nA is} 340 -90 0 0 0.2 0.2 {}
T {the W 20 cascode's 1 uA density} 340 -70 0 0 0.2 0.2 {}
N 320 -40 440 -40 {lab=VCASP}
N 440 -40 440 -150 {lab=VCASP}
N 440 -150 480 -150 {lab=VCASP}
T {sense} 480 -520 0 0 0.3 0.3 {}
N 400 -360 460 -360 {lab=G}
N 460 -360 460 -300 {lab=G}
N 460 -300 480 -300 {lab=G}
N 460 -360 860 -360 {lab=G}
N 860 -360 860 -300 {lab=G}
N 860 -300 880 -300 {lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MS[7:0] W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -300 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 520 -330 520 -400 {lab=VDD}
N 520 -270 520 -180 {lab=D1}
T {8 units W 4 L 16, 512 um^2 a side:} 540 -280 0 0 0.2 0.2 {}
T {0.37 mV pair sigma from 5.86 mV um,} 540 -260 0 0 0.2 0.2 {}
T {gm/ID 17 at 100 nA (pfet tt), so} 540 -240 0 0 0.2 0.2 {}
T {about 0.8% gain sigma} 540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MC1 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -150 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {sense cascode, L 1 for} 540 -140 0 0 0.2 0.2 {}
T {gain over 200 at 10 nA} 540 -120 0 0 0.2 0.2 {}
N 520 -120 520 0 {lab=WE}
N 520 0 640 0 {lab=WE}
N 640 0 760 0 {lab=WE}
N 640 0 640 70 {lab=WE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=CWE[11:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 640 130 640 400 {lab=VSS}
T {12 units of 30 x 30 um, 21.8 pF:} 660 120 0 0 0.2 0.2 {}
T {the regulation loop's dominant pole,} 660 140 0 0 0.2 0.2 {}
T {so it crosses near 250 kHz at 1 uA} 660 160 0 0 0.2 0.2 {}
T {copy} 880 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MK[7:0] W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -300 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 920 -330 920 -400 {lab=VDD}
N 920 -270 920 -180 {lab=D2}
T {equal to the sense units} 940 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MC2 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -150 0 1 {name=l11 sig_type=std_logic lab=VCASP}
T {equal to the sense cascode} 940 -140 0 0 0.2 0.2 {}
N 920 -120 920 -60 {lab=IOUT}
N 920 -60 1100 -60 {lab=IOUT}
T {power-down: EN low pulls G, VCASP and IB to VDD and NB to VSS} 1000 80 0 0 0.2 0.2 {}
N 1000 160 1040 160 {lab=EN}
N 1040 160 1040 240 {lab=EN}
N 1040 240 1060 240 {lab=EN}
N 1040 160 1060 160 {lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 1080 160 0 0 {name=MINP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 160 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 130 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MINN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 240 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 1100 270 1100 400 {lab=VSS}
N 1100 190 1100 200 {lab=ENB}
N 1100 200 1100 210 {lab=ENB}
N 1100 200 1160 200 {lab=ENB}
C {lab_pin.sym} 1160 200 0 1 {name=l15 sig_type=std_logic lab=ENB}
T {EN inverter, minimum} 1120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=MPUG W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -300 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 1270 -330 1270 -400 {lab=VDD}
C {lab_pin.sym} 1270 -270 0 0 {name=l17 sig_type=std_logic lab=G}
C {lab_pin.sym} 1230 -300 0 1 {name=l18 sig_type=std_logic lab=EN}
T {G pull-up} 1290 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -150 0 0 {name=MPUC W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -150 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -180 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -120 0 0 {name=l21 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1230 -150 0 1 {name=l22 sig_type=std_logic lab=EN}
T {VCASP pull-up} 1290 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MPUB W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 30 0 0 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1230 0 0 1 {name=l26 sig_type=std_logic lab=EN}
T {IB pull-up} 1290 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MPDN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1270 330 1270 400 {lab=VSS}
C {lab_pin.sym} 1270 270 0 0 {name=l28 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1230 300 0 1 {name=l29 sig_type=std_logic lab=ENB}
T {NB pull-down} 1290 320 0 0 0.2 0.2 {}
C {lab_wire.sym} 220 150 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_wire.sym} 380 -40 0 0 {name=l47 sig_type=std_logic lab=VCASP}
C {lab_wire.sym} 320 -200 0 0 {name=l48 sig_type=std_logic lab=X}
C {lab_wire.sym} 520 -220 0 0 {name=l49 sig_type=std_logic lab=D1}
C {lab_wire.sym} 920 -220 0 0 {name=l50 sig_type=std_logic lab=D2}
