"""Writes xschem schematics as text: devices on a grid, nets by short wires and labels."""

PR = 'sg13g2_pr/'
BODY_STUB = 100
STUB = 20

# pin offsets, unflipped, rot 0: (dx, dy, direction)
MOS_N = {'d': (20, -30, 'up'), 'g': (-20, 0, 'left'), 's': (20, 30, 'down'), 'b': (20, 0, 'right')}
MOS_P = {'s': (20, -30, 'up'), 'g': (-20, 0, 'left'), 'd': (20, 30, 'down'), 'b': (20, 0, 'right')}
TWO = {'p': (0, -30, 'up'), 'm': (0, 30, 'down')}
FLIPDIR = {'left': 'right', 'right': 'left', 'up': 'up', 'down': 'down'}


class Pin:
    def __init__(self, x, y, direction, net, flip):
        self.x, self.y, self.direction, self.net, self.flip = x, y, direction, net, flip
        self.used = False


class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.insts = []      # C lines
        self.wires = []
        self.texts = []
        self.ports = []
        self.pins = {}       # (device, pin) -> Pin
        self.nlabel = 0
        self.body_stub = BODY_STUB

    # devices
    def _add_pins(self, name, table, x, y, flip, nets):
        for key, net in nets.items():
            dx, dy, direction = table[key]
            if flip:
                dx = -dx
                direction = FLIPDIR[direction]
            self.pins[(name, key)] = Pin(x + dx, y + dy, direction, net, flip)

    def nmos(self, name, x, y, d, g, s, b, w, l, ng, flip=0):
        self.insts.append(f'C {{{PR}sg13_hv_nmos.sym}} {x} {y} 0 {flip} {{name={name} w={w} l={l} ng={ng} m=1 '
                          f'model=sg13_hv_nmos spiceprefix=X}}')
        self._add_pins(name, MOS_N, x, y, flip, dict(d=d, g=g, s=s, b=b))

    def pmos(self, name, x, y, d, g, s, b, w, l, ng, flip=0):
        self.insts.append(f'C {{{PR}sg13_hv_pmos.sym}} {x} {y} 0 {flip} {{name={name} w={w} l={l} ng={ng} m=1 '
                          f'model=sg13_hv_pmos spiceprefix=X}}')
        self._add_pins(name, MOS_P, x, y, flip, dict(d=d, g=g, s=s, b=b))

    def res(self, model, name, x, y, p, m, w, l, body='vss'):
        self.insts.append(f'C {{{PR}{model}.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model={model} '
                          f'body={body} b=0 m=1 spiceprefix=X}}')
        self._add_pins(name, TWO, x, y, 0, dict(p=p, m=m))

    def mim(self, name, x, y, top, bottom, w, l):
        self.insts.append(f'C {{{PR}cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 '
                          f'spiceprefix=X}}')
        self._add_pins(name, TWO, x, y, 0, dict(p=top, m=bottom))

    def wirecap(self, name, x, y, top, bottom, value):
        self.insts.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value} m=1}}')
        self._add_pins(name, TWO, x, y, 0, dict(p=top, m=bottom))

    # annotation and ports
    def note(self, text, x, y, size=0.25):
        self.texts.append(f'T {{{text}}} {x} {y} 0 0 {size} {size} {{}}')

    def port(self, kind, lab, x, y, number):
        self.ports.append((number, f'C {{{kind}.sym}} {x} {y} 0 0 {{name=p{number} sim_pinnumber={number} lab={lab}}}'))

    # connections
    def label(self, x, y, net, right):
        self.nlabel += 1
        self.insts.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.nlabel} lab={net}}}')

    def wire(self, x1, y1, x2, y2, net):
        if (x1, y1) != (x2, y2):
            self.wires.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')

    def join(self, a, b, label=True):
        """straight vertical wire between two facing pins, label at the middle"""
        pa, pb = self.pins[a], self.pins[b]
        assert pa.net == pb.net, (a, b, pa.net, pb.net)
        assert pa.x == pb.x, (a, b)
        ym = (pa.y + pb.y) // 2
        ym -= ym % 10
        self.wire(pa.x, pa.y, pa.x, ym, pa.net)
        self.wire(pa.x, ym, pb.x, pb.y, pa.net)
        if label:
            self.label(pa.x, ym, pa.net, right=not pa.flip)
        pa.used = pb.used = True

    def stack(self, *names):
        """join bottom pin of each device to the top pin of the next one"""
        for upper, lower in zip(names, names[1:]):
            up = [k for k in self.pins if k[0] == upper and self.pins[k].direction == 'down']
            lo = [k for k in self.pins if k[0] == lower and self.pins[k].direction == 'up']
            self.join(up[0], lo[0])

    def tee(self, y, keys, label_at=0):
        """vertical drops from each pin to a rail at y, label on one drop"""
        nets = {self.pins[k].net for k in keys}
        assert len(nets) == 1, keys
        net = nets.pop()
        xs = sorted({self.pins[k].x for k in keys})
        for k in keys:
            p = self.pins[k]
            self.wire(p.x, p.y, p.x, y, net)
            p.used = True
        for x1, x2 in zip(xs, xs[1:]):
            self.wire(x1, y, x2, y, net)
        p = self.pins[keys[label_at]]
        self.label(p.x, y, net, right=True)

    def finish(self):
        for (name, key), p in self.pins.items():
            if p.used:
                continue
            length = self.body_stub if key == 'b' and p.direction in ('left', 'right') else STUB
            dx = {'left': -length, 'right': length}.get(p.direction, 0)
            dy = {'up': -length, 'down': length}.get(p.direction, 0)
            x2, y2 = p.x + dx, p.y + dy
            self.wire(p.x, p.y, x2, y2, p.net)
            if p.direction == 'left':
                right = False
            elif p.direction == 'right':
                right = True
            else:
                right = not p.flip
            self.label(x2, y2, p.net, right)

    def text(self):
        head = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
                f'T {{generated by tools/make_schematics.py, edit the script and not this file}} -480 -720 0 0 0.3 0.3 {{}}']
        ports = [line for _, line in sorted(self.ports)]
        return '\n'.join(head + self.texts + self.wires + ports + self.insts) + '\n'
