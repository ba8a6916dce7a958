#!/usr/bin/env python3
"""Writes cells/ptat_reference.sch: delta-Vbe core with NMOS collector
cascodes, start-up, bias outputs and the ready detector."""
import sys

PINS = {  # symbol: {pin: (dx, dy)}
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'npn': {'C': (20, -30), 'B': (-20, 0), 'E': (20, 30), 'S': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_hv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_hv_pmos.sym',
       'npn': 'sg13g2_pr/npn13G2.sym', 'rppd': 'sg13g2_pr/rppd.sym', 'rhigh': 'sg13g2_pr/rhigh.sym',
       'cmim': 'sg13g2_pr/cap_cmim.sym'}

lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {written by cells/ptat_reference.py} -900 -1300 0 0 0.25 0.25 {}']
label = [0]

def lab(x, y, net, right):
    label[0] += 1
    flip = 1 if right else 0
    lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label[0]} lab={net}}}')

def mos(kind, name, x, y, d, g, s, b, w, l, ng=1, note=None):
    model = 'sg13_hv_nmos' if kind == 'nmos' else 'sg13_hv_pmos'
    lines.append(f'C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}')
    for pin, net in (('D', d), ('G', g), ('S', s), ('B', b)):
        dx, dy = PINS[kind][pin]
        lab(x + dx, y + dy, net, pin != 'G')
    if note:
        lines.append(f'T {{{note}}} {x - 40} {y + 45} 0 0 0.2 0.2 {{}}')

def npn(name, x, y, c, b, e, s, note=None):
    lines.append(f'C {{{SYM["npn"]}}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx=1}}')
    for pin, net in (('C', c), ('B', b), ('E', e), ('S', s)):
        dx, dy = PINS['npn'][pin]
        lab(x + dx, y + dy, net, pin != 'B')
    if note:
        lines.append(f'T {{{note}}} {x - 40} {y + 45} 0 0 0.2 0.2 {{}}')

def res(model, name, x, y, p, m, w, l, note=None):
    lines.append(f'C {{{SYM[model]}}} {x} {y} 0 0 {{name={name} w={w} l={l} model={model} body=avss spiceprefix=X b=0 m=1}}')
    lab(x, y - 30, p, True)
    lab(x, y + 30, m, True)
    if note:
        lines.append(f'T {{{note}}} {x - 40} {y + 45} 0 0 0.2 0.2 {{}}')

def cmim(name, x, y, c0, c1, w, l, note=None):
    lines.append(f'C {{{SYM["cmim"]}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
    lab(x, y - 30, c0, True)
    lab(x, y + 30, c1, True)
    if note:
        lines.append(f'T {{{note}}} {x - 40} {y + 45} 0 0 0.2 0.2 {{}}')

# ports, in subcircuit order
for i, (sym, net) in enumerate((('iopin', 'avdd'), ('iopin', 'avss'), ('ipin', 'vref'), ('iopin', 'ibias_fc'),
                                ('iopin', 'ibias_cm'), ('iopin', 'ibias_dac'), ('opin', 'ready'))):
    lines.append(f'C {{{sym}.sym}} -400 {-1000 + 60 * i} 0 0 {{name=p{i + 1} lab={net}}}')

lines.append('T {core} 0 -1160 0 0 0.4 0.4 {}')
# core pmos mirror and cascodes
mos('pmos', 'MP1', 0, -1000, 'p1', 'pg', 'avdd', 'avdd', '16u', '4u', 20, 'mirror: 0.8u fingers like every copy')
mos('pmos', 'MP2', 200, -1000, 'p2', 'pg', 'avdd', 'avdd', '16u', '4u', 20)
mos('pmos', 'MP1C', 0, -800, 'nb', 'pc', 'p1', 'avdd', '16u', '1u', 20, 'cascode: low vsg for headroom')
mos('pmos', 'MP2C', 200, -800, 'pg', 'pc', 'p2', 'avdd', '16u', '1u', 20)
res('rhigh', 'RB', 400, -800, 'pg', 'pc', '0.5e-6', '32e-6', 'cascode bias: 0.24 v at 2.5 ua')
cmim('CPG', 400, -1000, 'avdd', 'pg', '7e-6', '7e-6', 'slows the start-up edge')
# collector cascodes
mos('nmos', 'MN1', 0, -600, 'nb', 'nb', 'vb', 'avss', '2u', '2u', 1, 'collector cascodes: c2 sits at vb')
mos('nmos', 'MN2', 200, -600, 'pc', 'nb', 'c2', 'avss', '2u', '2u', 1)
# delta vbe
npn('Q1', 0, -400, 'vb', 'vb', 'avss', 'avss', 'one unit')
for i, suffix in enumerate('ABCDEFGH'):
    npn(f'Q2{suffix}', 200 + 200 * i, -400, 'c2', 'vb', 'e2', 'avss', 'eight units, one instance each' if i == 0 else None)
res('rppd', 'R', 200, -200, 'e2', 'avss', '1e-6', '85.2e-6', 'vt ln8 / r = 2.5 ua at 27 c')

lines.append('T {bias outputs} 1000 -1160 0 0 0.4 0.4 {}')
mos('pmos', 'MP3', 1000, -1000, 'p3', 'pg', 'avdd', 'avdd', '1.6u', '4u', 2, 'two fingers: 0.25 ua')
mos('pmos', 'MP3C', 1000, -800, 'nc', 'pc', 'p3', 'avdd', '1.6u', '1u', 2)
mos('nmos', 'MN3C', 1000, -600, 'nc', 'nc', 'ng', 'avss', '1u', '2u')
mos('nmos', 'MN3', 1000, -200, 'ng', 'ng', 'avss', 'avss', '1u', '8u', 1, 'unit: 0.25 ua, long l for matching')
for i, (out, mid, w, ng) in enumerate((('ibias_fc', 'xf', '4u', 4), ('ibias_cm', 'xm', '4u', 4), ('ibias_dac', 'xd', '8u', 8))):
    x = 1200 + 200 * i
    suffix = 'FMD'[i]
    mos('nmos', f'MO{suffix}C', x, -600, out, 'nc', mid, 'avss', w, '2u', ng)
    mos('nmos', f'MO{suffix}', x, -200, mid, 'ng', 'avss', 'avss', w, '8u', ng, f'{ng} units: {ng * 0.25:g} ua')

lines.append('T {start-up and supply sense} 2000 -1160 0 0 0.4 0.4 {}')
mos('pmos', 'MSEN', 2000, -1000, 'st', 'pg', 'avdd', 'avdd', '3.2u', '4u', 4, 'four fingers: st holds above half current')
mos('pmos', 'MUP', 2200, -1000, 'u', 'st', 'avdd', 'avdd', '1u', '0.5u', 1, 'strong: u high at power-up')
mos('nmos', 'MUN', 2200, -800, 'u', 'st', 'avss', 'avss', '0.5u', '2u')
cmim('CU', 2400, -1000, 'avdd', 'u', '5e-6', '5e-6')
mos('pmos', 'MINJ', 2400, -600, 'nb', 'st', 'avdd', 'avdd', '0.5u', '8u', 1, 'injector into nb, off once st is high')
for i, (name, p, m, l) in enumerate((('R1A', 'st', 't1', '526e-6'), ('R1B', 't1', 't2', '526e-6'),
                                      ('R1C', 't2', 't3', '526e-6'), ('R1D', 't3', 't', '526e-6'),
                                      ('R2A', 't', 't4', '526e-6'), ('R2B', 't4', 't5', '526e-6'),
                                      ('R2C', 't5', 't6', '526e-6'), ('R2X', 't6', 'h', '56e-6'),
                                      ('R2D', 'h', 'avss', '105e-6'))):
    note = {'R1A': 'divider 4:3 in equal segments', 'R2X': 'sets the trip near 2.8 v', 'R2D': 'hysteresis, shorted until ready'}.get(name)
    res('rhigh', name, 2000 + 200 * i, -400, p, m, '0.5e-6', l, note)
mos('nmos', 'MHY', 3600, -200, 'h', 'readyb', 'avss', 'avss', '0.5u', '1u')

lines.append('T {comparator and ready} 2800 -1160 0 0 0.4 0.4 {}')
mos('pmos', 'MPB', 2800, -1000, 'db', 'db', 'avdd', 'avdd', '1u', '4u')
mos('pmos', 'MPA', 3000, -1000, 'o', 'db', 'avdd', 'avdd', '1u', '4u')
mos('pmos', 'MOP', 3200, -1000, 'o', 'st', 'avdd', 'avdd', '0.5u', '1u', 1, 'parks o high while the core is off')
mos('nmos', 'MB', 2800, -800, 'db', 'vref', 'cs', 'avss', '2u', '2u')
mos('nmos', 'MA', 3000, -800, 'o', 't', 'cs', 'avss', '2u', '2u')
mos('nmos', 'MT', 2900, -600, 'cs', 'ng', 'avss', 'avss', '0.5u', '16u', 1, 'tail: about a quarter unit')
mos('pmos', 'MO2', 3400, -1000, 'o2', 'o', 'avdd', 'avdd', '1u', '1u')
mos('nmos', 'MO2N', 3400, -800, 'o2', 'ng', 'avss', 'avss', '0.5u', '32u')
mos('nmos', 'MO2D', 3600, -800, 'o2', 'u', 'avss', 'avss', '1u', '0.5u', 1, 'holds o2 low while the core is off')
mos('pmos', 'MI1P', 3800, -1000, 'readyb', 'o2', 'avdd', 'avdd', '2u', '0.45u')
mos('nmos', 'MI1N', 3800, -800, 'readyb', 'o2', 'avss', 'avss', '1u', '1u')
cmim('CRB', 3800, -600, 'avdd', 'readyb', '5e-6', '5e-6')
mos('pmos', 'MI2P', 4000, -1000, 'ready', 'readyb', 'avdd', 'avdd', '1u', '1u')
mos('nmos', 'MI2N', 4000, -800, 'ready', 'readyb', 'avss', 'avss', '2u', '0.45u', 1, 'wide: ready low at low supply')
cmim('CRDY', 4000, -600, 'ready', 'avss', '5e-6', '5e-6', 'ready low during fast ramps')

path = sys.argv[1] if len(sys.argv) > 1 else 'cells/ptat_reference.sch'
with open(path, 'w') as handle:
    handle.write('\n'.join(lines) + '\n')
