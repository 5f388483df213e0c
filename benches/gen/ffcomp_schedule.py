# ----------------------------------------------------------------------------
# ffcomp_schedule.py -- input schedule of the ffcomp testbench
# ----------------------------------------------------------------------------
T = 1e9/5.12e6
t_first = 0.0           # first period start, ns
n0 = 4                  # first period of the sequence
units = {'x': 6.6, 'i1': 13.33, 'i2': 25.0, 'p': 0.6}
ctot = sum(units.values())
cases = []              # (input, value applied, expected sign, kind)
for k in ['x', 'i1', 'i2', 'p']:
    sgn = -1.0 if k == 'p' else 1.0
    g = ctot/units[k]*sgn
    cases += [(k, sgn*1.0, 1, 'big'), (k, -1e-3*g, 0, 'mv1'), (k, 10e-3*g, 1, 'mv10'),
              (k, -sgn*1.0, 0, 'big'), (k, 1e-3*g, 1, 'mv1'), (k, -10e-3*g, 0, 'mv10')]
# warm-up: +10 mV sum through x, then a -10 mV one
warm = [('x', 0.1, 1, 'warm'), ('x', -0.1, 0, 'warm'), ('x', 0.1, 1, 'warm'), ('x', -0.1, 0, 'warm')]
seq = warm + cases
# value of period n is applied from rise_n + 15 ns to rise_{n+1} + 15 ns, decided at rise_{n+1}
pw = {k: ['0 0'] for k in units}
cur = {k: 0.0 for k in units}
for n, (k, v, e, kind) in enumerate(seq):
    t = t_first + n*T + 15.0
    for kk in units:
        nv = v if kk == k else 0.0
        if nv != cur[kk]:
            pw[kk].append('%.3fn %.6g %.3fn %.6g' % (t, cur[kk], t + 1.0, nv))
            cur[kk] = nv
for kk in units:
    print('PWL', kk, ' '.join(pw[kk]))
print('NCASE', len(seq))
print('DECIDE', ' '.join('%.4fe-9' % (t_first + (n+1)*T) for n in range(len(seq))))
print('EXPECT', ' '.join(str(e) for (_, _, e, _) in seq))
kinds = {'warm': 0, 'big': 1, 'mv1': 2, 'mv10': 3}
print('KIND', ' '.join(str(kinds[kd]) for (_, _, _, kd) in seq))
print('TEND', t_first + (len(seq)+1)*T + 60)
