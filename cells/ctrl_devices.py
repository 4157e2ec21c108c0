"""Device list of furlet_ctrl, read by type_ctrl.py; run alone it prints the cell as a SPICE subcircuit for sweeps."""
import sys
N, P, R, C, W_ = 'nfet_01v8', 'pfet_01v8', 'res_high_po', 'cap_mim_m3_1', 'capa'
dev = []   # (name, kind, pins dict, params dict, note)
def m(name, kind, d, g, s, b, w, l, note=''):
    dev.append((name, kind, dict(D=d, G=g, S=s, B=b), dict(W=w, L=l), note))
def stack(name, kind, d, g, s, b, w, l, n, note='', mid=None):
    nodes = [d] + [f'{mid or name.lower()}_{k}' for k in range(1, n)] + [s]
    for k in range(n):
        m(f'{name}{k+1}', kind, nodes[k], g, nodes[k+1], b, w, l, note if k == 0 else '')

P_ = dict(cc='100', rz='7000', ntail='3', wmb='2', wm2='2')
def units(name, kind, d, g, s, b, w, l, n, note=''):
    for k in range(n):
        m(f'{name}{k+1}', kind, d, g, s, b, w, l, note if k == 0 else '')

def setp(**kw): P_.update(kw)

def build():
    dev.clear()
    V, G = 'VDD', 'VSS'
    # bias, every mirror built from 50 nA units
    units('MPIB', P, 'IB', 'IB', V, V, 1, 8, 2)
    m('MPNB', P, 'vbn', 'IB', V, V, 1, 8)
    m('MNB', N, 'vbn', 'vbn', G, G, 0.5, 4)
    m('MPCN', P, 'vcn', 'IB', V, V, 1, 8)
    stack('MNCN', N, 'vcn', 'vcn', G, G, 0.5, 8, 2)
    m('MNCP', N, 'vcp', 'vbn', G, G, 0.5, 4)
    stack('MPCP', P, 'vcp', 'vcp', V, V, 0.5, 8, 2)
    m('MNBT', N, 'vbt', 'vbn', G, G, 0.5, 4)
    stack('MPBT', P, 'vbt', 'vbt', V, V, 1, 8, 4)
    # input pairs
    units('MPT', P, 'tailp', 'IB', V, V, 1, 8, 4)
    m('MPRE', P, 'bl', 'RE', 'tailp', 'tailp', 35, 2)
    m('MPSET', P, 'br', 'VSET', 'tailp', 'tailp', 35, 2)
    units('MNT', N, 'tailn', 'vbn', G, G, 0.5, 4, int(P_['ntail']))
    m('MNREF', N, 'tl', 'VREF', 'tailn', G, 3.125, 8)
    m('MNWE', N, 'tr', 'WE', 'tailn', G, 3.125, 8)
    # folded cascode
    for k in range(4): stack(f'MPTL{k+1}', P, 'tl', 'vbt', V, V, 1, 8, 4)
    for k in range(4): stack(f'MPTR{k+1}', P, 'tr', 'vbt', V, V, 1, 8, 4)
    m('MPCL', P, 'xl', 'vcp', 'tl', V, 4, 1)
    m('MPCR', P, 'x', 'vcp', 'tr', V, 4, 1)
    m('MNCL', N, 'xl', 'vcn', 'bl', G, 2, 1)
    m('MNCR', N, 'x', 'vcn', 'br', G, 2, 1)
    stack('MNBL', N, 'bl', 'xl', G, G, P_['wmb'], 8, 4)
    stack('MNBR', N, 'br', 'xl', G, G, P_['wmb'], 8, 4)
    # class A
    m('MNOUT', N, 'OUT', 'x', 'src', G, P_['wm2'], 1)
    m('MNSRC', N, 'src', 'CE_EN', G, G, 2, 0.15)
    units('MPLD', P, 'ldd', 'IB', V, V, 1, 8, 12)
    m('MPLDSW', P, 'OUT', 'ceb', 'ldd', V, 0.42, 1)
    seg = int(P_['rz']) // 10
    rn = ['x'] + [f'rz_{k}' for k in range(1, 10)] + ['cz']
    for k in range(10):
        dev.append((f'RZ{k+1}', R, dict(P=rn[k], M=rn[k+1], B=G), dict(W=0.35, L=seg), ''))
    dev.append(('CC', C, dict(c0='cz', c1='cb'), dict(W=P_['cc'], L=P_['cc']), ''))
    # Miller plate to OUT when running, shorted across the capacitor while CE_EN is low
    m('MNCS1', N, 'cb', 'CE_EN', 'OUT', G, 1, 0.15); m('MPCS1', P, 'cb', 'ceb', 'OUT', V, 1, 0.15)
    m('MNCS2', N, 'cb', 'ceb', 'cz', G, 1, 0.15); m('MPCS2', P, 'cb', 'CE_EN', 'cz', V, 1, 0.15)
    # enables
    m('MPINV1', P, 'enb', 'EN', V, V, 0.42, 1); m('MNINV1', N, 'enb', 'EN', G, G, 0.42, 1)
    m('MPINV2', P, 'ceb', 'CE_EN', V, V, 0.42, 1); m('MNINV2', N, 'ceb', 'CE_EN', G, G, 0.42, 1)
    m('MPOFF1', P, 'IB', 'EN', V, V, 0.42, 1)
    m('MPOFF2', P, 'vbt', 'EN', V, V, 0.42, 1)
    m('MNOFF1', N, 'vbn', 'enb', G, G, 0.42, 1)
    m('MNOFF2', N, 'x', 'enb', G, G, 0.42, 1)
    m('MPPRE', P, 'ppre', 'IB', V, V, 1, 8)
    m('MPPRESW', P, 'pre', 'CE_EN', 'ppre', V, 0.42, 1)
    m('MNPRE', N, 'pre', 'pre', G, G, 0.5, 4)
    m('MNPRESW', N, 'x', 'ceb', 'pre', G, 0.42, 1)
    # wire loads
    for net, c in (('x', 5), ('OUT', 5), ('xl', 3), ('tl', 3), ('tr', 3), ('bl', 3), ('br', 3), ('tailp', 3), ('tailn', 3), ('cz', 3)):
        dev.append((f'CW{net.upper()}', W_, dict(p=net, m=G), dict(value=f'{c}f'), 'wire load estimate'))

PORTS = 'VDD VSS EN CE_EN RE VSET WE VREF OUT IB'.split()
ORDER = {N: 'D G S B', P: 'D G S B', R: 'P M B', C: 'c0 c1', W_: 'p m'}

def fet_extra(w):
    return f"ad={w*0.29:.4g} as={w*0.29:.4g} pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g}"

def spice():
    out = ['.subckt furlet_ctrl ' + ' '.join(PORTS)]
    for name, kind, pins, par, note in dev:
        nodes = ' '.join(pins[p] for p in ORDER[kind].split())
        if kind in (N, P):
            w = float(par['W'])
            out.append(f"X{name} {nodes} sky130_fd_pr__{kind} W={par['W']} L={par['L']} nf=1 {fet_extra(w)}")
        elif kind == R:
            out.append(f"X{name} {nodes} sky130_fd_pr__{kind} W={par['W']} L={par['L']} mult=1 m=1")
        elif kind == C:
            out.append(f"X{name} {nodes} sky130_fd_pr__{kind} W={par['W']} L={par['L']}")
        else:
            out.append(f"{name} {nodes} {par['value']}")
    out.append('.ends')
    return '\n'.join(out) + '\n'

if __name__ == '__main__':
    for a in sys.argv[1:]:
        k, v = a.split('='); P_[k] = v
    build()
    print(spice())
