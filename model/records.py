#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py    trim-coverage yield and ramp record of the model
# ------------------------------------------------------------------------------
"""Runs the model's yield draws and 10-bit ramp conversions in Icarus at
each corner and prints their figures. Per-draw and per-code tables go to
the output folder, for the datasheet plots."""

import argparse
import csv
import math
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model" / "params"
CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = 64
FULL_SCALE = 1024
EDGE_CODES = 8
RESIDUAL_LIMIT = 1.5e-3
MARGIN_LIMIT = 5e-3
SOURCES = {kind: ["model/chukar_model.sv", "rtl/chukar_cal.sv", "model/chukar_die.sv", f"model/{kind}_tb.sv"]
           for kind in ("yield", "ramp")}
DRAW = re.compile(r"^draw (\d+) offset (\S+) margin (\S+) residual_three (\S+) residual_one (\S+) "
                  r"code_three (\d+) code_one (\d+) ideal (\d+)$")


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Seeds and draws
# ------------------------------------------------------------------------------

def read_seeds(path):
    """Rows of a seeds file as dicts of floats. Comment lines lead."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    needed = ["offset", "step", *(f"deviation_{code}" for code in range(CODES))]
    if len(rows) < 2:
        raise RecordError(f"{path} holds {len(rows)} seeds, too few for a spread")
    try:
        return [{name: float(row[name]) for name in needed} for row in rows]
    except (KeyError, TypeError, ValueError):
        raise RecordError(f"{path}: a seed row lacks a number") from None


def spread(numbers):
    mean = sum(numbers) / len(numbers)
    return mean, math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))


def draws(seeds, count, generator):
    """Offset and step from Gaussians with the seeds' mean and sigma, the
    code deviations of one seed picked at random, and a noise seed."""
    offset = spread([seed["offset"] for seed in seeds])
    step = spread([seed["step"] for seed in seeds])
    for _ in range(count):
        table = generator.choice(seeds)
        yield (generator.gauss(*offset), generator.gauss(*step), generator.randrange(1, 2**30),
               [table[f"deviation_{code}"] for code in range(CODES)])


def write_draws(path, rows):
    with open(path, "w") as stream:
        for offset, step, seed, deviations in rows:
            stream.write(f"{offset:.9e} {step:.9e} {seed}\n" + " ".join(f"{value:.9e}" for value in deviations) + "\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def yield_figures(text, expected):
    """Three fractions from the per-draw lines of yield_tb."""
    rows = []
    for line in text.splitlines():
        match = DRAW.match(line.strip())
        try:
            if match:
                rows.append({"offset": float(match[2]), "margin": float(match[3]),
                             "residual_three": float(match[4]), "residual_one": float(match[5]),
                             "code_three": int(match[6]), "code_one": int(match[7]), "ideal": int(match[8])})
            elif re.match(r"draw \d", line):
                raise ValueError
        except ValueError:
            raise RecordError(f"unreadable draw line: {line.strip()}") from None
    if len(rows) != expected:
        raise RecordError(f"{len(rows)} draws reported, not {expected}")
    if any(not math.isfinite(value) for row in rows for value in row.values()):
        raise RecordError("a draw reported a number that is not finite")
    count = len(rows)
    return rows, {
        "residual_fraction": sum(abs(row["residual_three"]) <= RESIDUAL_LIMIT for row in rows) / count,
        "reach_fraction": sum(row["margin"] >= MARGIN_LIMIT for row in rows) / count,
        "one_vote_residual_fraction": sum(abs(row["residual_one"]) <= RESIDUAL_LIMIT for row in rows) / count,
        "worst_residual_mv": max(abs(row["residual_three"]) for row in rows) * 1e3,
        "worst_one_vote_residual_mv": max(abs(row["residual_one"]) for row in rows) * 1e3,
        "ideal_code_fraction": sum(row["code_three"] == row["ideal"] for row in rows) / count,
        "one_vote_ideal_code_fraction": sum(row["code_one"] == row["ideal"] for row in rows) / count,
    }


def ramp_figures(text):
    """DNL, INL, missing codes and transition noise from ramp_tb's lines.
    DNL and INL are by code density over the codes clear of the calibrated
    offset at either end (8 to 1015), INL through the end points. The transition noise is the rms over levels of the sigma of
    repeated codes at one level, in LSB."""
    density = [0] * FULL_SCALE
    repeats = {}
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "density" and len(words) == 2:
                density[int(words[1])] += 1
            elif words[0] == "repeat" and len(words) == 3:
                repeats.setdefault(int(words[1]), []).append(int(words[2]))
            elif line.strip() == "ramp finished":
                finished = True
        except (ValueError, IndexError):
            raise RecordError(f"unreadable line: {line.strip()}") from None
    if not finished:
        raise RecordError("the ramp bench did not finish")
    inner = density[EDGE_CODES:FULL_SCALE - EDGE_CODES]
    if sum(inner) == 0 or len(repeats) == 0:
        raise RecordError("the ramp bench reported no conversions")
    mean = sum(inner) / len(inner)
    dnl = [count / mean - 1 for count in inner]
    inl, total = [], 0.0
    for value in dnl:
        total += value
        inl.append(total)
    inl = [value - inl[-1] * (index + 1) / len(inl) for index, value in enumerate(inl)]
    sigmas = [spread(codes)[1] for codes in repeats.values() if len(codes) > 1]
    if not sigmas:
        raise RecordError("no level was repeated")
    return dnl, inl, {
        "dnl_max_lsb": max(dnl),
        "dnl_min_lsb": min(dnl),
        "inl_max_lsb": max(abs(value) for value in inl),
        "missing_codes": sum(count == 0 for count in inner),
        "transition_noise_lsb": math.sqrt(sum(sigma ** 2 for sigma in sigmas) / len(sigmas)),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def icarus(kind, folder, arguments):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", f"{kind}_tb", "-o", str(folder / f"{kind}.vvp"),
                            *(str(ROOT / source) for source in SOURCES[kind])], capture_output=True, text=True)
    if build.returncode != 0:
        raise RecordError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(folder / f"{kind}.vvp"), *arguments], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{kind}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RecordError(f"vvp failed; see {folder / f'{kind}.log'}")
    return result.stdout


def run_yield(corner, out, count, seed):
    folder = out / "yield" / corner
    folder.mkdir(parents=True, exist_ok=True)
    rows = list(draws(read_seeds(PARAMS / f"{corner}_seeds.csv"), count, random.Random(seed)))
    write_draws(folder / "draws.txt", rows)
    text = icarus("yield", folder, [f"+parameters={PARAMS / f'{corner}.txt'}", "+draws=draws.txt"])
    table, figures = yield_figures(text, count)
    with open(out / f"yield_{corner}.csv", "w") as stream:
        stream.write("offset_mv,margin_mv,residual_three_mv,residual_one_mv\n")
        for row in table:
            stream.write(",".join(f"{row[name] * 1e3:.6f}" for name in
                                  ("offset", "margin", "residual_three", "residual_one")) + "\n")
    return figures


def run_ramp(corner, out, levels, repeats, ripple):
    name = f"{corner}_ripple" if ripple else corner
    folder = out / "ramp" / name
    options = [f"+parameters={PARAMS / f'{corner}.txt'}", f"+levels={levels}", f"+repeats={repeats}"]
    text = icarus("ramp", folder, options + (["+ripple"] if ripple else []))
    dnl, inl, figures = ramp_figures(text)
    with open(out / f"ramp_{name}.csv", "w") as stream:
        stream.write("code,dnl_lsb,inl_lsb\n")
        for index, (step, level) in enumerate(zip(dnl, inl)):
            stream.write(f"{index + EDGE_CODES},{step:.5f},{level:.5f}\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["yield", "ramp"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--levels", type=int, default=32)
    parser.add_argument("--repeats", type=int, default=64)
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    for index, corner in enumerate(arguments.corners.split(",")):
        if corner not in CORNERS:
            raise RecordError(f"no corner {corner}")
        if arguments.record == "yield":
            results = {"": run_yield(corner, arguments.out, arguments.draws, 1 + index)}
        else:
            results = {"": run_ramp(corner, arguments.out, arguments.levels, arguments.repeats, False),
                       "ripple.": run_ramp(corner, arguments.out, arguments.levels, arguments.repeats, True)}
        for prefix, figures in results.items():
            for name, value in figures.items():
                print(f"{arguments.record}.{corner}.{prefix}{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"records.py: {error}", file=sys.stderr)
        sys.exit(1)
