"""System bench counting case

Writes a deck of sources alone whose waveforms mimic a run of
benches/system.spice with known counts. Mode clean has none to count;
mode faults plants 4 boost errors, 1 range error and 3 bit errors; mode
weak_boost drives three pulses that are due a boost to 1.15 times the rail,
above the rail by more than 0.1 V but short of the 1.20 ratio, for 2 boost
errors and 1 range error, and two others to 1.21 times the rail, which
count as boosted; mode no_q7 leaves one sense output out of the saved
vectors; mode lost_write drops the write before a read from the traffic
windows.
"""
import sys

ns = 1e-9
profile = [(0, 1.25), (800, 1.25), (1800, 1.00), (2200, 1.00), (3200, 1.25), (3500, 1.25),
           (4300, 1.05), (4600, 1.05), (5700, 1.32), (6000, 1.32), (7000, 1.08), (7400, 1.08),
           (7700, 1.15), (9820, 1.15)]
trip_lo, trip_hi = 1.10, 1.22
shift = (trip_lo + trip_hi) / 2 - 1.15
range_edges = [(4575, 1), (7775, 0), (8475, 1), (9175, 0)]
windows = [(4, 7), (20, 23), (44, 56), (58, 61), (72, 74), (88, 90), (94, 97)]

def rail(t):
    v = profile[-1][1]
    for (t0, v0), (t1, v1) in zip(profile, profile[1:]):
        if t0 <= t <= t1:
            v = v0 + (v1 - v0) * (t - t0) / (t1 - t0)
            break
    if t >= 8200:
        v += shift
    elif t > 8000:
        v += shift * (t - 8000) / 200
    return v

def setting(t):
    s = 0
    for te, se in range_edges:
        if t >= te:
            s = se
    return s

def crossing(t0, t1, level):
    t = t0
    while t < t1:
        if rail(t) <= level:
            return t
        t += 0.1
    raise SystemExit('no crossing')

mode = sys.argv[1] if len(sys.argv) > 1 else 'clean'
raw = sys.argv[2] if len(sys.argv) > 2 else 'synth.raw'
pulses = 98
if mode == 'lost_write':
    windows[1] = (21, 23)
traffic = {j for first, last in windows for j in range(first, last + 1)}
# ideal boost: rail below the trip at the strobe three before
boosted = []
for j in range(pulses):
    t = 80 + 100 * j - 300
    trip = trip_hi if setting(max(t, 0)) else trip_lo
    boosted.append(t > 850 and rail(t) < trip)
# the boost follows the range change at the midpoint within four strobes
flags = {}
bits = {}
if mode == 'faults':
    flags[21] = True      # rail at 1.00 V region, judged: dropped boost -> error
    boosted[21] = False
    flags[6] = True       # rail at 1.25 V, judged: spurious boost -> error
    boosted[6] = True
    boosted[51] = not boosted[51]   # rail inside the window: not judged
    bits[(5, 3)] = 1      # read pulse 5, column 3 flipped
    bits[(73, 0)] = 1
    bits[(73, 15)] = 1
    boosted[88] = False   # range check: 0 to 1 at 8475, pulse at 8880 must be boosted
    boosted[47] = False   # after the 0 to 1 change at 4575 with the boost on: kept rule
    boosted[60] = 'half'  # rail at 1.32 V after leaving: a partial pulse -> error
if mode == 'weak_boost':
    # short of the ratio, though more than 0.1 V above the rail
    boosted[21] = 'weak'  # rail 1.00 V, judged: 1.150 V -> error
    boosted[73] = 'weak'  # rail 1.08 V, 1.20 V setting, judged: 1.242 V -> error
    boosted[89] = 'weak'  # range check after the 0 to 1 change at 8475 -> error
    # just over the ratio: boosted
    boosted[20] = 'edge'
    boosted[72] = 'edge'
lines = ['* Source-only stand-in for the system bench counting']
pts = ' '.join(f'{t}n {v}' for t, v in profile)
lines.append(f'vprofile rail_profile 0 pwl({pts})')
lines.append(f'vmidpoint vdd rail_profile pwl(0 0 8000n 0 8200n {shift} 9820n {shift})')
rpts = ['0 0']
for te, se in range_edges:
    rpts.append(f'{te}n {1.32 * (1 - se)} {te + 0.2}n {1.32 * se}')
lines.append('vrange range_sel 0 pwl(' + ' '.join(rpts) + ')')
tpts = ['0 0']
for first, last in windows:
    tpts.append(f'{100 * first + 40}n 0 {100 * first + 40.2}n 1 {100 * last + 140}n 1 {100 * last + 140.2}n 0')
lines.append('vtraffic traffic 0 pwl(' + ' '.join(tpts) + ')')
t_lo = crossing(800, 2200, trip_lo)
t_hi = crossing(6000, 7400, trip_hi)
lines.append(f'vflag flag 0 pwl(0 0 {t_lo:.1f}n 0 {t_lo + 0.2:.1f}n 1.2 2500n 1.2 2500.2n 0 '
             f'{t_hi:.1f}n 0 {t_hi + 0.2:.1f}n 1.2 7700n 1.2 7700.2n 0)')
wl = ['0 0']
for j in sorted(traffic):
    w = 80 + 100 * j
    r = rail(w)
    level = {True: 1.27 * r, False: r, 'half': 0.72 * r, 'weak': 1.15 * r, 'edge': 1.21 * r}[boosted[j]]
    wl.append(f'{w + 5}n 0 {w + 6}n {level:.4f} {w + 12}n {level:.4f} {w + 13}n 0')
lines.append('vwl wl 0 pwl(' + ' '.join(wl) + ')')
for n in range(16):
    q = ['0 0']
    for j in sorted(traffic):
        if j % 2 == 0:
            continue
        w = 80 + 100 * j
        pattern = 1 if j % 4 == 1 else 0
        value = pattern if n % 2 == 0 else 1 - pattern
        if bits.get((j, n)):
            value = 1 - value
        level = rail(w) * value
        q.append(f'{w + 8}n 0 {w + 9}n {level:.4f} {w + 34}n {level:.4f} {w + 35}n 0')
    lines.append(f'vq{n} q{n} 0 pwl(' + ' '.join(q) + ')')
lines += ['.control', 'tran 0.5n 9820n',
          f'write {raw} vdd wl flag range_sel traffic ' + ' '.join(f'q{n}' for n in range(16) if not (mode == "no_q7" and n == 7)),
          '.endc', '.end']
print('\n'.join(lines))
