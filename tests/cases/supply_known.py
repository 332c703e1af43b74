#!/usr/bin/env python3
# writes supply_known.txt, the known-answer waveform of `measure supply-answer` (ngspice wrdata layout, columns
# vdd,osc,fb,clkout): 10 mV at 200 MHz on 0.7 V from 1 ns (two half-amplitude sources, the second from half a
# period later), a 4 GHz ring answering 100 MHz/V in phase and 200 MHz/V in quadrature, FB every second ring edge
# 150 ps + 0.1 ps/mV in phase - 0.05 ps/mV in quadrature after it, CLKOUT 40 ps + 0.2 ps/mV in phase + 0.1 ps/mV
# in quadrature after each ring edge; read over 3.5 to 12 ns

import math
from pathlib import Path

A, FM, T0, V0 = 0.01, 200e6, 1e-9, 0.7
F0, KP_I, KP_Q = 4e9, 100e6, 200e6
DIV = (150e-12, 0.1e-9, -0.05e-9)
OUT = (40e-12, 0.2e-9, 0.1e-9)
W = 2 * math.pi * FM
STOP, STEP, RAMP = 12.5e-9, 10e-12, 30e-12


def ripple(t):
    """r(t) and r'(t) / w"""
    u = t - T0
    if u < 0:
        return 0.0, 0.0
    scale = A / 2 if u < 0.5 / FM else A
    return scale * math.sin(W * u), scale * math.cos(W * u)


def integral(t):
    """the integral of r from T0"""
    u = t - T0
    if u < 0:
        return 0.0
    if u < 0.5 / FM:
        return A / 2 * (1 - math.cos(W * u)) / W
    return -A * math.cos(W * u) / W


def phase(t):
    return F0 * t + KP_I * integral(t) + KP_Q * ripple(t)[0] / W


def edges():
    found, t = [], 0.0
    for k in range(1, int(STOP * F0) + 2):
        t = k / F0 if not found else t + 1 / F0
        for _ in range(40):
            t -= (phase(t) - k) / (F0 + KP_I * ripple(t)[0] + KP_Q * ripple(t)[1])
        found.append(t)
    return found


def delayed(starts, path):
    base, d_i, d_q = path
    return [e + base + d_i * ripple(e)[0] + d_q * ripple(e)[1] for e in starts]


def pulses(t, rises, width):
    """0 to V0 ramps crossing V0/2 at each rise and width after it"""
    for r in rises:
        for edge, sign in ((r, 1), (r + width, -1)):
            if abs(t - edge) <= RAMP:
                return min(V0, max(0.0, V0 / 2 + sign * (t - edge) * V0 / (2 * RAMP)))
        if r + RAMP < t < r + width - RAMP:
            return V0
    return 0.0


ring = edges()
fb = delayed(ring[1::2], DIV)
clkout = delayed(ring, OUT)
lines = []
for k in range(int(round(STOP / STEP)) + 1):
    t = k * STEP
    values = [V0 + ripple(t)[0], math.sin(2 * math.pi * phase(t)), pulses(t, fb, 250e-12), pulses(t, clkout, 125e-12)]
    lines.append(" ".join(f"{t:.10e} {v:.7e}" for v in values))
Path(__file__).with_name("supply_known.txt").write_text("\n".join(lines) + "\n")
