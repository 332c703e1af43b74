#!/usr/bin/env python3
# Rewrites the old noise records, white + flicker / f fitted through 100 kHz and 100 MHz ('ring_noise PHASE W F BW
# BF', 'cp_noise TRIM W F'), in the decade form the model reads ('ring_noise PHASE S1..S5 B1..B5', 'cp_noise TRIM
# C1..C5'): the fit evaluated at 10 kHz, 100 kHz, 1 MHz, 10 MHz and 100 MHz. The values are the old fit, not a
# rerun of the noise bench, and the file says so in a comment line before the first record converted.
# usage: tests/cases/noise_decades.py FILE...   (rewrites each file in place)
import sys
from pathlib import Path

DECADES = (1e4, 1e5, 1e6, 1e7, 1e8)
NOTE = ("# ring_noise and cp_noise: the decade values are this run's old white + flicker / f fit (through 100 kHz\n"
        "# and 100 MHz) evaluated at 10 kHz .. 100 MHz by tests/cases/noise_decades.py, not a rerun of the noise bench")


def at_decades(white, flicker):
    return " ".join(f"{white + flicker / f:.6e}" for f in DECADES)


def converted(line):
    """the decade form of an old ring_noise or cp_noise line, or None for any other line (one already in the decade
    form too)"""
    fields = line.split("#")[0].split()
    if fields[:1] == ["ring_noise"] and len(fields) == 6:
        phase, white, flicker, bias_white, bias_flicker = fields[1], *map(float, fields[2:])
        return f"ring_noise {phase} {at_decades(white, flicker)} {at_decades(bias_white, bias_flicker)}"
    if fields[:1] == ["cp_noise"] and len(fields) == 4:
        return f"cp_noise {fields[1]} {at_decades(float(fields[2]), float(fields[3]))}"
    if (fields[:1] == ["ring_noise"] and len(fields) != 12) or (fields[:1] == ["cp_noise"] and len(fields) != 7):
        raise ValueError(f"not an old noise record: {line.strip()!r}")
    return None


def convert_lines(lines):
    out, noted = [], False
    for line in lines:
        new = converted(line)
        if new is not None and not noted:
            out.append(NOTE)
            noted = True
        out.append(line if new is None else new)
    return out


def main(paths):
    for path in map(Path, paths):
        lines = path.read_text().splitlines()
        out = convert_lines(lines)
        if out == lines:
            print(f"{path}: no old noise records", file=sys.stderr)
            return 1
        path.write_text("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]) if len(sys.argv) > 1 else 2)
