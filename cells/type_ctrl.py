"""Types out cells/furlet_ctrl.sch and .sym from the device list in gen.py."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ctrl_devices as gen
gen.build()
NOTES = {
 'MPIB1': 'IB diode, two 50 nA units;pfet unit W 1 L 8: gm/ID 13.9,;vdsat 0.11 V at 50 nA (pfet tt)',
 'MPNB': 'one unit into the nfet bias',
 'MNB': 'nfet unit W 0.5 L 4:;gm/ID 20.7 at 50 nA (nfet tt)',
 'MPCN': 'one unit for VCN',
 'MNCN1': 'VCN diode, L 16 as two L 8',
 'MNCP': 'one unit for VCP',
 'MPCP1': 'VCP diode, L 16 as two L 8',
 'MNBT': 'one unit for the top bias',
 'MPBT1': 'top bias diode, one stack unit',
 'MPT1': 'PMOS tail, 4 units, 200 nA',
 'MPRE': '70 um^2 for 1 mV pair sigma;gm/ID 18.2 at L 2 (pfet tt):;35 um for 100 nA;bulk on the tail to save headroom;at 1.62 V',
 'MPSET': 'matched to MPRE',
 'MNT1': 'NMOS tail, 3 units, 150 nA;less than the PMOS tail, so RE wins;when both pairs saturate',
 'MNREF': '25 um^2; gm/ID 22.0 at L 8;(nfet tt): 3.1 um for 75 nA;gm close to the PMOS pair',
 'MNWE': 'matched to MNREF',
 'MPTL11': 'top source, four stack units;of L 32 (4 x L 8), 200 nA;gm/ID 8.6: load mismatch;0.6 mV at the input',
 'MPTR11': 'matched to the left stacks',
 'MPCL': 'PMOS cascode; gm/ID 17.4;at L 1, 125 nA (pfet tt)',
 'MPCR': 'matched to MPCL',
 'MNCL': 'NMOS cascode; gm/ID 23;at L 1, 125 nA (nfet tt)',
 'MNCR': 'matched to MNCL',
 'MNBL1': 'mirror, L 32 as four L 8;gm/ID 11 at 225 nA: 0.4 mV;at the input',
 'MNBR1': 'matched to the left stack',
 'MNOUT': 'class-A sink; gm/ID 20.6;at L 1 (nfet tt): 2 um for 0.7 uA;sinks several uA at wake-up',
 'MNSRC': 'CE_EN source switch,;short and wide for low Ron',
 'MPLD1': 'class-A load, 12 units,;600 nA',
 'RZ1': 'nulling resistor, 6.5 Mohm;as ten 700 um segments;sets the proportional gain',
 'CC': 'Miller capacitor, 20 pF',
 'MPPRE': 'precharge, one unit',
 'MNPRE': 'While CE_EN is low, X sits on;this replica diode near the;class-A gate voltage, so the loop;starts from its operating point;instead of slewing X up from ground.',
 'MPPRESW': 'precharge off when CE_EN is high',
 'MNPRESW': 'replica to X while CE_EN is low',
 'MPINV1': 'EN inverter, minimum size',
 'MPINV2': 'CE_EN inverter, minimum size',
 'MPOFF1': 'power-down pull-up',
 'MPOFF2': 'power-down pull-up',
 'MNOFF1': 'power-down pull-down',
 'MNOFF2': 'power-down pull-down',
 'MNCS1': 'Miller plate switch, closed;while CE_EN is high',
 'MNCS2': 'The sleeping cell floats at a;level set by pin leakage, and Cc;would hold it. While CE_EN is low;its plate is shorted to cz, so the;loop starts from zero charge.',
 'MPLDSW': 'load switch in the drain, so;the load gate stays on IB and;CE_EN puts no charge on IB',
}
SYM = {gen.N: 'sky130_fd_pr/nfet_01v8.sym', gen.P: 'sky130_fd_pr/pfet_01v8.sym',
       gen.R: 'sky130_fd_pr/res_high_po.sym', gen.C: 'sky130_fd_pr/cap_mim_m3_1.sym', gen.W_: 'capa.sym'}
PINXY = {gen.N: dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
         gen.P: dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0)),
         gen.R: dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
         gen.C: dict(c0=(0, -30), c1=(0, 30)), gen.W_: dict(p=(0, -30), m=(0, 30))}
FET = ('nf=1 mult=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
       'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
       'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
out.append('T {furlet_ctrl: differential-difference control amplifier, folded summing, class-A CE driver, typed out by cells/type_ctrl.py} 0 -260 0 0 0.5 0.5 {}')
for k, p in enumerate(gen.PORTS):
    sym = 'ipin.sym' if p in ('EN', 'CE_EN', 'RE', 'VSET', 'WE', 'VREF') else 'iopin.sym'
    out.append(f'C {{{sym}}} {k * 160} -160 0 0 {{name=p{k + 1} lab={p}}}')
label = 0
for k, (name, kind, pins, par, note) in enumerate(gen.dev):
    x, y = 200 + (k % 6) * 420, 100 + (k // 6) * 300
    if kind in (gen.N, gen.P):
        prop = f'name={name} W={par["W"]} L={par["L"]} {FET} model={kind} spiceprefix=X'
    elif kind == gen.R:
        prop = f'name={name} W={par["W"]} L={par["L"]} model=res_high_po spiceprefix=X mult=1'
    elif kind == gen.C:
        prop = f'name={name} model=cap_mim_m3_1 W={par["W"]} L={par["L"]} MF=1 spiceprefix=X'
    else:
        prop = f'name={name} m=1 value={par["value"]}'
    out.append(f'C {{{SYM[kind]}}} {x} {y} 0 0 {{{prop}}}')
    for pin, net in pins.items():
        dx, dy = PINXY[kind][pin]
        label += 1
        flip = '0 1' if dx < 0 else '0 0'
        out.append(f'C {{lab_pin.sym}} {x + dx} {y + dy} {flip} {{name=l{label} sig_type=std_logic lab={net}}}')
    text = NOTES.get(name, note)
    if text:
        out.append('T {' + text.replace(';', '\n') + f'}} {x + 50} {y + 40} 0 0 0.15 0.15 {{}}')
open(HERE / 'furlet_ctrl.sch', 'w').write('\n'.join(out) + '\n')

sym = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
       'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}',
       'L 4 -120 -120 120 -120 {}', 'L 4 -120 120 120 120 {}', 'L 4 -120 -120 -120 120 {}', 'L 4 120 -120 120 120 {}']
left = ['VDD', 'VSS', 'EN', 'CE_EN', 'IB']; right = ['RE', 'VSET', 'WE', 'VREF', 'OUT']
pos = {p: (-140, -80 + 40 * i) for i, p in enumerate(left)}
pos.update({p: (140, -80 + 40 * i) for i, p in enumerate(right)})
for n, p in enumerate(gen.PORTS):
    x, y = pos[p]
    d = 'in' if p in ('EN', 'CE_EN', 'RE', 'VSET', 'WE', 'VREF') else 'inout'
    sym.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d} pinnumber={n + 1}}}')
    sym.append(f'L 4 {x} {y} {x + (20 if x < 0 else -20)} {y} {{}}')
    tx = x + 25 if x < 0 else x - 25
    sym.append(f'T {{{p}}} {tx} {y - 6} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}')
sym.append('T {@symname} -60 -150 0 0 0.25 0.25 {}')
sym.append('T {@name} -60 125 0 0 0.2 0.2 {}')
open(HERE / 'furlet_ctrl.sym', 'w').write('\n'.join(sym) + '\n')
