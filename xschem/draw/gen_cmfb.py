# ============================================================================
# gen_cmfb.py  -  draws the CMFB schematic
# ============================================================================

import os

from sch import *

HERE = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RULE = '-' * 56
s = Sheet(('%s\ncmfb_sc.sch  -  switched-capacitor common-mode feedback\n%s' % (RULE, RULE), -400, -560))
ports = [('ipin', 'outp'), ('ipin', 'outn'), ('opin', 'cmc'), ('ipin', 'vcm'), ('ipin', 'vbn'),
         ('ipin', 'p1'), ('ipin', 'p1b'), ('ipin', 'p2'), ('ipin', 'p2b'), ('iopin', 'vdd'), ('iopin', 'vss')]
where = {'outp': (-120, 0, 0), 'outn': (1520, 0, 1), 'cmc': (700, 560, 0), 'vcm': (700, -80, 0),
         'vbn': (700, 320, 0)}
for i, (kind, lab) in enumerate(ports):
    x, y, flip = where.get(lab, (-400, -400 + 30 * (i - 5), 0))
    s.pin(kind, 'p%d' % (i + 1), lab, x, y, flip=flip)
s.text('Refresh capacitors take vcm - vbn in phase 1\nand sit across the sense capacitors in phase 2.', -400, -480)

NM = 'l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X'
PM = 'l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X'
CM = 'model=cap_cmim w=10u l=10u m=1 spiceprefix=X'


def half(k, mx, names, nets):
    # one half, k = 1 on the left, k = -1 mirrored on the right about x = 700
    X = lambda x: x if k > 0 else 1400 - x
    L, R = ('left', 'right') if k > 0 else ('right', 'left')
    cs, cr, vn, vp, b, on_, op, c = names
    out, rt, rb = nets

    # sense and refresh capacitors
    a = s.dev(CAP, 'name=%s %s' % (cs, CM), X(0), 200)
    r = s.dev(CAP, 'name=%s %s' % (cr, CM), X(300), 200)
    s.wire((X(0), 0), a['c0'])
    s.wire(a['c1'], (X(0), 400))
    s.wire((X(300), 0), r['c0'])
    s.label(rt, X(300), 0, sym='lab_wire')
    s.wire(r['c1'], (X(300), 400))
    s.label(rb, X(300), 400, sym='lab_wire')

    # output switch (phase 2) and vcm switch (phase 1) on the top plate
    tn = s.dev(NMOS, 'name=%s %s' % (on_, NM), X(150), -20, {'G': 'top', 'D': R})
    tp = s.dev(PMOS, 'name=%s %s' % (op, PM), X(150), 100, {'G': 'bottom', 'D': R})
    vnn = s.dev(NMOS, 'name=%s %s' % (vn, NM), X(450), -20, {'G': 'top', 'D': L})
    vpp = s.dev(PMOS, 'name=%s %s' % (vp, PM), X(450), 100, {'G': 'bottom', 'D': L})
    for t, u in ((tn, tp), (vnn, vpp)):
        s.wire(t['D'], u['D'])
        s.wire(t['S'], u['S'])
        s.wire(t['B'], (t['B'][0], 25))
        s.label('vss', t['B'][0], 25, rot=3)
        s.wire(u['B'], (u['B'][0], 55))
        s.label('vdd', u['B'][0], 55, rot=1)
    s.wire((X(0), 0), tn['S'])
    s.wire(tn['D'], (X(300), 0), vnn['D'])
    s.wire(vnn['S'], (X(600), 0))

    # bottom-plate switches to cmc (phase 2) and vbn (phase 1)
    cc = s.dev(NMOS, 'name=%s %s' % (c, NM), X(150), 380, {'G': 'top', 'D': R})
    bb = s.dev(NMOS, 'name=%s %s' % (b, NM), X(450), 380, {'G': 'top', 'D': L})
    s.wire((X(0), 400), cc['S'])
    s.wire(cc['D'], (X(300), 400), bb['D'])
    s.wire(bb['S'], (X(600), 400))
    for t in (cc, bb):
        s.wire(t['B'], (t['B'][0], 425))
        s.label('vss', t['B'][0], 425, rot=1)

    # clock gates
    for t, lab in ((tn, 'p2'), (tp, 'p2b'), (vnn, 'p1'), (vpp, 'p1b'), (cc, 'p2'), (bb, 'p1')):
        gx, gy = t['G']
        ey = gy - 20 if gy < t['D'][1] else gy + 20
        s.wire((gx, gy), (gx, ey))
        s.label(lab, gx, ey, rot=3 if ey < gy else 1)

    # left-hand plate nodes and the cmc return
    s.wire((X(0), 400), (X(0), 500), (700, 500))
    return a, r, tn, tp, vnn, vpp, cc, bb


P = half(1, 0, ('CSP', 'CRP', 'MVPN', 'MVPP', 'MBP', 'MOPN', 'MOPP', 'MCP'), ('outp', 'rtp', 'rbp'))
N = half(-1, 0, ('CSN', 'CRN', 'MVNN', 'MVNP', 'MBN', 'MONN', 'MONP', 'MCN'), ('outn', 'rtn', 'rbn'))
s.wire((-120, 0), (0, 0))
s.wire((1400, 0), (1520, 0))
s.wire((600, 0), (700, 0), (800, 0))
s.wire((700, 0), (700, -80))
s.wire((600, 400), (700, 400), (800, 400))
s.wire((700, 400), (700, 320))
s.wire((700, 500), (700, 560))

s.text('sense, 150 fF: small output load,\nthe cmc gates add 1 pF', 20, 150)
s.text('as CSP', 1300, 150)
s.text('refresh, 150 fF, equal to CSP:\nhalves the charge error each clock', 320, 150)
s.text('as CRP', 1020, 150)
s.text('TG 1/0.2 and 2/0.2:\nvcm at 0.54 V needs both', 400, -150)
s.text('as MVPN', 920, -150)
s.text('TG: outputs swing 0.36 V\nto 0.72 V at ss_cold', 100, -150)
s.text('as MOPN', 1220, -150)
s.text('NMOS only: vbn at 0.39 V leaves\n0.7 V of drive at ss_cold', 420, 270)
s.text('as MBP', 920, 290)
s.text('NMOS only: cmc sits at vbn', 100, 290)
s.text('as MCP', 1220, 290)
s.save(os.path.join(HERE, 'cmfb_sc.sch'))
