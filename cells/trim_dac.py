#!/usr/bin/env python3
"""Writes cells/trim_dac.sch: eight binary-weighted bits of a 6.25 nA PMOS unit
steered between fp and fn, the rounding unit and the fixed unit."""
import sys

BITS = 8
UNIT_W, UNIT_L = 1, 100

PINS = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
}

lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {written by cells/trim_dac.py} -400 -640 0 0 0.25 0.25 {}']
count = {'label': 0, 'device': 0}


def text(x, y, words, size=0.2):
    lines.append(f'T {{{words}}} {x} {y} 0 0 {size} {size} {{}}')


def lab(x, y, net, right):
    count['label'] += 1
    lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count["label"]} lab={net}}}')


def mos(kind, x, y, d, g, s, w, l, ng=1, note=None):
    count['device'] += 1
    model = f'sg13_hv_{kind}'
    lines.append(f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name=M{count["device"]} '
                 f'l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X}}')
    body = 'avdd' if kind == 'pmos' else 'avss'
    for pin, net in (('D', d), ('G', g), ('S', s), ('B', body)):
        dx, dy = PINS[kind][pin]
        lab(x + dx, y + dy, net, pin != 'G')
    if note:
        text(x - 40, y + 45, note)


def source(x, name, units, note=None):
    mos('pmos', x, -400, name, 'ibias', 'avdd', UNIT_W * units, UNIT_L, units, note)


def switch(x, tail, gate, out, note=None):
    mos('pmos', x, -100, out, gate, tail, 1, 0.45, 1, note)


# ports, in subcircuit order
ports = [('iopin', 'fp'), ('iopin', 'fn')] + [('ipin', f'code{bit}') for bit in range(BITS)]
ports += [('ipin', 'round'), ('iopin', 'ibias'), ('iopin', 'avdd'), ('iopin', 'avss')]
for index, (symbol, net) in enumerate(ports):
    lines.append(f'C {{{symbol}.sym}} -400 {-560 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}')

# the master takes 2 ua at the units' w/l in a tenth of their length, so that
# its gate area stays small and the 80 pf of unit gates slew and settle within
# the wait after ready
mos('pmos', 0, -400, 'ibias', 'ibias', 'avdd', 31, 10, 31, 'master: 31 fingers of 1u/10u, 2 ua in')
text(0, -540, 'unit 1u/100u: 6.25 na in strong inversion, 100 um2 for matching')

# bit k: 2^k unit fingers into a steering pair; its drivers break before they make
for bit in range(BITS):
    x = 400 + 600 * bit
    first = bit == 0
    tail, code, code_n = f'tail{bit}', f'code{bit}', f'code{bit}_n'
    fp_gate, fn_gate = f'fp_gate{bit}', f'fn_gate{bit}'
    source(x + 100, tail, 2 ** bit, f'{2 ** bit} unit fingers' if bit else 'one unit finger')
    switch(x, tail, fp_gate, 'fp', 'switches: small, they carry only na' if first else None)
    switch(x + 200, tail, fn_gate, 'fn')
    mos('pmos', x, 200, code_n, code, 'avdd', 0.3, 4, 1, 'weak pull-up: low threshold' if first else None)
    mos('nmos', x, 400, code_n, code, 'avss', 2, 0.45)
    mos('pmos', x + 200, 200, fp_gate, code, 'avdd', 4, 0.45)
    mos('nmos', x + 200, 400, fp_gate, code, 'avss', 0.3, 2, 1,
        'weak pull-down: high threshold, so a switch opens first' if first else None)
    mos('pmos', x + 400, 200, fn_gate, code_n, 'avdd', 4, 0.45)
    mos('nmos', x + 400, 400, fn_gate, code_n, 'avss', 0.3, 2)

# rounding unit: into fn while round is high, else into avss; its fp switch is a dummy
x = 400 + 600 * BITS
source(x + 100, 'tail_round', 1, 'rounding unit')
switch(x, 'tail_round', 'avdd', 'fp', 'dummy: gives fp the load of the fn switch')
switch(x + 200, 'tail_round', 'fn_gate_round', 'fn')
switch(x + 400, 'tail_round', 'sink_gate_round', 'avss')
mos('pmos', x, 200, 'round_n', 'round', 'avdd', 0.3, 4)
mos('nmos', x, 400, 'round_n', 'round', 'avss', 2, 0.45)
mos('pmos', x + 200, 200, 'fn_gate_round', 'round', 'avdd', 4, 0.45)
mos('nmos', x + 200, 400, 'fn_gate_round', 'round', 'avss', 0.3, 2)
mos('pmos', x + 400, 200, 'sink_gate_round', 'round_n', 'avdd', 4, 0.45)
mos('nmos', x + 400, 400, 'sink_gate_round', 'round_n', 'avss', 0.3, 2)

# fixed unit into fn: code 128 is balanced with round off
x = 400 + 600 * (BITS + 1)
source(x + 100, 'tail_fixed', 1, 'fixed unit: code 128 balanced with round off')
switch(x, 'tail_fixed', 'avdd', 'fp', 'fp switch held off and fn switch held on,')
switch(x + 200, 'tail_fixed', 'avss', 'fn', 'so both nodes see the loads of a coded unit')

path = sys.argv[1] if len(sys.argv) > 1 else 'cells/trim_dac.sch'
with open(path, 'w') as handle:
    handle.write('\n'.join(lines) + '\n')
