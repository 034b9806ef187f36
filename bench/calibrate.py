#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibrate.py    calibrate command: parameter sweep, whole circuit, model
# ------------------------------------------------------------------------------
"""Runs, for signoff's corner and seed, the parameter sweep of the die, its
whole-circuit calibration and the model with its noise off, and prints the
calibrate figures with the model's code error."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from figures import (BadRun, CLOCK, COLUMN_UNITS, RAMP_UNIT, cal_shift, calibrate, column, crossing,  # noqa: E402
                     latch_term, need, probe_ran, supply, values)

CODES = 64
CENTRE = 31.25
WINDOW_POINTS = 5
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
REDEFINED = re.compile(r"redefinition of \.subckt\s+([^\s,]+)", re.I)
NGSPICE_ERROR = re.compile(r"^\s*(?:error|fatal)\b|cannot open|failed to load", re.I)
MODEL_SOURCES = ["model/chukar_model.sv", "rtl/chukar_cal.sv", "model/chukar_die.sv", "model/calibrate_tb.sv"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def stair_centre(vth):
    """The 1 kohm threshold rounded to an even number of staircase units,
    so that every column level lies on an odd number of units."""
    return 2 * round(vth / (2 * RAMP_UNIT)) * RAMP_UNIT


def stair_points(edge=0.1e-9):
    """PWL pairs of the column staircase from its start, one level a clock,
    flat before the first level and after the last."""
    points = [(-1.0, COLUMN_UNITS[0])]
    for index, unit in enumerate(COLUMN_UNITS):
        if index:
            points.append((index * CLOCK + edge, unit))
        points.append(((index + 1) * CLOCK, unit))
    points.append((1.0, COLUMN_UNITS[-1]))
    return ", ".join(f"{time:.4g}, {unit * RAMP_UNIT:.6g}" for time, unit in points)


def render(template, header, netlist, vcm=None, code=None, centre=None):
    """A template deck with the corner header and the cells filled in, and
    the bench's own include files written in place with the project's root,
    which d_cosim paths need and ngspice does not expand."""
    text = Path(template).read_text()
    for marker in ("@HEADER@", "@NETLIST@", "@ROOT@"):
        if marker not in text:
            raise BadRun(f"{template} has no {marker}")
    text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@ROOT@", str(ROOT))
    bench = str(ROOT / "bench") + "/"

    def inline(match):
        path = Path(match[1])
        try:
            return f"* {path.name}\n" + path.read_text().rstrip() + "\n"
        except OSError as error:
            raise BadRun(f"cannot read {path}: {error.strerror}") from None

    text = re.sub(rf"^\.include ({re.escape(bench)}\S+)$", inline, text, flags=re.M)
    text = text.replace("$ROOT", str(ROOT))
    if centre is not None:
        for marker, value in (("@STAIR@", stair_points()), ("@LEVELS@", str(len(COLUMN_UNITS)))):
            if text.count(marker) != 1:
                raise BadRun(f"{template} has {text.count(marker)} {marker} markers, not one")
            text = text.replace(marker, value)
    for name, value in (("vcm", vcm), ("held_code", code), ("stair_centre", centre)):
        if value is None:
            continue
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", text, flags=re.M)
        if count != 1:
            raise BadRun(f"{template} sets {name} {count} times, not once")
    return text


def definitions(path, seen=None):
    """Every .subckt that a deck defines, through all its includes, as
    (name, file) in the order that ngspice reads them."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error.strerror}") from None
    found = []
    for line in lines:
        include = INCLUDE.match(line)
        if include:
            name = next(group for group in include.groups() if group)
            found += definitions(path.parent / name, seen)
            continue
        subckt = SUBCKT.match(line)
        if subckt:
            found.append((subckt[1].lower(), path))
    return found


def check_cells(deck, netlist):
    """Each cell of signoff's netlist must be defined once in all that the
    deck reads, and there, because ngspice keeps the first definition and a
    schematic could otherwise stand in for an extracted block."""
    netlist = Path(netlist).resolve()
    cells = [name for name, _ in definitions(netlist)]
    if not cells:
        raise BadRun(f"{netlist} defines no cell")
    found = definitions(deck)
    if not any(where == netlist for _, where in found):
        raise BadRun(f"{deck} does not include {netlist}")
    for cell in cells:
        places = [where for name, where in found if name == cell]
        if places != [netlist]:
            others = ", ".join(str(where) for where in places if where != netlist) or "nowhere else"
            raise BadRun(f"{deck}: cell {cell} is defined {len(places)} times ({others})")
    return cells


def log_problems(text, cells):
    problems = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    problems += [f"ngspice redefined {match[1]}" for match in REDEFINED.finditer(text)
                 if match[1].lower() in cells]
    return problems


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, folder, log, environment=None):
    """One process with its output in log. Returns its CPU seconds."""
    with open(folder / log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BadRun(f"{command[0]} exited {code}; see {folder / log}")
    return usage.ru_utime + usage.ru_stime


def ngspice(folder, deck, log, cells):
    # ngspice writes its notes to stderr unbuffered, so stdout is line
    # buffered to keep them out of the value lines.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    cpu = run(["stdbuf", "-oL", "ngspice", "-b", deck], folder, log, environment)
    text = (folder / log).read_text(errors="replace")
    if "num_threads=1" not in (folder / ".spiceinit").read_text():
        raise BadRun("the .spiceinit lost its thread setting")
    problems = log_problems(text, cells)
    if problems:
        raise BadRun(f"{folder / log}: {problems[0]}")
    return text, cpu


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def window(found):
    """Threshold of each swept code in the window, latch term excluded."""
    table = {}
    for entry in range(CODES):
        name = f"window{entry}"
        if name not in found:
            break
        code = int(need(found, name))
        points = [(need(found, f"input{entry}{point}"), need(found, f"split{entry}{point}"))
                  for point in range(WINDOW_POINTS)]
        if not 0 <= code < CODES or code in table:
            raise BadRun(f"window entry {entry} holds code {code}")
        table[code] = crossing(points)
    if not table:
        raise BadRun("the sweep printed no window codes")
    return table


def parameters(found):
    """Model parameters of one die from its sweep. Thresholds carry the
    latch term of the clocked run at code 32."""
    probe_ran(found)
    latch = latch_term(found)
    low, high = need(found, "end_low") + latch, need(found, "end_high") + latch
    step = (high - low) / (CODES - 1)
    if step <= 0:
        raise BadRun("the threshold does not rise with the code")
    aux_span = need(found, "aux_high") - need(found, "aux_low")
    if aux_span == 0:
        raise BadRun("the aux split does not move with the code")
    ratio = -(high - low) / aux_span
    gain = need(found, "gain32")
    if gain <= 0:
        raise BadRun("the preamp gain is not positive")
    result = {
        "offset": low + step * CENTRE,
        "gain_ratio": ratio,
        "aux_step": aux_span / (CODES - 1),
        "cal_shift": cal_shift(found, gain, step),
        "preamp_gain": gain,
        "noise_rms": 0.0,
    }
    for code, threshold in window(found).items():
        line = low + step * code
        result[f"deviation_{code}"] = -(threshold + latch - line) / ratio
    return result


def write_parameters(path, table):
    path.write_text("".join(f"{name:<16} {value:.9e}\n" for name, value in table.items()))


def run_model(folder, table):
    """Final code and residual of the model with its noise off."""
    write_parameters(folder / "model.txt", table)
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    cpu = run(["iverilog", "-g2012", "-s", "calibrate_tb", "-o", "model.vvp", *sources], folder, "model_build.log")
    cpu += run(["vvp", "-n", "model.vvp", "+parameters=model.txt"], folder, "model.log")
    found = values((folder / "model.log").read_text(errors="replace"))
    return need(found, "model_code"), need(found, "model_residual"), cpu


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BadRun(f"{name} is not set")
    return value


def main():
    start = time.monotonic()
    folder = Path(environment_value("SIGNOFF_DIR")).resolve()
    header = Path(environment_value("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment_value("SIGNOFF_VDD"))
    vcm = os.environ.get("SIGNOFF_VCM")

    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    decks = {"sweep.sp": "calibrate_sweep.sp", "run.sp": "calibrate.sp"}
    cells = []
    # by name where signoff put them beside the decks, so that a copy of the
    # folder is a die of its own
    header_name = header.name if header.parent == folder else header
    netlist_name = netlist.name if netlist.parent == folder else netlist
    for deck, template in decks.items():
        (folder / deck).write_text(render(ROOT / "bench" / template, header_name, netlist_name, vcm))
        cells = check_cells(folder / deck, netlist)

    sweep_text, sweep_cpu = ngspice(folder, "sweep.sp", "sweep.log", cells)
    table = parameters(values(sweep_text))
    run_text, run_cpu = ngspice(folder, "run.sp", "run.log", cells)
    figures = calibrate(values(run_text), run_text, vdd)
    model_code, model_residual, model_cpu = run_model(folder, table)

    # the found code held at both ends of the supply range, then in column use
    (folder / "supply.sp").write_text(
        render(ROOT / "bench" / "calibrate_supply.sp", header_name, netlist_name, vcm, int(figures["code"]),
               f"{stair_centre(figures['vth_mv'] * 1e-3):.6g}"))
    check_cells(folder / "supply.sp", netlist)
    supply_text, supply_cpu = ngspice(folder, "supply.sp", "supply.log", cells)
    held = values(supply_text)
    if need(held, "supply_held_code") != figures["code"]:
        raise BadRun("the supply deck held another code than calibration found")

    # the figures of the whole circuit alone, as a plain calibrate deck's post
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))

    figures |= supply(held) | column(held, figures["vth_mv"]) | {
        "cpu_s": sweep_cpu + run_cpu + model_cpu + supply_cpu,
        "sweep_cpu_s": sweep_cpu,
        "run_cpu_s": run_cpu,
        "supply_cpu_s": supply_cpu,
        "model_code": model_code,
        "model_residual_mv": model_residual * 1e3,
        "code_error": abs(model_code - figures["code"]),
        "step_mv": -table["gain_ratio"] * table["aux_step"] * 1e3,
        "gain_ratio": table["gain_ratio"],
        "offset_mv": table["offset"] * 1e3,
        "cal_shift_codes": table["cal_shift"],
        "wall_s": time.monotonic() - start,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, BadRun) as error:
        print(f"calibrate.py: {error}", file=sys.stderr)
        sys.exit(1)
