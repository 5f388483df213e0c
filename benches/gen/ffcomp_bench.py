# ----------------------------------------------------------------------------
# ffcomp_bench.py -- sources and checks of the ffcomp testbench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

here = os.path.dirname(os.path.abspath(__file__))
out = subprocess.run([sys.executable, os.path.join(here, 'ffcomp_schedule.py')], capture_output=True, text=True, check=True).stdout.split('\n')
pwl = {}; info = {}
for line in out:
    if line.startswith('PWL'):
        _, k, rest = line.split(' ', 2)
        pwl[k] = rest.split(' ')
    elif line:
        w = line.split(' ', 1); info[w[0]] = w[1]
def half(k, sign, cm):
    toks = pwl[k]; pts = []
    for i in range(0, len(toks), 2):
        t, v = toks[i], float(toks[i+1])
        pts.append('%s {%s%+.7g}' % (t, cm, sign*v/2))
    lines = []
    for i in range(0, len(pts), 6):
        lines.append('+ ' + '  '.join(pts[i:i+6]))
    return '\n'.join(lines)
names = {'x': ('inp', 'inn', '1.65'), 'i1': ('i1p', 'i1n', 'vdd/2'), 'i2': ('i2p', 'i2n', 'vdd/2'), 'p': ('pp', 'pn', 'vdd/2')}
src = []
for k, (a, b, cm) in names.items():
    src.append('v%s    %ss   0     pwl(\n%s\n+ )' % (a, a, half(k, +1, cm)))
    src.append('r%s    %ss   %s   100' % (a, a, a))
    src.append('v%s    %ss   0     pwl(\n%s\n+ )' % (b, b, half(k, -1, cm)))
    src.append('r%s    %ss   %s   100' % (b, b, b))
deck = open(os.path.join(here, 'ffcomp_template.sp')).read()
deck = deck.replace('%SOURCES%', '\n'.join(src))
deck = deck.replace('%DECIDE%', 'compose tdec values ' + info['DECIDE'])
deck = deck.replace('%EXPECT%', 'compose expect values ' + info['EXPECT'])
deck = deck.replace('%KIND%', 'compose kind values ' + info['KIND'])
deck = deck.replace('%TEND%', '%.1f' % float(info['TEND']))
open(os.path.join(here, '..', 'ffcomp.sp'), 'w').write(deck)
