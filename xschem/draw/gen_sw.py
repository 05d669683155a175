# ============================================================================
# gen_sw.py  -  draws the two switch schematics
# ============================================================================

import os

from sch import *

HERE = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RULE = '-' * 56

# sw_n
s = Sheet(('%s\nsw_n.sch  -  top-plate NMOS switch\n%s' % (RULE, RULE), -400, -300))
s.pin('iopin', 'pin1', 'a', -100, -120, flip=1)
s.pin('iopin', 'pin2', 'b', -100, 120, flip=1)
s.pin('ipin', 'pin3', 'on', -100, 0)
s.pin('iopin', 'pin4', 'vss', -100, 180, flip=1)
m = s.dev(NMOS, 'name=M1 l=0.3u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X', 0, 0, {'G': 'left'})
s.wire(m['D'], (20, -120), (-100, -120))
s.wire(m['S'], (20, 120), (-100, 120))
s.wire(m['G'], (-100, 0))
s.wire(m['B'], (60, 0))
s.label('vss', 60, 0, flip=1)
s.text('L 0.3 u: flat optimum of R times W', 90, -40)
s.text('W 2.2 u: ff_hot is worst (vcmi 0.75 V)', 90, -20)
s.save(os.path.join(HERE, 'sw_n.sch'))

# sw_tg: NMOS left, PMOS right, both with a on top and b below
s = Sheet(('%s\nsw_tg.sch  -  bottom-plate transmission gate\n%s' % (RULE, RULE), -400, -300))
s.pin('iopin', 'pin1', 'a', -100, -120, flip=1)
s.pin('iopin', 'pin2', 'b', -100, 120, flip=1)
s.pin('ipin', 'pin3', 'on', -100, 0)
s.pin('ipin', 'pin4', 'onb', 300, 0, flip=1)
s.pin('iopin', 'pin5', 'vdd', -100, 200, flip=1)
s.pin('iopin', 'pin6', 'vss', -100, 230, flip=1)
n = s.dev(NMOS, 'name=M1 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X', 0, 0, {'G': 'left', 'D': 'top'})
p = s.dev(PMOS, 'name=M2 l=0.25u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X', 200, 0, {'G': 'right', 'D': 'top'})
s.wire((-100, -120), (20, -120), (180, -120))
s.wire((20, -120), n['D'])
s.wire((180, -120), p['D'])
s.wire((-100, 120), (20, 120), (180, 120))
s.wire((20, 120), n['S'])
s.wire((180, 120), p['S'])
s.wire(n['G'], (-100, 0))
s.wire(p['G'], (300, 0))
s.wire(n['B'], (60, 0))
s.label('vss', 60, 0, flip=1)
s.wire(p['B'], (140, 0))
s.label('vdd', 140, 0)
s.text('L 0.4 u: most conductance\nper gate area near vcm\nat ss_cold', -60, -230)
s.text('W 6 u: TG worst 4.2 kohm\nat 0.59 V, ss_cold (sweep)', 160, -230)
s.save(os.path.join(HERE, 'sw_tg.sch'))
