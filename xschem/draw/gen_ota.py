# ============================================================================
# gen_ota.py  -  draws the OTA schematic
# ============================================================================

import os

from sch import *

HERE = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RULE = '-' * 56
s = Sheet(('%s\nota_fc.sch  -  folded-cascode OTA, boosted NMOS cascodes\n%s' % (RULE, RULE), -900, -760))
VDD, VSS = -420, 260
R0, R1, R2, R3 = -320, -180, -20, 160

# ports: signal pins sit on their wires, bias and supply pins name their nets
ports = [('ipin', 'inp', -200, R1, 0), ('ipin', 'inn', 200, R1, 1), ('opin', 'outp', 300, -90, 1),
         ('opin', 'outn', -300, -90, 0), ('ipin', 'cmc', -900, -640, 0), ('ipin', 'vbp', -900, -610, 0),
         ('ipin', 'vbpc', -900, -580, 0), ('ipin', 'vbnc', -900, -550, 0), ('ipin', 'vbn', -900, -520, 0),
         ('iopin', 'vdd', -900, VDD, 1), ('iopin', 'vss', -900, VSS, 1)]
for i, (kind, lab, x, y, flip) in enumerate(ports):
    s.pin(kind, 'p%d' % (i + 1), lab, x, y, flip=flip)
s.text('vbnc is the fold-node level: each booster drives its NMOS cascode gate\n'
       'so the fold node sits at vbnc, which the gain at 1.08 V needs.\n'
       'Input pair bodies are tied to the tail.', -900, -500)

N = 'model=sg13_lv_nmos spiceprefix=X'
P = 'model=sg13_lv_pmos spiceprefix=X'


def half(k, n):
    # k = 1 draws the left half (inp, outn), k = -1 the mirrored right half
    X = lambda x: k * x
    F = lambda f: f if k > 0 else 1 - f

    def mos(sym, props, cx, cy, flip, gate=None, body=None, note=None, nx=None, ny=None):
        d = s.dev(sym, props, X(cx), cy, rot=0, flip=F(flip))
        gx, gy = d['G']
        bx, by = d['B']
        if gate:
            out = gx + (gx - bx) * 3 // 4
            s.wire(d['G'], (out, gy))
            s.label(gate, out, gy, flip=0 if out < gx else 1)
        if body:
            out = bx + (bx - gx) // 2
            s.wire(d['B'], (out, by))
            s.label(body, out, by, flip=1 if out > bx else 0)
        if note:
            if k > 0:
                s.text(note, X(cx + (nx if nx is not None else 45)), cy + (ny if ny is not None else -48), 0.13)
            else:
                # mirrored half: a short pointer beside the drain column
                s.text(note, d['D'][0] + (8 if flip == 0 else -50), cy - 48 if (ny or 0) <= 0 else cy + 40, 0.13)
        return d

    def net(lab, x, y):
        s.label(lab, X(x), y, sym='lab_wire')

    W = lambda *pts: s.wire(*[(X(x), y) for x, y in pts])

    o, f, g, bt, bd, top = ('outn', 'foldn', 'gcn', 'btn', 'bdn', 'topn') if k > 0 else \
                           ('outp', 'foldp', 'gcp', 'btp', 'bdp', 'topp')

    # input device of this half
    mi = mos(PMOS, 'name=%s l=0.5u w=136.5u ng=13 m=1 %s' % (n['MI'], P), -140, R1, 0,
             note='13 x 10.5/0.5, weak inversion:\ngm 0.95 mS at ss_cold,\npair sigma 0.4 mV' if k > 0 else 'as MINP',
             nx=-150 if k > 0 else -80, ny=-75 if k > 0 else -60)
    W((-160, R1), (-200, R1))
    W((-120, R1), (-100, R1), (-100, -250))
    W((-120, -250), (-100, -250), (0, -250))
    W((-120, -250), (-120, R1 - 30))

    # folded cascode column
    mt = mos(PMOS, 'name=%s l=1u w=90u ng=15 m=1 %s' % (n['MT'], P), -420, R0, 0, 'vbp', 'vdd',
             'top source, 15 units: 15/13 of half\nthe tail keeps the cascodes on in slewing' if k > 0 else 'as MTN')
    mc = mos(PMOS, 'name=%s l=0.5u w=67.5u ng=15 m=1 %s' % (n['MPC'], P), -420, R1, 0, 'vbpc', 'vdd',
             'cascode, 15 x 4.5/0.5: Vdsat 0.12 V\nat ss_cold, small drain load' if k > 0 else 'as MPCN')
    mn = mos(NMOS, 'name=%s l=1u w=45u ng=15 m=1 %s' % (n['MNC'], N), -420, R2, 0, None, 'vss',
             'cascode, 15 x 3/1: weak inversion keeps\nits gate under the booster tail' if k > 0 else 'as MNCN')
    ms = mos(NMOS, 'name=%s l=2u w=42u ng=14 m=1 %s' % (n['MS'], N), -420, R3, 0, 'vbn', 'vss',
             'sink, 14 x 3/2: Vdsat 0.13 V at ss_cold\nunder 0.19 V, L 2 for matching' if k > 0 else 'as MSN',
             ny=52)
    mcm = mos(NMOS, 'name=%s l=2u w=42u ng=14 m=1 %s' % (n['MC'], N), -260, R3, 0, 'cmc', 'vss',
              'cmc half of the sink, equal to MSN\nso cmc sits at vbn when balanced' if k > 0 else 'as MCN',
              ny=52 + 26)
    W((-400, VDD), (-400, R0 - 30))
    W((-400, R0 + 30), (-400, -250), (-400, R1 - 30))
    net(top, -400, -250)
    W((-400, R1 + 30), (-400, -90), (-400, R2 - 30))
    W((-400, -90), (-300, -90))
    W((-400, R2 + 30), (-400, 80), (-400, R3 - 30))
    W((-120, R1 + 30), (-120, 80), (-240, 80), (-400, 80))
    W((-240, 80), (-240, R3 - 30))
    net(f, -400, 80)
    W((-400, R3 + 30), (-400, VSS))
    W((-240, R3 + 30), (-240, VSS))

    # cascode-gate booster
    mbt = mos(PMOS, 'name=%s l=1u w=12u ng=2 m=1 %s' % (n['MBT'], P), -680, R0, 0, 'vbp', 'vdd',
              'booster tail, 2 units: gm 38 uS\ndrives the 0.21 pF cascode gate' if k > 0 else 'as MBTN', nx=-60)
    mbr = mos(PMOS, 'name=%s l=2u w=6u ng=2 m=1 %s' % (n['MBR'], P), -780, R1, 0, 'vbnc', 'vdd',
              '6/2 PMOS pair: senses\nthe 0.19 V fold node,\nL 2 for booster gain' if k > 0 else 'as MBRN',
              nx=-115, ny=45)
    mbf = mos(PMOS, 'name=%s l=2u w=6u ng=2 m=1 %s' % (n['MBF'], P), -540, R1, 1, None, 'vdd',
              None if k > 0 else 'as MBRN')
    mbd = mos(NMOS, 'name=%s l=2u w=4u ng=2 m=1 %s' % (n['MBD'], N), -740, R3, 1, None, 'vss',
              '4/2 mirror load: booster\ngain near 17 at ss_cold' if k > 0 else 'as MBDN', nx=-110, ny=52)
    mbo = mos(NMOS, 'name=%s l=2u w=4u ng=2 m=1 %s' % (n['MBO'], N), -580, R3, 0, None, 'vss',
              None if k > 0 else 'as MBDN')
    W((-660, VDD), (-660, R0 - 30))
    W((-660, R0 + 30), (-660, -250))
    W((-760, -250), (-660, -250), (-560, -250))
    W((-760, -250), (-760, R1 - 30))
    W((-560, -250), (-560, R1 - 30))
    net(bt, -660, -250)
    W((-760, R1 + 30), (-760, 80), (-760, R3 - 30))
    W((-720, R3), (-660, R3), (-600, R3))
    W((-660, R3), (-660, 80), (-760, 80))
    net(bd, -760, 80)
    W((-560, R1 + 30), (-560, R2), (-560, R3 - 30))
    W((-560, R2), (-440, R2))
    net(g, -560, R2)
    W((-520, R1), (-520, 80), (-400, 80))
    W((-760, R3 + 30), (-760, VSS))
    W((-560, R3 + 30), (-560, VSS))


half(1, dict(MI='MINP', MT='MTN', MPC='MPCN', MNC='MNCN', MS='MSN', MC='MCN',
             MBT='MBTN', MBR='MBRN', MBF='MBFN', MBD='MBDN', MBO='MBON'))
half(-1, dict(MI='MINN', MT='MTP', MPC='MPCP', MNC='MNCP', MS='MSP', MC='MCP',
              MBT='MBTP', MBR='MBRP', MBF='MBFP', MBD='MBDP', MBO='MBOP'))

# shared tail
mt = s.dev(PMOS, 'name=MT l=1u w=156u ng=26 m=1 ' + P, -20, R0, rot=0, flip=0)
s.wire(mt['G'], (-70, R0))
s.label('vbp', -70, R0)
s.wire(mt['B'], (40, R0))
s.label('vdd', 40, R0, flip=1)
s.wire((0, VDD), mt['S'])
s.wire(mt['D'], (0, -250))
s.label('tail', 0, -250, sym='lab_wire')
s.text('tail, 26 units of 6/1 as the top\nsources: 2.5 uA a unit by design,\n3.3 uA at tt', 60, -380, 0.13)

# supply rails
for y, xs in ((VDD, (-900, -660, -400, 0, 400, 660)), (VSS, (-900, -760, -560, -400, -240, 240, 400, 560, 760))):
    s.wire(*[(x, y) for x in xs])
s.save(os.path.join(HERE, 'ota_fc.sch'))
