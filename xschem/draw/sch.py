# ============================================================================
# sch.py  -  writer of wired xschem leaf schematics
# ============================================================================

import os

GENERATOR = {'sw_n': 'sw', 'sw_tg': 'sw', 'cmfb_sc': 'cmfb', 'bias_casc': 'bias', 'ota_fc': 'ota'}
PINS = {
    'sg13g2_pr/sg13_lv_nmos.sym': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'sg13g2_pr/sg13_lv_pmos.sym': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'sg13g2_pr/cap_cmim.sym': {'c0': (0, -30), 'c1': (0, 30)},
    'sg13g2_pr/rppd.sym': {'P': (0, -30), 'M': (0, 30)},
}
NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
CAP = 'sg13g2_pr/cap_cmim.sym'
RES = 'sg13g2_pr/rppd.sym'


def xform(rot, flip, x, y):
    if flip:
        x = -x
    if rot == 0:
        return x, y
    if rot == 1:
        return -y, x
    if rot == 2:
        return -x, -y
    return y, -x


def side(p):
    x, y = p
    if abs(x) >= abs(y):
        return 'right' if x > 0 else 'left'
    return 'bottom' if y > 0 else 'top'


class Sheet:
    def __init__(self, title):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.lines.append('T {%s} %d %d 0 0 0.3 0.3 {}' % title)
        self.nlab = 0
        self.wires = []
        self.points = []

    def pin(self, kind, name, lab, x, y, rot=0, flip=0):
        self.lines.append('C {devices/%s.sym} %d %d %d %d {name=%s lab=%s}' % (kind, x, y, rot, flip, name, lab))
        self.points.append((x, y))
        return (x, y)

    def label(self, lab, x, y, rot=0, flip=0, sym='lab_pin'):
        self.nlab += 1
        self.lines.append('C {devices/' + sym + '.sym} %d %d %d %d {name=l%d lab=%s}' % (x, y, rot, flip, self.nlab, lab))
        self.points.append((x, y))

    def dev(self, sym, props, x, y, want=None, rot=None, flip=None):
        # pick the orientation where each named pin faces the wanted side
        pins = PINS[sym]
        choices = [(r, f) for f in (0, 1) for r in (0, 1, 2, 3)]
        if rot is not None:
            choices = [(rot, flip)]
        for r, f in choices:
            if all(side(xform(r, f, *pins[p])) == s for p, s in (want or {}).items()):
                break
        else:
            raise ValueError('no orientation for %s %s' % (props, want))
        self.lines.append('C {%s} %d %d %d %d {%s}' % (sym, x, y, r, f, props))
        out = {p: (x + xform(r, f, *o)[0], y + xform(r, f, *o)[1]) for p, o in pins.items()}
        self.points += list(out.values())
        return out

    def wire(self, *pts, lab=None):
        for a, b in zip(pts, pts[1:]):
            if a[0] != b[0] and a[1] != b[1]:
                raise ValueError('diagonal %s %s' % (a, b))
            if a != b:
                self.lines.append('N %d %d %d %d {%s}' % (a + b + ('lab=' + lab if lab else '',)))
                self.wires.append((a, b))

    def text(self, s, x, y, size=0.2):
        self.lines.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))

    def lint(self):
        def on(p, w):
            (x1, y1), (x2, y2) = w
            return min(x1, x2) <= p[0] <= max(x1, x2) and min(y1, y2) <= p[1] <= max(y1, y2)
        ends = [e for w in self.wires for e in w]
        for w in self.wires:
            for e in w:
                if e not in self.points and ends.count(e) < 2 and not any(on(e, v) for v in self.wires if v != w):
                    raise ValueError('dangling wire end %s' % (e,))
            for p in self.points:
                if on(p, w) and p not in w:
                    raise ValueError('pin %s inside wire %s' % (p, w))

    def save(self, path):
        self.lint()
        name = os.path.basename(path).replace('.sch', '')
        self.lines.insert(7, 'T {drawn by python3 xschem/draw/gen_%s.py; edit that script} -400 -330 0 0 0.2 0.2 {}' % GENERATOR.get(name, name))
        open(path, 'w').write('\n'.join(self.lines) + '\n')
