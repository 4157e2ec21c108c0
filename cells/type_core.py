#!/usr/bin/env python3
"""Type out the furlet_reg and furlet_mirror schematics and symbols from their device lists."""

from pathlib import Path

AD = "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0"

class Sheet:
    def __init__(s): s.items=[]; s.n=0
    def lab(s,x,y,net):
        s.n+=1; s.items.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{s.n} sig_type=std_logic lab={net}}}")
    def text(s,x,y,t):
        s.items.append(f"T {{{t}}} {x} {y} 0 0 0.2 0.2 {{}}")
    def mos(s,typ,name,x,y,d,g,src,b,W,L,why):
        s.items.append(f"C {{sky130_fd_pr/{typ}_01v8.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\nnf=1\nmult=1\n{AD}\nmodel={typ}_01v8\nspiceprefix=X\n}}")
        dy = 30 if typ=='pfet' else -30
        s.lab(x+20,y+dy,d); s.lab(x-20,y,g); s.lab(x+20,y-dy,src); s.lab(x+20,y,b)
        s.text(x+45,y+40,why)
    def res(s,name,x,y,p,m,b,L,why):
        s.items.append(f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1}}")
        s.lab(x,y-30,p); s.lab(x,y+30,m); s.lab(x-20,y,b); s.text(x+25,y+20,why)
    def cap(s,name,x,y,p,m,value,why="wire load estimate"):
        s.items.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\"}}")
        s.lab(x,y-30,p); s.lab(x,y+30,m); s.text(x+20,y+35,why)
    def pin(s,kind,x,y,net):
        s.n+=1; s.items.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{s.n} lab={net}}}")
    def write(s,path,title):
        head="v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        open(path,'w').write(head+f"T {{{title}, typed out by cells/type_core.py}} 0 -260 0 0 0.4 0.4 {{}}\n"+"\n".join(s.items)+"\n")

def sym(path,pins,title):
    out=["v {xschem version=3.4.5 file_version=1.2}","G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',"V {}","S {}","E {}"]
    h=20*len(pins)
    out.append(f"L 4 -80 -20 80 -20 {{}}"); out.append(f"L 4 -80 {h} 80 {h} {{}}")
    out.append(f"L 4 -80 -20 -80 {h} {{}}"); out.append(f"L 4 80 -20 80 {h} {{}}")
    for i,(name,d) in enumerate(pins):
        y=i*20
        out.append(f"B 5 -102.5 {y-2.5} -97.5 {y+2.5} {{name={name} dir={d}}}")
        out.append(f"L 7 -100 {y} -80 {y} {{}}")
        out.append(f"T {{{name}}} -75 {y-6} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -60 {h+5} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -60 -40 0 0 0.25 0.25 {{}}")
    open(path,'w').write("\n".join(out)+"\n")

R = str(Path(__file__).resolve().parent) + '/'

# ---------------- furlet_mirror
s=Sheet()
ports=[('VDD','inout'),('VSS','inout'),('EN','in'),('G','in'),('WE','inout'),('IOUT','inout'),('IB','inout')]
for i,(p,d) in enumerate(ports):
    s.pin({'in':'ipin','out':'opin','inout':'iopin'}[d],-400,i*40,p)
# sense and copy, interleaved for the common-centroid array
for i in range(4):
    s.mos('pfet',f'MS{i+1}',i*300,0,'D1','G','VDD','VDD',6,8,f'sense unit {i+1} of 4, 48 um^2. gm/ID 17 at L 8, pfet tt, 100 nA per 24 um')
    s.mos('pfet',f'MK{i+1}',i*300,250,'D2','G','VDD','VDD',6,8,f'copy unit {i+1} of 4, equal to sense')
s.mos('pfet','MC1',1300,0,'WE','VCASP','D1','VDD',20,1,'cascode, gm/ID 17 at L 1 pfet tt, 1 uA. gain 460')
s.mos('pfet','MC2',1300,250,'IOUT','VCASP','D2','VDD',20,1,'copy cascode, equal to MC1')
# bias and VCASP replica
s.mos('pfet','MIB',0,550,'IB','IB','VDD','VDD',1,4,'bias diode, 100 nA, gm/ID 14 at L 4 pfet tt')
s.mos('pfet','MPB',300,550,'NB','IB','VDD','VDD',1,4,'unit copy, 100 nA into MNB')
s.mos('nfet','MNB',600,550,'NB','NB','VSS','VSS',1,4,'nfet unit, gm/ID 21 at L 4 tt, 100 nA')
s.mos('nfet','MNS',900,550,'VCASP','NB','VSS','VSS',1,4,'replica sink, 100 nA')
s.mos('pfet','MRS',1200,550,'X','VCASP','VDD','VDD',0.7,8,'drain drop of the replica. narrow and long so X sits about 0.11 V below VDD at 1 uA density, set in simulation')
s.mos('pfet','MRC',1500,550,'VCASP','VCASP','X','VDD',2,1,'cascode replica, one tenth of MC1 at 100 nA, so the 1 uA VSG')
# power-down
s.mos('pfet','MINP',0,850,'ENB','EN','VDD','VDD',0.42,0.5,'inverter, L 0.5 for low leakage')
s.mos('nfet','MINN',0,1050,'ENB','EN','VSS','VSS',0.42,0.5,'inverter')
s.mos('pfet','MPUG',300,850,'G','EN','VDD','VDD',0.42,0.5,'gate pull-up, sense and copy off')
s.mos('pfet','MPUC',600,850,'VCASP','EN','VDD','VDD',0.42,0.5,'cascode cut-off, WE and IOUT high impedance')
s.mos('pfet','MPUB',900,850,'IB','EN','VDD','VDD',0.42,0.5,'bias pull-up, IB is floating in power-down')
s.mos('nfet','MPDN',1200,1050,'NB','ENB','VSS','VSS',0.42,0.5,'bias pull-down')
# wire loads
for i,(net,val) in enumerate([('G','20f'),('D1','10f'),('D2','10f'),('VCASP','5f'),('X','2f'),('NB','2f'),('IB','2f')]):
    s.cap(f'CW{i+1}',1800+i*150,900,net,'VSS',val)
s.write(R+'furlet_mirror.sch','furlet_mirror: sense and copy devices with matched cascodes')
sym(R+'furlet_mirror.sym',ports,'')

# ---------------- furlet_reg
s=Sheet()
ports=[('VDD','inout'),('VSS','inout'),('EN','in'),('VREF','in'),('WE','in'),('G','out'),('IB','inout')]
for i,(p,d) in enumerate(ports):
    s.pin({'in':'ipin','out':'opin','inout':'iopin'}[d],-400,i*40,p)
s.mos('nfet','MI1',0,0,'FA','WE','TAIL','VSS',7,2,'input, gm/ID 23 at L 2 nfet tt, 0.3 uA')
s.mos('nfet','MI2',300,0,'FB','VREF','TAIL','VSS',7,2,'input, equal to MI1')
for i in range(6):
    s.mos('nfet',f'MT{i+1}',i*300,300,'TAIL','NB','VSS','VSS',1,4,f'tail unit {i+1} of 6, 0.6 uA in all')
for i in range(7):
    s.mos('pfet',f'MFA{i+1}',i*300,-600,'FA','IB','VDD','VDD',1,4,f'fold unit {i+1} of 7, 0.7 uA in all')
    s.mos('pfet',f'MFB{i+1}',i*300,-350,'FB','IB','VDD','VDD',1,4,f'fold unit {i+1} of 7')
s.mos('pfet','MC1',2200,-600,'NA','VCP','FA','VDD',6,1,'cascode, gm/ID 17 at L 1 pfet tt, 0.4 uA')
s.mos('pfet','MC2',2200,-350,'G','VCP','FB','VDD',6,1,'cascode, equal to MC1')
s.mos('nfet','MM1',2200,0,'NA','NA','VSS','VSS',1.5,4,'mirror, gm/ID 17 at L 4 nfet tt, 0.4 uA')
s.mos('nfet','MM2',2500,0,'G','NA','VSS','VSS',1.5,4,'mirror, equal to MM1')
s.res('RL',2800,-300,'G','VR','VSS',320,'load, 320 kohm. sets Kp near 3 with the MREP diode')
s.mos('pfet','MREP',2800,-600,'VR','VR','VDD','VDD',14,2,'replica of the sense gate at 100 nA. VSG 0.975 at L 2 W 14, 0.3 uA, as the sense pair at L 8, pfet tt')
for i in range(3):
    s.mos('nfet',f'MNR{i+1}',2200+i*300,300,'VR','NB','VSS','VSS',1,4,f'replica sink unit {i+1} of 3, 0.3 uA')
s.mos('pfet','MIB',0,650,'IB','IB','VDD','VDD',1,4,'bias diode, 100 nA, gm/ID 14 at L 4 pfet tt')
s.mos('pfet','MPB',300,650,'NB','IB','VDD','VDD',1,4,'unit copy, 100 nA into MNB')
s.mos('nfet','MNB',600,650,'NB','NB','VSS','VSS',1,4,'nfet unit, gm/ID 21 at L 4 tt, 100 nA')
s.mos('nfet','MNV',900,650,'VCP','NB','VSS','VSS',1,4,'cascode bias sink, 100 nA')
s.mos('pfet','MPV',1200,650,'VCP','VCP','VDD','VDD',0.5,20,'long diode, keeps the fold nodes about 0.22 V below VDD')
s.mos('pfet','MINP',0,950,'ENB','EN','VDD','VDD',0.42,0.5,'inverter, L 0.5 for low leakage')
s.mos('nfet','MINN',0,1150,'ENB','EN','VSS','VSS',0.42,0.5,'inverter')
s.mos('pfet','MPUB',300,950,'IB','EN','VDD','VDD',0.42,0.5,'bias pull-up, IB is floating in power-down')
s.mos('pfet','MPUR',600,950,'VR','EN','VDD','VDD',0.42,0.5,'load pull-up, G follows VDD')
s.mos('nfet','MPDN',900,1150,'NB','ENB','VSS','VSS',0.42,0.5,'bias pull-down')
for i,(net,val) in enumerate([('FA','3f'),('FB','3f'),('NA','2f'),('TAIL','3f'),('VR','5f'),('NB','5f'),('VCP','3f'),('IB','5f')]):
    s.cap(f'CW{i+1}',1600+i*150,1000,net,'VSS',val)
s.write(R+'furlet_reg.sch','furlet_reg: folded-cascode regulation amplifier with a flat gain')
sym(R+'furlet_reg.sym',ports,'')
