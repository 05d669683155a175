# ============================================================================
# gen_bias.py  -  draws the bias generator schematic
# ============================================================================

import os

from sch import *

HERE = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RULE = '-' * 56
s = Sheet(('%s\nbias_casc.sch  -  cascode bias and input common mode\n%s' % (RULE, RULE), -200, -620))
VDD, VSS = -320, 320
R0, R1, R2, R3 = -225, -75, 75, 225
ports = [('ipin', 'iref', -100, 120, 0), ('opin', 'vbp', 340, 60, 0), ('opin', 'vbpc', 600, 60, 0),
         ('opin', 'vbnc', 2680, 150, 0), ('opin', 'vbn', 1120, 0, 0), ('opin', 'vcmi', 2380, 60, 0),
         ('iopin', 'vdd', -100, VDD, 1), ('iopin', 'vss', -100, VSS, 1)]
for i, (kind, lab, x, y, flip) in enumerate(ports):
    s.pin(kind, 'p%d' % (i + 1), lab, x, y, flip=flip)
s.text('vcmi is one input-device Vgs and the RD drop below vdd, so every tail\n'
       'keeps RD x 2.5 uA across it. A follower drives vcmi because the\n'
       'switched sampling capacitors load it. From the RD branch alone it\n'
       'settled with a 2 us time constant.', -200, -520)

vdd_drops, vss_drops = [-100], [-100]


def mos(sym, props, x, y, gate=None, body=None, note=None):
    d = s.dev(sym, props, x, y, rot=0, flip=0)
    if gate:
        s.wire(d['G'], (x - 50, y))
        s.label(gate, x - 50, y)
    if body:
        s.wire(d['B'], (x + 40, y))
        s.label(body, x + 40, y, flip=1)
    if note:
        s.text(note, x + 45, y - 40, 0.15)
    return d


def res(props, x, y, note):
    d = s.dev(RES, props, x + 20, y, rot=0, flip=0)
    s.text(note, x + 35, y - 40, 0.15)
    return d


def diode(d, tap):
    gx, gy = d['G']
    s.wire(d['G'], (gx - 20, gy), (gx - 20, tap), (gx + 40, tap))


def tie_body(d, node_y):
    bx, by = d['B']
    s.wire(d['B'], (bx + 20, by), (bx + 20, node_y), (bx, node_y))


def top(x, pin):
    s.wire((x + 20, VDD), pin)
    vdd_drops.append(x + 20)


def bottom(x, pin):
    s.wire(pin, (x + 20, VSS))
    vss_drops.append(x + 20)


def name(lab, x, y):
    s.label(lab, x + 20, y, sym='lab_wire')


def stack(x, upper, middle, lower, tap, y_low, pins=('S', 'D', 'S', 'D', 'D', 'S')):
    """Three devices in series from vdd to vss, the upper joint named tap."""
    upper_top, upper_bottom, middle_top, middle_bottom, lower_top, lower_bottom = pins
    top(x, upper[upper_top])
    s.wire(upper[upper_bottom], (x + 20, -150), middle[middle_top])
    name(tap, x, -150)
    s.wire(middle[middle_bottom], (x + 20, y_low), lower[lower_top])
    s.wire((x + 20, y_low), (x + 80, y_low))
    bottom(x, lower[lower_bottom])


def diode_branch(x, upper, cascode, diode_device, tap, node):
    """A cascoded unit source into a diode-connected device named node."""
    top(x, upper['S'])
    s.wire(upper['D'], (x + 20, -150), cascode['S'])
    name(tap, x, -150)
    s.wire(cascode['D'], (x + 20, 0), diode_device['D'])
    diode(diode_device, 0)
    name(node, x, 0)


N = 'model=sg13_lv_nmos spiceprefix=X'
P = 'model=sg13_lv_pmos spiceprefix=X'
RP = 'model=rppd body=vss spiceprefix=X b=0 m=1'

# reference diode
x = 0
mn0 = mos(NMOS, 'name=MN0 l=2u w=12u ng=4 m=1 ' + N, x, R3, body='vss', note='reference diode,\n4 units of 3/2 for iref')
s.wire(mn0['D'], (20, 150), (20, 120), (-100, 120))
diode(mn0, 150)
bottom(x, mn0['S'])

# branch A: vbp
x = 260
mpa = mos(PMOS, 'name=MPA l=1u w=6u ng=1 m=1 ' + P, x, R0, 'vbp', 'vdd', 'unit of the tail and\ntop sources, 6/1')
mpca = mos(PMOS, 'name=MPCA l=0.5u w=4.5u ng=1 m=1 ' + P, x, R1, 'vbpc', 'vdd', 'cascode replica 4.5/0.5:\ndrain above at vdd - 0.19 V')
mna = mos(NMOS, 'name=MNA l=2u w=3u ng=1 m=1 ' + N, x, R3, 'iref', 'vss', '1 unit: 2.5 uA\nsets vbp')
stack(x, mpa, mpca, mna, 'pa', 60)

# branch B: vbpc
x = 520
mpb = mos(PMOS, 'name=MPB l=1u w=12u ng=2 m=1 ' + P, x, R0, 'gp', 'vdd', 'pass, 2 x MLA2:\nholds st at vt')
mpdb = mos(PMOS, 'name=MPDB l=0.5u w=4.5u ng=1 m=1 ' + P, x, R1, body='vdd', note='cascode replica\ndiode, 4.5/0.5')
mnb = mos(NMOS, 'name=MNB l=2u w=3u ng=1 m=1 ' + N, x, R3, 'iref', 'vss', '1 unit')
top(x, mpb['S'])
s.wire(mpb['D'], (x + 20, -150), mpdb['S'])
name('st', x, -150)
s.wire(mpdb['D'], (x + 20, 0), (x + 20, 60), mnb['D'])
diode(mpdb, 0)
s.wire((x + 20, 60), (x + 80, 60))
bottom(x, mnb['S'])

# branch C: gcas
x = 780
mpc = mos(PMOS, 'name=MPC l=1u w=6u ng=1 m=1 ' + P, x, R0, 'vbp', 'vdd', '1 unit')
mpcc = mos(PMOS, 'name=MPCC l=0.5u w=4.5u ng=1 m=1 ' + P, x, R1, 'vbpc', 'vdd', 'cascode, 4.5/0.5')
mdc = mos(NMOS, 'name=MDC l=1u w=3u ng=1 m=1 ' + N, x, R2, body='vss', note='NMOS cascode replica 3/1')
rc = res('name=RC w=0.5u l=124u ' + RP, x, R3, 'rppd 0.5/124: source\nnear the fold level')
diode_branch(x, mpc, mpcc, mdc, 'pc', 'gcas')
s.wire(mdc['S'], (x + 20, 150), rc['P'])
name('cs', x, 150)
bottom(x, rc['M'])

# branch E: vbn from the tail and input replicas
x = 1040
mte = mos(PMOS, 'name=MTE l=1u w=6u ng=1 m=1 ' + P, x, R0, 'vbp', 'vdd', 'tail replica, 1 unit\nat the tail density')
mie = mos(PMOS, 'name=MIE l=0.5u w=10.5u ng=1 m=1 ' + P, x, R1, 'vcmi', None, 'input replica, one 10.5/0.5\nfinger at the pair density')
mce = mos(NMOS, 'name=MCE l=1u w=3u ng=1 m=1 ' + N, x, R2, 'gcas', 'vss', 'cascode replica on gcas:\nsink drain at cs')
mse = mos(NMOS, 'name=MSE l=2u w=3u ng=1 m=1 ' + N, x, R3, 'vbn', 'vss', 'sink replica, 1 unit: vbn\ncarries the tail replica current')
top(x, mte['S'])
s.wire(mte['D'], (x + 20, -150), mie['S'])
name('xe', x, -150)
tie_body(mie, -150)
s.wire(mie['D'], (x + 20, 0), mce['D'])
s.wire((x + 20, 0), (x + 80, 0))
s.wire(mce['S'], (x + 20, 150), mse['D'])
name('ye', x, 150)
bottom(x, mse['S'])

# branch D: vci, one input Vgs and the RD drop below vdd
x = 1300
rd = res('name=RD w=0.5u l=192u ' + RP, x, R0, 'rppd 0.5/192: 0.23 V to\n0.28 V of tail headroom')
mird = mos(PMOS, 'name=MIRD l=0.5u w=10.5u ng=1 m=1 ' + P, x, R1, note='input replica\ndiode, one finger')
mnd = mos(NMOS, 'name=MND l=2u w=6u ng=2 m=1 ' + N, x, R3, 'iref', 'vss', '2 units: the replica\nand the level shift')
top(x, rd['P'])
s.wire(rd['M'], (x + 20, -150), mird['S'])
name('hd', x, -150)
tie_body(mird, -150)
s.wire(mird['D'], (x + 20, 0), (x + 20, 105), mnd['D'])
diode(mird, 0)
name('vci', x, 105)
bottom(x, mnd['S'])

# branch F: level shift up to the follower gate
x = 1560
mpf = mos(PMOS, 'name=MPF l=1u w=6u ng=1 m=1 ' + P, x, R0, 'vbp', 'vdd', '1 unit')
mpcf = mos(PMOS, 'name=MPCF l=0.5u w=4.5u ng=1 m=1 ' + P, x, R1, 'vbpc', 'vdd', 'cascode, 4.5/0.5')
mls = mos(NMOS, 'name=MLS l=2u w=3u ng=1 m=1 ' + N, x, R2, body='vss', note='level shift, 1 unit at\nthe follower density')
diode_branch(x, mpf, mpcf, mls, 'pf', 'vgf')
s.wire(mls['S'], (1320, 105))

# follower and its sink
x = 1820
mf = mos(NMOS, 'name=MF l=2u w=12u ng=4 m=1 ' + N, x, R1, body='vss', note='vcmi follower, 4 units:\nabout 5 kohm out')
mnf = mos(NMOS, 'name=MNF l=2u w=12u ng=4 m=1 ' + N, x, R3, 'iref', 'vss', 'follower sink, 4 units')
s.wire((1580, 0), (1760, 0), (1760, R1), mf['G'])
top(x, mf['D'])
s.wire(mf['S'], (x + 20, 60), mnf['D'])
bottom(x, mnf['S'])

# decoupling on vcmi
cd0 = s.dev(CAP, 'name=CD0 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X', 2100, 150)
cd1 = s.dev(CAP, 'name=CD1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X', 2260, 150)
s.wire((1840, 60), (2100, 60), (2260, 60), (2380, 60))
s.wire((2100, 60), cd0['c0'])
s.wire((2260, 60), cd1['c0'])
s.wire(cd0['c1'], (2100, VSS))
s.wire(cd1['c1'], (2260, VSS))
vss_drops += [2100, 2260]
s.text('decoupling,\n2 x 1.5 pF', 2120, 90, 0.15)

# string: vbnc and the top tap vt
x = 2600
rt = res('name=RT w=0.5u l=366u ' + RP, x, R0, 'rppd 0.5/366:\nvt at 0.824 vdd')
rm = res('name=RM w=0.5u l=1328u ' + RP, x, 0, 'rppd 0.5/1328')
rn = res('name=RN w=0.5u l=389u ' + RP, x, R3, 'rppd 0.5/389:\nvbnc at 0.187 vdd')
stack(x, rt, rm, rn, 'vt', 150, pins=('P', 'M', 'P', 'M', 'P', 'M'))
s.text('The output range moves with vdd/2, so the sink and top-source\n'
       'drops are fixed fractions of vdd rather than I x R, which\n'
       'also cancels the rppd corner. vt drives only a gate, and the\n'
       'loop of MA1 and MA2 sets st, which carries the MPDB current.', 2560, -520)

# loop amplifier for st
x = 2860
mla1 = mos(PMOS, 'name=MLA1 l=1u w=6u ng=1 m=1 ' + P, x, R0, body='vdd', note='load diode, 6/1')
ma1 = mos(NMOS, 'name=MA1 l=1u w=3u ng=1 m=1 ' + N, x, R2, 'st', 'vss', 'pair, 3/1')
top(x, mla1['S'])
s.wire(mla1['D'], (x + 20, -150), ma1['D'])
diode(mla1, -150)
name('da', x, -150)
s.wire(ma1['S'], (x + 20, 150), (x + 280, 150))

x = 3120
mla2 = mos(PMOS, 'name=MLA2 l=1u w=6u ng=1 m=1 ' + P, x, R0, body='vdd', note='load diode,\nmirrored into MPB')
ma2 = mos(NMOS, 'name=MA2 l=1u w=3u ng=1 m=1 ' + N, x, R2, 'vt', 'vss', 'pair, 3/1')
mnt = mos(NMOS, 'name=MNT l=2u w=3u ng=1 m=1 ' + N, x, R3, 'iref', 'vss', '1 unit')
top(x, mla2['S'])
s.wire(mla2['D'], (x + 20, -150), ma2['D'])
diode(mla2, -150)
name('gp', x, -150)
s.wire(ma2['S'], (x + 20, 150), mnt['D'])
name('ta', x, 150)
bottom(x, mnt['S'])

# supply rails
for y, drops in ((VDD, vdd_drops), (VSS, vss_drops)):
    xs = sorted(set(drops))
    s.wire(*[(x, y) for x in xs])
s.save(os.path.join(HERE, 'bias_casc.sch'))
