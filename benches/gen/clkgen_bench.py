# ----------------------------------------------------------------------------
# clkgen_bench.py -- clock pattern of the clkgen testbench
# ----------------------------------------------------------------------------
import os

here = os.path.dirname(os.path.abspath(__file__))
T = 1e9/5.12e6  # ns
edges = []
t = 100.0
def run(n, duty):
    global t
    for k in range(n):
        edges.append((t, 1)); edges.append((t + duty*T, 0)); t += T

def rises():
    return len([e for e in edges if e[1]])

# start, then the three duties, each ending with four periods for the sample
start = [rises()]
run(18, 0.50)
window = [rises() - 4]
run(6, 0.45)
window.append(rises() - 4)
run(6, 0.55)
window.append(rises() - 4)

# stopped high, back with a falling edge
edges.append((t, 1)); t_sh = t; t += 1000.0
edges.append((t, 0)); t += 0.5*T
start.append(rises())
run(13, 0.5)

# stopped low, back with a rising edge
t_sl = edges[-1][0]; t = t_sl + 1000.0
start.append(rises())
run(13, 0.5)
t_end = t + 50

pts = ['0 0']
for (te, lv) in edges:
    a, b = (0, '{vdd}') if lv else ('{vdd}', 0)
    pts.append('%.4fn %s %.4fn %s' % (te-0.5, a, te+0.5, b))
pwl = ['vclk    clks  0     pwl(']
for i in range(0, len(pts), 4):
    pwl.append('+ ' + '  '.join(pts[i:i+4]))
pwl.append('+ )')
rise = [te for te, lv in edges if lv]
fall = [te for te, lv in edges if not lv]

tpl = open(os.path.join(here, 'clkgen_template.sp')).read()
deck = tpl.replace('%PWL%', '\n'.join(pwl))
deck = deck.replace('%RISE%', 'compose trise values ' + ' '.join('%.4fe-9' % x for x in rise))
deck = deck.replace('%FALL%', 'compose tfall values ' + ' '.join('%.4fe-9' % x for x in fall))
deck = deck.replace('%START%', 'compose kstart values ' + ' '.join('%d' % k for k in start))
deck = deck.replace('%WINDOW%', 'compose kwindow values ' + ' '.join('%d' % k for k in window))
deck = deck.replace('%TSH%', '%.4f' % t_sh).replace('%TSL%', '%.4f' % t_sl).replace('%TEND%', '%.1f' % t_end)
open(os.path.join(here, '..', 'clkgen.sp'), 'w').write(deck)
print(t_sh, t_sl, t_end, len(rise), start, window)
