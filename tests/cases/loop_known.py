#!/usr/bin/env python3
# writes loop_known.txt, the known-answer waveform of `measure loop` (ngspice wrdata layout, columns
# ref,fb,clkout,osc,vctrl,c1node,idd); its figures are stated in the header that it writes

import math
from pathlib import Path

VDD, FREF, RATIO = 0.7, 250e6, 4
T = 1 / FREF
C1, C2, CDEV = 13e-12, 0.65e-12, 0.2e-12
FIRST = 2e-9
EDGE = 10e-12
LOCK, COUNT = 8, 10
MOD = 0.02  # AM index of clkout: sidebands of MOD/2, -40 dBc
VCTRL_END = 0.36
SLOPE = 0.02e-15 / 1e-12  # charge per second of error from the zero-charge point: 20 uA
FAR = 1.3  # the step's first three cycles (45 ps and more) pump 1.3 times the slope

# phase errors (ps): the step, then a slow tail from above whose last ten average 7.2 ps, 6.2 ps above the
# zero-charge point at 1.0 ps; every cycle within 15 ps of it lies on the line SLOPE (e - ZERO), and the
# planted cycles (3, 8 and 9) and the steeper first three lie outside that window
ERRORS = [100, 70, 45, 25, 12, 6, -5, -9, -18, -16, -7, -5, 3, 5.5, 8, 9.2,
          9, 8.6, 8.2, 7.8, 7.4, 7, 6.6, 6.2, 5.8, 5.4]
ZERO = 1.0
# oscillator edges a REF cycle (ratio 4): one cycle of 6 and a later one of 5 inside the last ten
PER_CYCLE = {19: 6, 22: 5}
ref = [FIRST + k * T for k in range(len(ERRORS))]
end = ref[-1] + 1.5e-9


def steps():
    """(time, dv(vctrl), dv(c1node)) a cycle: the charge moves both nodes alike, except the planted cycles."""
    out = []
    for k, e in enumerate(ERRORS[:-1]):
        d = e - ZERO
        if k == 3:  # wrong sign whatever the capacitance
            dv = dn = -0.1e-15 / (C1 + C2 + CDEV)
        elif k == 9:  # right with C_device, wrong with twice it: (0.85 - 0.91) fC, (1.05 - 0.91) fC
            dv, dn = 1e-3, -0.07e-3
        elif k == 8:  # wrong with C_device, right without it: (0.85 - 0.78) fC, (0.65 - 0.78) fC
            dv, dn = 1e-3, -0.06e-3
        else:
            dv = dn = SLOPE * (FAR if k < 3 else 1) * d * 1e-12 / (C1 + C2 + CDEV)
        out.append((ref[k] + 0.3e-9, dv, dn))
    return out


STEPS = steps()
RAMP = 0.2e-9


def level(t, start, index):
    """vctrl or c1node: ends at `start` plus its steps, each a 0.2 ns ramp."""
    v = start
    for when, *dvs in STEPS:
        share = min(1.0, max(0.0, (t - when) / RAMP))
        v -= (1 - share) * dvs[index]
    return v


def square(t, rises, high_for):
    for r in rises:
        if r - EDGE <= t <= r + EDGE:
            return VDD * (t - r + EDGE) / (2 * EDGE)
        f = r + high_for
        if f - EDGE <= t <= f + EDGE:
            return VDD * (1 - (t - f + EDGE) / (2 * EDGE))
        if r + EDGE < t < f - EDGE:
            return VDD
    return 0.0


OSC = []
for k in range(len(ref) - 1):
    m = PER_CYCLE.get(k, RATIO)
    OSC += [ref[k] + (j + 0.5) * T / m for j in range(m)]
OSC = [ref[0] - 0.5 * T / RATIO] + OSC + [ref[-1] + 0.5 * T / RATIO, ref[-1] + 1.5 * T / RATIO]
OSC_EDGE = 20e-12


def osc(t):
    for a, b in zip(OSC, OSC[1:]):
        mid = 0.5 * (a + b)
        if a - OSC_EDGE <= t <= b - OSC_EDGE:
            if t <= a + OSC_EDGE:
                return 0.1 * (t - a) / OSC_EDGE
            if t <= mid - OSC_EDGE:
                return 0.1
            if t <= mid + OSC_EDGE:
                return -0.1 * (t - mid) / OSC_EDGE
            return -0.1
    return -0.1


LOCK_START = ref[len(ref) - LOCK - 1]
# VCTRL's mean over the lock window: its end value less each step still to come, a step's 0.2 ns ramp
# counted at its middle
LOCK_STOP = LOCK_START + LOCK * T
VCTRL_LOCK = VCTRL_END - sum(dv * (min(LOCK_STOP, when + RAMP / 2) - LOCK_START) / (LOCK * T)
                             for when, dv, _ in STEPS if LOCK_START < when < LOCK_STOP)
assert not any(LOCK_START - RAMP < when <= LOCK_START or when >= LOCK_STOP - RAMP for when, *_ in STEPS)


def clkout(t):
    x = t - LOCK_START
    return VDD / 2 + 0.3 * (1 + MOD * math.cos(2 * math.pi * FREF * x)) * math.sin(2 * math.pi * RATIO * FREF * x)


def idd(t):
    # -4 mA before the lock window, -2.5 mA in it: 1.75 mW at 0.7 V
    a, b = LOCK_START - 1e-9, LOCK_START - 0.5e-9
    if t <= a:
        return -4e-3
    if t >= b:
        return -2.5e-3
    return -4e-3 + 1.5e-3 * (t - a) / (b - a)


times = {0.0, end}
for k, r in enumerate(ref):
    times |= {r - EDGE, r + EDGE, r + T / 2 - EDGE, r + T / 2 + EDGE}
    f = r + ERRORS[k] * 1e-12
    times |= {f - EDGE, f + EDGE, f + T / 2 - EDGE, f + T / 2 + EDGE}
for a, b in zip(OSC, OSC[1:]):
    mid = 0.5 * (a + b)
    times |= {a - OSC_EDGE, a + OSC_EDGE, mid - OSC_EDGE, mid + OSC_EDGE}
for when, *_ in STEPS:
    times |= {when, when + RAMP}
times |= {LOCK_START - 1e-9, LOCK_START - 0.5e-9}
# 48 points an oscillator cycle: at 12, the steps' own points in each REF cycle read as a -39.4 dBc spur
points = LOCK * RATIO * 48
times |= {LOCK_START + i * LOCK * T / points for i in range(points + 1)}
times = sorted({float(f'{t:.10e}') for t in times if 0 <= t <= end})

fb = [r + e * 1e-12 for r, e in zip(ref, ERRORS)]
head = ["# made by tests/cases/loop_known.py: ratio 4, fref 250 MHz, vdd 0.7 V, C1 13 pF, C2 0.65 pF,",
        "# C_device 0.2 pF, lock-cycles 8, count-cycles 10; known figures: lock_pe_ps 8.2, count_err 2,",
        "# sign_err 2, sign_judged_pos 18, sign_judged_neg 6, static_offset_ps 1 (the zero-charge point;",
        "# the last ten cycles average 7.2), zero_slope_ua 20, zero_cycles 19, spur_dbc -40, power_mw 1.75,",
        f"# settle_cycles 4, vctrl_lock_v {VCTRL_LOCK:.10g}"]
rows = []
for t in times:
    values = [square(t, ref, T / 2), square(t, fb, T / 2), clkout(t), osc(t), level(t, VCTRL_END, 0),
              level(t, 0.35, 1), idd(t)]
    rows.append(" ".join(f"{t:.10e} {v:.10g}" for v in values))
Path(__file__).with_name("loop_known.txt").write_text("\n".join(head + rows) + "\n")
