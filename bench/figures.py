#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# figures.py    bench figures from the raw ngspice measurements
# ------------------------------------------------------------------------------
"""Reads the 'name = value' lines that a bench deck printed and prints the
figures that the specification rows hold. Any missing or unreadable value is
an error, so a broken run never turns into a figure."""

import math
import os
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FLOAT = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CPU = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", re.M)
CODES = 64
SEEDED_CODES = (0, 31, 32, 63)
CLOCK = 20e-9
RAMP_UNIT = 31.25e-6

# Column staircase in 31.25 uV units about its centre: 0.0625 mV a level
# within 0.47 mV, 0.25 mV a level out to 1.22 mV, up and back down
COLUMN_RISING = [*range(-39, -15, 8), *range(-15, 16, 2), *range(23, 40, 8)]
COLUMN_UNITS = COLUMN_RISING + COLUMN_RISING[-2::-1]


class BadRun(Exception):
    pass


class NoFlip(BadRun):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def values(text):
    """Last value of every 'name = number' line, in lower case. A value that
    is not one finite number is kept as nan, so that using it fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        word = match[2].rstrip(",")
        number = float(word) if FLOAT.fullmatch(word) else math.nan
        found[match[1].lower()] = number
    return found


def need(found, name):
    if name not in found:
        raise BadRun(f"no value for {name}")
    if not math.isfinite(found[name]):
        raise BadRun(f"{name} is not a finite number")
    return found[name]


def cpu_seconds(text):
    times = CPU.findall(text)
    if not times or not FLOAT.fullmatch(times[-1]):
        raise BadRun("no CPU time in the log")
    return float(times[-1])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst_magnitude(*numbers):
    return max(abs(number) for number in numbers)


def probe_ran(found):
    if need(found, "probe_done") < 0.5:
        raise BadRun("the bisection engine had not finished")


def calibrate(found, text, vdd, ripple_pp=0.05):
    probe_ran(found)
    if abs(need(found, "ripple_pp") - ripple_pp) > 0.1 * ripple_pp:
        raise BadRun("the supply ripple was not applied while engine b ran")
    code = sum((need(found, f"trim{bit}_v") > vdd / 2) << bit for bit in range(6))
    vth = need(found, "vth_a")
    return {
        "residual_mv": abs(vth) * 1e3,
        "vth_mv": vth * 1e3,
        "code": code,
        "done_ns": (need(found, "t_done") - need(found, "t_release")) * 1e9,
        "ripple_shift_mv": worst_magnitude(need(found, "shift_first"), need(found, "shift_second")) * 1e3,
        "shift_first_mv": need(found, "shift_first") * 1e3,
        "shift_second_mv": need(found, "shift_second") * 1e3,
        "cpu_s": cpu_seconds(text),
    }


def power_up(found, text, vdd):
    """The calibrate figures of a calibration released a wait after the
    supply ramp, with that wait."""
    wait = need(found, "t_release") - need(found, "t_powered")
    if wait <= 0:
        raise BadRun("reset was released before the supply had ramped up")
    return calibrate(found, text, vdd) | {"wait_us": wait * 1e6}


def supply(found):
    """Held-code threshold move per volt of supply, and its sign, from one
    bisection at each end of the supply range on the same die."""
    for end in ("low", "high"):
        if need(found, f"probe_done_{end}") < 0.5:
            raise BadRun(f"the bisection at the {end} supply had not finished")
    span = need(found, "supply_high_v") - need(found, "supply_low_v")
    if span <= 0:
        raise BadRun("the supply ends are not in order")
    slope = (need(found, "vth_supply_high") - need(found, "vth_supply_low")) / span
    return {"supply_mv_per_v": abs(slope) * 1e3, "supply_slope_mv_per_v": slope * 1e3}


def column(found, reference_mv=None):
    """Flip levels of the column staircase up and down (inn on the ramp
    line, inp on the pixel line), the larger magnitude as the residual in
    column use, the difference as its hysteresis, the ramp line's kick and,
    given the threshold of the 1 kohm fixture, the move of the mean from it."""
    if need(found, "column_ramp_line") <= 0:
        raise BadRun("the ramp line has no resistance")
    vdd = need(found, "column_supply_v")
    if need(found, "column_levels") != len(COLUMN_UNITS):
        raise BadRun(f"the column staircase has {found['column_levels']:g} levels, not {len(COLUMN_UNITS)}")
    units, decisions = staircase(found, vdd, 0.0, "column_")
    if len(units) != len(COLUMN_UNITS) or any(unit - units[0] != planned - COLUMN_UNITS[0]
                                               for unit, planned in zip(units, COLUMN_UNITS)):
        raise BadRun("the column levels are not the planned staircase")
    up, down = (unit * RAMP_UNIT * 1e3 for unit in flips(units, decisions, len(COLUMN_RISING) - 1))
    result = {
        "column_residual_mv": worst_magnitude(up, down),
        "column_vth_mv": up if abs(up) >= abs(down) else down,
        "column_up_mv": up,
        "column_down_mv": down,
        "column_hysteresis_mv": abs(up - down),
        "column_kick_mv": need(found, "column_kick_pp") * 1e3,
        "column_line_kohm": need(found, "column_ramp_line") * 1e-3,
    }
    if reference_mv is not None:
        if not math.isfinite(reference_mv):
            raise BadRun("the 1 kohm threshold is not a finite number")
        result["column_shift_mv"] = (up + down) / 2 - reference_mv
    return result


def crossing(points):
    """The input at which the preamp split crosses zero upwards, by straight
    lines between sweep points, clamped to the ends of the sweep."""
    points = sorted(points)
    for (low, below), (high, above) in zip(points, points[1:]):
        if below <= 0 <= above and above > below:
            return low + (high - low) * -below / (above - below)
    return points[0][0] if points[0][1] > 0 else points[-1][0]


def code_table(found, per_code=5):
    """Crossing of each swept code, by code. Entries are numbered as in the
    full table, and a run sweeps either every code or exactly the seeded
    subset, each with all its points."""
    entries = {int(name[5:]) for name in found if re.fullmatch(r"split\d+", name)}
    entries |= {int(name[5:]) for name in found if re.fullmatch(r"input\d+", name)}
    codes = sorted({entry // per_code for entry in entries})
    if codes not in (list(range(CODES)), list(SEEDED_CODES)):
        raise BadRun(f"the sweep holds codes {codes[:8]}{' ...' if len(codes) > 8 else ''}, "
                     f"neither every code nor {', '.join(map(str, SEEDED_CODES))}")
    table = {}
    for code in codes:
        points = range(code * per_code, (code + 1) * per_code)
        if any(entry not in entries for entry in points):
            raise BadRun(f"code {code} lacks sweep points")
        table[code] = crossing([(need(found, f"input{entry}"), need(found, f"split{entry}")) for entry in points])
    return table


def code_gain(found, code, per_code=5):
    first, last = code * per_code, (code + 1) * per_code - 1
    rise = need(found, f"split{last}") - need(found, f"split{first}")
    run = need(found, f"input{last}") - need(found, f"input{first}")
    if run <= 0 or rise <= 0:
        raise BadRun(f"no rising preamp gain at code {code}")
    return rise / run


def latch_term(found):
    """What the clocked latch adds to the DC threshold, at code 32."""
    return need(found, "vth_clk32") - need(found, "vth_dc32")


def cal_shift(found, gain, step):
    """Threshold move of the cal half unit, in steps, from the preamp split
    at zero input with cal high and low."""
    return (need(found, "split_cal") - need(found, "split_run")) / gain / step


def trim(found, text, vdd):
    """Reach, step and untrimmed offset from the end codes and codes 31 and
    32. Where every code was swept, also the table and the search's code."""
    probe_ran(found)
    latch = latch_term(found)
    table = {code: value + latch for code, value in code_table(found).items()}
    gain = code_gain(found, 32)
    step = (table[CODES - 1] - table[0]) / (CODES - 1)
    if step <= 0:
        raise BadRun("the code table does not rise with the code")
    shift = cal_shift(found, gain, step)
    result = {
        "reach_mv": min(table[CODES - 1], -table[0]) * 1e3,
        "vth63_mv": table[CODES - 1] * 1e3,
        "vth0_mv": table[0] * 1e3,
        "step_mv": step * 1e3,
        "latch_mv": latch * 1e3,
        # the half unit sits with auxp in operation, so the aux currents balance at code 31.25
        "untrimmed_mv": (table[31] + 0.25 * (table[32] - table[31])) * 1e3,
        "cal_shift_steps": shift,
    }
    if len(table) == CODES:
        result["search_code"] = search_code([table[code] - shift * step for code in range(CODES)])
        result |= {f"vth_code{code:02d}_mv": table[code] * 1e3 for code in range(CODES)}
    return result


def search_code(thresholds):
    """The code that a successive-approximation search on these thresholds
    ends on: the largest code whose threshold is still below zero."""
    code = 0
    for bit in reversed(range(6)):
        if thresholds[code | 1 << bit] < 0:
            code |= 1 << bit
    return code


def staircase(found, vdd, vth, prefix=""):
    """Levels of the ramp bench in staircase units from the bisected
    threshold, and their decisions, in step order. Each level must lie on an
    odd number of units, so a level taken on a step or under a moving
    threshold fails, and each decision within a fifth of the supply of a
    rail."""
    count = sum(re.fullmatch(rf"{prefix}level\d+", name) is not None for name in found)
    if count == 0 or count != sum(re.fullmatch(rf"{prefix}decision\d+", name) is not None for name in found):
        raise BadRun("the levels and their decisions do not pair up")
    units, decisions = [], []
    for index in range(count):
        position = (need(found, f"{prefix}level{index}") - vth) / RAMP_UNIT
        nearest = round(position)
        if abs(position - nearest) > 0.05 or nearest % 2 == 0:
            raise BadRun(f"level {index} lies {position:.3f} units from the threshold, off the staircase")
        units.append(nearest)
        output = need(found, f"{prefix}decision{index}")
        if 0.2 * vdd < output < 0.8 * vdd:
            raise BadRun(f"decision {index} is undecided at {output:.3g} V")
        decisions.append(output >= 0.8 * vdd)
    return units, decisions


def flip_level(units, decisions, old):
    """The midpoint of the last level decided the old way and the level after
    it, so a decision that chatters about the threshold counts at its last
    change. The sweep must start on the old decision and end on the new."""
    if decisions[0] != old or decisions[-1] == old:
        raise NoFlip(f"the sweep from {units[0]} to {units[-1]} units does not flip")
    last = max(index for index, decision in enumerate(decisions) if decision == old)
    return (units[last] + units[last + 1]) // 2


def flips(units, decisions, peak):
    """Flip levels up and down, in staircase units, of a staircase that
    rises to the level at index peak and falls back."""
    return (flip_level(units[:peak + 1], decisions[:peak + 1], False),
            flip_level(units[peak:], decisions[peak:], True))


def ramp(found, text, vdd):
    """Flip levels of the staircase up and down, less the bisected threshold.
    The larger magnitude is the memory in ramp use."""
    vth = need(found, "vth")
    units, decisions = staircase(found, vdd, vth)
    clocks = (need(found, "t_ramp_end") - need(found, "t_ramp")) / CLOCK
    if abs(clocks - len(units)) > 0.5:
        raise BadRun(f"the staircase ran {clocks:.1f} clocks, and {len(units)} levels were printed")
    peak = units.index(max(units))
    rising, falling = units[:peak + 1], units[peak:]
    if len(rising) < 2 or len(falling) < 2:
        raise BadRun("the staircase does not go up and back down")
    if any(high <= low for low, high in zip(rising, rising[1:])) or any(low >= high for high, low in zip(falling, falling[1:])):
        raise BadRun("the staircase is not monotonic on each side of its peak")
    up, down = (unit * RAMP_UNIT for unit in flips(units, decisions, peak))
    return {
        "memory_mv": worst_magnitude(up, down) * 1e3,
        "up_mv": up * 1e3,
        "down_mv": down * 1e3,
        "vth_mv": vth * 1e3,
        "levels": len(units),
        "cpu_s": cpu_seconds(text),
    }


def function(found, text, vdd):
    count = sum(name.startswith("vin") for name in found)
    if count == 0 or count != sum(name.startswith("out") and name[3:].isdigit() for name in found):
        raise BadRun("the decisions and their inputs do not pair up")
    errors = 0
    for index in range(1, count + 1):
        applied = need(found, f"vin{index:02d}")
        decided = need(found, f"out{index:02d}") > vdd / 2
        if applied == 0:
            raise BadRun(f"decision {index} has no sign to check")
        errors += decided != (applied > 0)
    return {"errors": errors, "decisions": count, "power_uw": -need(found, "isupply") * vdd * 1e6}


def delay(found, text, vdd, window=20e-9):
    """Clock edge to output, rising and falling, and the larger. An output
    that never moves within the window is given the window, so a wrong
    decision still prints a failing figure."""
    probe_ran(found)
    times = {}
    for edge in ("rise", "fall"):
        clock = need(found, f"t_clk_{edge}")
        output = found.get(f"t_out_{edge}", math.nan)
        times[edge] = min(output - clock, window) if math.isfinite(output) and output > clock else window
    return {"delay_ns": max(times.values()) * 1e9, "delay_rise_ns": times["rise"] * 1e9, "delay_fall_ns": times["fall"] * 1e9}


def noise(found, text, vdd):
    gain = abs(need(found, "gain"))
    if gain == 0:
        raise BadRun("the preamp gain is zero")
    return {"noise_uv": need(found, "onoise_total") / gain * 1e6}


def drift(found, text, vdd):
    cold, hot = need(found, "vth_cold"), need(found, "vth_hot")
    return {"drift_uv_per_c": abs(hot - cold) / (85 - -20) * 1e6}


# column reads the held-code deck of the calibrate command, for reruns of it
BENCHES = {"calibrate": calibrate, "power_up": power_up, "trim": trim, "ramp": ramp, "function": function,
           "delay": delay, "noise": noise, "drift": drift, "column": lambda found, text, vdd: column(found)}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{'|'.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        text = open(path, errors="replace").read()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd):
            raise BadRun("SIGNOFF_VDD is not set")
        for name, value in BENCHES[argv[1]](values(text), text, vdd).items():
            print(f"{name} = {value:.6g}")
    except (OSError, BadRun) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
