#!/usr/bin/env python3
"""Writes model_tt.txt, the logic bench's parameter file at tt 25 C, from the figures of the block notes."""

import math
from pathlib import Path

import noise_decades

# oscillator: f = 1 / (C0 + Cbank(band) + Cslices(VCTRL)), in 1/GHz, fitted to the oscillator bench at tt 25 C:
# band 12 picked for 3.5 GHz, Kvco 2.40 GHz/V at VMID, fmax 5.93 GHz, fmin 2.07 GHz, overlap near 80%
VDD = 0.70
WIDTH = 0.12
SLICES = 2.40 * 2 * WIDTH / 3.55**2
FIXED = 1 / 5.929 - SLICES / 2 * (1 - math.tanh(0.15 / WIDTH))
STEP = 0.007119
BOW = 0.00804


def frequency(band, vctrl):
    bank = STEP * band * (1 + BOW * band)
    slices = SLICES / 2 * (1 - math.tanh((vctrl - VDD / 2) / WIDTH))
    return 1e9 / (FIXED + bank + slices)


lines = [
    "# made by tests/cases/model_tt.py from the tt 25 C figures of the block notes and the README (schematic runs);",
    "# the oscillator rows are a fitted bank, not a bench table",
    "corner tt",
    "temp_c 25",
    f"vdd_v {VDD}",
    "rscale 1.0",
    "cscale 1.0",
    "fref_hz 250e6",
    "pfd_reset_s 65.65e-12     # PFD bench reset pulse, tt",
    "perr_delay_s 150e-12      # between the lag edge plus reset (137 ps) and the lead edge (177 ps) at tt",
    "div_delay_s 70.7e-12      # c2c 42.4 ps and TSPC CK to FB 28.3 ps at tt",
    "# charge per cycle against skew: trim 15 from the PFD and pump transfer run after settling;",
    "# trims 0 and 31 scaled from it by the pump bench's DC currents at VMID",
]
dc = {0: 2.950e-6, 15: 40.06e-6, 31: 76.57e-6}
for trim, icp in dc.items():
    scale = icp / dc[15]
    lines.append(f"pump {trim} {40.55e-6 * scale:.4e} {40.07e-6 * scale:.4e} {0.005e-15 * scale:.3e}")
for trim, icp in dc.items():
    lines.append(f"pump_dc {trim} {icp:.4e}")
for band in range(32):
    for step in range(21):
        vctrl = 0.10 + 0.025 * step
        lines.append(f"osc {band} {vctrl:.3f} {frequency(band, vctrl):.6e}")
# pushing: 1.464 GHz/V in every band (an early oscillator bench's figure), VCTRL moved with VDD from VMID
for band in range(32):
    for vdd in (0.665, 0.69, 0.695, 0.705, 0.71, 0.735):
        lines.append(f"push {band} {VDD / 2 + vdd - VDD:.4f} {vdd:.3f} {frequency(band, VDD / 2) + 1.464e9 * (vdd - VDD):.6e}")
# VCTRL's device capacitance: the .ac run of benches/vctrl_cap.sp at tt 25 C, 10 MHz (schematic, band 12, trim 12)
CAP = [
    (0.1000, 1.8410e-13),
    (0.1500, 1.6726e-13),
    (0.2000, 1.4617e-13),
    (0.2500, 1.2717e-13),
    (0.3000, 1.1156e-13),
    (0.3500, 9.7580e-14),
    (0.4000, 8.1278e-14),
    (0.4500, 6.3743e-14),
    (0.5000, 4.5969e-14),
    (0.5500, 3.2833e-14),
    (0.6000, 2.8100e-14),
    (0.6500, 2.7316e-14),
]
lines += [f"vctrl_cap {vctrl:.2f} {cap:.4e}" for vctrl, cap in CAP]
# noise records: the model bench at tt 25 C (schematic, the kicked ring and the .noise deck at its N = 14 lock, band
# 12); the ring's sensitivity and noise belong to the bench's oscillator, not to this file's fitted bank. The run
# gave its noise as white + flicker / f (the old form, below); noise_decades.py writes them at the decades
NOISE = """
ring_point 12 0.35546 3.501530e+09
isf 0.016886 3.015043e+13
isf 0.053239 1.385278e+13
isf 0.135048 -7.435740e+12
isf 0.230477 -1.621405e+13
isf 0.254453 -1.891567e+13
isf 0.350255 -3.090232e+13
isf 0.376843 -3.584802e+13
isf 0.459992 -4.630137e+13
isf 0.495129 -3.896668e+13
isf 0.577048 -6.046880e+12
isf 0.608582 3.499594e+12
isf 0.693266 1.291166e+13
isf 0.788080 2.134008e+13
isf 0.811750 2.442140e+13
isf 0.896618 4.073847e+13
isf 0.932367 4.633186e+13
ring_noise 0.000000 2.794540e-23 1.478859e-19 1.032600e-22 2.168981e-17
ring_noise 0.125000 2.508957e-23 0.000000e+00 1.208484e-24 2.547390e-19
ring_noise 0.250000 2.541037e-23 0.000000e+00 5.020836e-24 1.057274e-18
ring_noise 0.375000 6.348916e-23 7.233569e-18 9.829557e-21 2.064193e-15
ring_noise 0.500000 7.719713e-23 3.608256e-18 3.372988e-20 7.084986e-15
ring_noise 0.625000 7.920785e-23 3.780815e-18 3.797853e-20 8.005584e-15
ring_noise 0.750000 7.895216e-23 3.734400e-18 3.731133e-20 7.856909e-15
ring_noise 0.875000 6.161928e-23 7.083585e-18 8.558435e-21 1.797260e-15
cp_noise 11 1.029234e-22 1.016448e-17
"""
lines += noise_decades.convert_lines(NOISE.strip().splitlines())
# supply answers at 20 MHz in every band: the ring's from the design review's open-loop tt 25 C run (-27.7 MHz/V
# in phase, 79 MHz/V in quadrature), the dividers' and the converter's at the plan's budgets (0.05 and 0.1 ps/mV,
# in phase, shorter as the supply rises); not from a bench run
lines.append("supply_hz 2e7")
for band in range(32):
    lines += [f"supply_ring {band} -2.77e7 7.9e7", f"supply_div {band} -5e-11 0", f"supply_out {band} -1e-10 0"]
Path(__file__).with_suffix(".txt").write_text("\n".join(lines) + "\n")
