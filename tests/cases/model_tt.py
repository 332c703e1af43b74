#!/usr/bin/env python3
"""Writes model_tt.txt, the logic bench's parameter file at tt 25 C, from the figures of the block notes."""

import math
from pathlib import Path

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
# supply answers at 20 MHz in every band: the ring's from the design review's open-loop tt 25 C run (-27.7 MHz/V
# in phase, 79 MHz/V in quadrature), the dividers' and the converter's at the plan's budgets (0.05 and 0.1 ps/mV,
# in phase, shorter as the supply rises); not from a bench run
lines.append("supply_hz 2e7")
for band in range(32):
    lines += [f"supply_ring {band} -2.77e7 7.9e7", f"supply_div {band} -5e-11 0", f"supply_out {band} -1e-10 0"]
Path(__file__).with_suffix(".txt").write_text("\n".join(lines) + "\n")
