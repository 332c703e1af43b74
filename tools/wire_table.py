#!/usr/bin/env python3
import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOUBLED = "cwire="
NO_PERCENT = {"%", "dBc", ""}
FILM = ("0.15 fF", "0.30 fF")


class Garbled(Exception):
    pass


def limits_of(config):
    data = tomllib.loads(config.read_text())
    specs = list(data.get("spec", []))
    corners = {}
    if "include" in data:
        included = tomllib.loads((ROOT / data["include"]).read_text())
        specs += included.get("spec", [])
        corners = {c["name"]: c["temp"] for c in included.get("corner", [])}
    rows = {}
    for spec in specs:
        if "min" not in spec and "max" not in spec:
            raise Garbled(f"{config}: row {spec['name']} has no limit")
        rows[spec["name"]] = spec
    return rows, corners


def values_of(path, corners):
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise Garbled(f"{path}: not a values table (header {header})")
        values = {}
        for number, line in enumerate(reader, 2):
            if len(line) != len(header):
                raise Garbled(f"{path}:{number}: {len(line)} fields, {len(header)} expected")
            # the doubled run names its point with the cwire word; the pair is found without it
            where = normal_where(" ".join(word for word in line[1].split() if not word.startswith(DOUBLED)), corners)
            try:
                value = float(line[2]) if line[2] else None
            except ValueError:
                value = math.nan
            if value is not None and not math.isfinite(value):
                raise Garbled(f"{path}:{number}: value '{line[2]}' is not a number")
            if (line[0], where) in values:
                raise Garbled(f"{path}:{number}: {line[0]} at {where} given twice")
            values[(line[0], where)] = (value, line[3])
    if not values:
        raise Garbled(f"{path}: no values")
    return values


def normal_where(where, corners):
    """temp=-40.0 and temp=-40 name one point, and a corner at its own temperature names it or not."""
    words = where.split()
    out = words[:1]
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key == "temp" and value:
            if words and float(value) == corners.get(words[0]):
                continue
            word = f"temp={float(value):g}"
        out.append(word)
    return " ".join(out)


def applies(spec, where, corners):
    """Whether a row holds at a point: its corners, and its temperatures or else its corner's own."""
    words = where.split()
    temp = next((float(w.split("=", 1)[1]) for w in words if w.startswith("temp=")), corners.get(words[0]))
    if "corners" in spec and words[0] not in spec["corners"]:
        return False
    return temp in [float(t) for t in spec.get("at", {}).get("temp", [corners.get(words[0])])]


def values_of_runs(folder, rows, corners):
    """A signoff sim run's figures from each point's command.log (`name = number` lines that the bench printed),
    for a run whose values.csv is empty because one point of a row gave no value; a point whose bench failed
    prints none, and its rows read missing. A point folder is CORNER_KEY_VALUE..., e.g. tt_cwire_3e-16_temp_-40."""
    by_figure = {}
    for name, spec in rows.items():
        by_figure.setdefault(spec["figure"], []).append(name)
    values = {}
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        bench, parts = log.parent.parent.name, log.parent.name.split("_")
        if len(parts) % 2 != 1:
            raise Garbled(f"{log}: point folder '{log.parent.name}' is not CORNER_KEY_VALUE...")
        words = [parts[0]] + [f"{parts[k]}={parts[k + 1]}" for k in range(1, len(parts), 2)]
        where = normal_where(" ".join(w for w in words if not w.startswith(DOUBLED)), corners)
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line)
            if not match:
                continue
            for row in by_figure.get(f"{bench}.{match[1]}", []):
                if not applies(rows[row], where, corners):
                    continue
                try:
                    value = float(match[2])
                except ValueError:
                    raise Garbled(f"{log}: {match[1]} = '{match[2]}' is not a number") from None
                if (row, where) in values:
                    raise Garbled(f"{log}: {row} at {where} given twice")
                values[(row, where)] = (value, rows[row].get("unit", ""))
    if not values:
        raise Garbled(f"{folder}: no figure in any point's command.log")
    return values


def run_name(path):
    folder = Path(path).resolve().parent
    while folder != folder.parent and not (folder / ".git").exists():
        folder = folder.parent
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    when = stamp.strftime("%Y-%m-%d %H:%M UTC")
    git = ["git", "-C", str(folder)]
    found = subprocess.run(git + ["log", "-1", "--format=%h"], capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        return f"`{path}` (values of {when}; no commit found)"
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    tree = "commit " + found.stdout.strip()
    if dirty.stdout.strip():
        tree = "uncommitted tree of " + tree
    return f"`{path}` ({tree}, values of {when})"


def margin(spec, value):
    distances = []
    if "max" in spec:
        distances.append((spec["max"] - value, spec["max"]))
    if "min" in spec:
        distances.append((value - spec["min"], spec["min"]))
    return min(distances)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"<= {spec['max']:g}"
    else:
        text = f">= {spec['min']:g}"
    return f"{text} {spec.get('unit', '')}".strip() + (" (stretch)" if spec.get("stretch") else "")


def margin_text(spec, value, unit):
    distance, limit = margin(spec, value)
    text = f"{distance:+.4g}"
    if limit != 0 and unit not in NO_PERCENT:
        text += f" ({100 * distance / abs(limit):+.3g}%)"
    return text


def point_text(where, corners):
    words = where.split()
    temp = next((w.split("=", 1)[1] for w in words if w.startswith("temp=")), None)
    if temp is None and words and words[0] in corners:
        temp = f"{corners[words[0]]:g}"
    rest = [w for w in words[1:] if not w.startswith("temp=")]
    return " ".join([words[0]] + ([f"{temp} C"] if temp is not None else []) + rest)


def table(base, doubled, rows, corners, pending):
    keys = list(base) + [key for key in doubled if key not in base]
    lines = ["| row | point | at 0.15 fF | at 0.30 fF | limit | margin at 0.15 fF | margin at 0.30 fF | margin change |",
             "|---|---|---|---|---|---|---|---|"]
    for row, where in keys:
        if row not in rows:
            raise Garbled(f"row {row} is in a values table but not in the configuration")
        spec = rows[row]
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        cells = [f"{row}", point_text(where, corners)]
        found = [base.get((row, where)), doubled.get((row, where))]
        for side, pair in enumerate(found):
            if pair is None:
                cells.append("run pending" if side == 1 and bench in pending else f"missing from the {FILM[side]} run")
            elif pair[0] is None:
                cells.append("no figure")
            else:
                if pair[1] != unit:
                    raise Garbled(f"{row} at {where}: unit '{pair[1]}', the configuration says '{unit}'")
                cells.append(f"{pair[0]:.4g} {unit}".strip())
        cells.append(limit_text(spec))
        for pair in found:
            cells.append(margin_text(spec, pair[0], unit) if pair and pair[0] is not None else "-")
        if all(pair and pair[0] is not None for pair in found):
            cells.append(f"{margin(spec, found[1][0])[0] - margin(spec, found[0][0])[0]:+.3g}")
        else:
            cells.append("-")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


parser = argparse.ArgumentParser(description="markdown table of every row with 0.15 fF and 0.30 fF of wire load")
parser.add_argument("base", help="values.csv of a run at 0.15 fF (a signoff run's spec/values.csv)")
parser.add_argument("doubled", nargs="+", help="values.csv of signoff sim runs with --at cwire=0.30e-15")
parser.add_argument("--config", default="signoff/pll.toml")
parser.add_argument("--out", help="markdown file (default: standard output)")
parser.add_argument("--sim-dir", action="append", default=[],
                    help="a signoff sim run's folder whose points' command.log stand for its empty values.csv")
parser.add_argument("--pending-bench", action="append", default=[],
                    help="a bench whose doubled run is still to come: its missing points read 'run pending'")
args = parser.parse_args()

try:
    rows, corners = limits_of(ROOT / args.config)
    base, doubled = values_of(args.base, corners), {}
    for path in args.doubled + args.sim_dir:
        more = values_of(path, corners) if path in args.doubled else values_of_runs(path, rows, corners)
        # a sim run with --at temp=T judges every row there; a row counts only at its own points
        more = {key: pair for key, pair in more.items() if key[0] not in rows or applies(rows[key[0]], key[1], corners)}
        if set(more) & set(doubled):
            raise Garbled(f"{path}: a row and point already in another doubled run")
        doubled |= more
    body = table(base, doubled, rows, corners, args.pending_bench)
except (Garbled, OSError, tomllib.TOMLDecodeError, KeyError) as error:
    print(f"wire_table: {error}", file=sys.stderr)
    sys.exit(1)

command = " ".join(["python3 tools/wire_table.py"] + sys.argv[1:])
text = [f"Generated by `{command}`; not edited by hand.",
        "",
        f"- 0.15 fF of wire load: {run_name(args.base)}",
        ] + [f"- 0.30 fF of wire load: {run_name(path)}" for path in args.doubled + args.sim_dir] + [
        "",
        "Margin is the distance to the limit in the row's unit, positive when met (in % of the limit where the",
        "unit allows); its change is the margin at 0.30 fF less the margin at 0.15 fF.",
        ""] + body
if args.out:
    Path(args.out).write_text("\n".join(text) + "\n")
else:
    print("\n".join(text))
