#!/usr/bin/env python3
# writes the temperature move's cases for `pllmodel move`: move_cold.txt, the logic bench's file model_tt.txt
# (its fitted bank, not a bench table) stated at -40 C; move_hot.txt, the far file at 125 C: the held bands'
# rows on the model bench's window grid (0.15 to 0.55 V in 50 mV steps) at a scale of the near rows each, the
# pump rows at 0.92 and VCTRL's device capacitance at 1.05 of the near ones; move_hot_lost.txt, the same with
# band 18 (ratio 12's) at 0.93, whose 3.0 GHz then lies beyond its rows

from pathlib import Path

HERE = Path(__file__).resolve().parent
# scales of the held bands (ratio 12: 18, ratio 14: 12 and 13, ratio 16: 8), each placing a worst inside the
# list: the least bandwidth and reach at band 13, the greatest bandwidth and least margin at band 12
SCALES = {8: 0.995, 12: 0.99, 13: 0.965, 18: 0.985}
LOST = {18: 0.93}
PUMP, CAP = 0.92, 1.05
GRID = [round(0.15 + 0.05 * k, 3) for k in range(9)]

near = (HERE / "model_tt.txt").read_text().splitlines()
if near.count("temp_c 25") != 1:
    raise SystemExit("model_tt.txt: no single 'temp_c 25' line")
cold = ["# made by tests/cases/move_cases.py: model_tt.txt stated at -40 C (its fitted bank, not a bench table)"]
cold += ["temp_c -40" if line == "temp_c 25" else line for line in near]
(HERE / "move_cold.txt").write_text("\n".join(cold) + "\n")

rows = {}
for line in near:
    fields = line.split()
    if fields[:1] == ["osc"]:
        rows[int(fields[1]), round(float(fields[2]), 3)] = float(fields[3])


def far(scales, name, about):
    lines = [f"# made by tests/cases/move_cases.py: {about}",
             "corner tt", "temp_c 125", "vdd_v 0.7", "rscale 1.0", "cscale 1.0", "fref_hz 250e6"]
    for band, scale in sorted(scales.items()):
        lines += [f"osc {band} {v:.3f} {scale * rows[band, v]:.6e}" for v in GRID]
    for line in near:
        fields = line.split()
        if fields[:1] == ["pump"]:
            lines.append(f"pump {fields[1]} " + " ".join(f"{PUMP * float(x):.4e}" for x in fields[2:]))
        elif fields[:1] == ["pump_dc"]:
            lines.append(f"pump_dc {fields[1]} {PUMP * float(fields[2]):.4e}")
        elif fields[:1] == ["vctrl_cap"]:
            lines.append(f"vctrl_cap {fields[1]} {CAP * float(fields[2]):.4e}")
    (HERE / name).write_text("\n".join(lines) + "\n")


far(SCALES, "move_hot.txt", "the held bands at " + ", ".join(f"{s} (band {b})" for b, s in sorted(SCALES.items())) +
    f" of the near rows, the pump at {PUMP}, the capacitance at {CAP}")
far(SCALES | LOST, "move_hot_lost.txt", "move_hot.txt with band 18 at 0.93 of its near rows")
