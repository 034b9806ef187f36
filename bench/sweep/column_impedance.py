#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# column_impedance.py    column-use residual against the ramp line's impedance
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys

from judge import load_rows, meets, rows_for, scan_worst_seeds
from runs import (ROOT, Rerun, SweepError, fresh_folder, init_folder, run_all, run_figures, sample_folder,
                  signoff_sim, timing_lines)

sys.path.insert(0, str(ROOT / "bench"))

from calibrate import stair_centre  # noqa: E402
from figures import BadRun, NoFlip, column, values  # noqa: E402

CONFIG = ROOT / "signoff" / "chukar.toml"
FIGURE = "calibrate.column_residual_mv"
CORNER = "tt"
TEMPLATE_SAMPLES = 2
FIRST_LINE = 64e3
RATIO = 4
MOST_STEPS = 8
CLOCK_PERIOD = 20e-9

# inn's own capacitance, from its 2 ns recovery behind 64 kohm, rounded up;
# the column bisection starts after ten time constants of the line
INN_CAPACITANCE = 40e-15
SETTLE_CONSTANTS = 10


def lines(steps):
    if not 1 <= steps <= MOST_STEPS:
        raise SweepError(f"{steps} steps; the sweep takes 1 to {MOST_STEPS}")
    return [FIRST_LINE * RATIO ** step for step in range(steps)]


def wait_periods(line):
    """Extra clock periods before the column bisection, so that the line
    has settled to its average kick. The deck's own start already leaves
    two periods after the first clock edge."""
    return max(0, math.ceil(SETTLE_CONSTANTS * line * INN_CAPACITANCE / CLOCK_PERIOD) - 2)


def spice_ohms(line):
    return f"{line:.6g}"


def largest_held(rows):
    """The largest impedance below the first that misses, or None when the
    first already misses."""
    held = None
    for row in rows:
        if not row["met"]:
            break
        held = row["line_ohm"]
    return held


def kohm_text(line):
    return f"{line / 1e3:g} kohm" if line < 1e6 else f"{line / 1e6:g} Mohm"


def table(rows):
    lines_out = [f"{'ramp line':>12} {'wait':>5} {'up_mv':>8} {'down_mv':>8} {'residual_mv':>11} {'shift_mv':>8} "
                 f"{'kick_mv':>7}  met"]
    for row in rows:
        if row["flipped"]:
            figures = (f"{row['column_up_mv']:>8.4f} {row['column_down_mv']:>8.4f} {row['column_residual_mv']:>11.4f} "
                       f"{row['column_shift_mv']:>8.4f} {row['column_kick_mv']:>7.2f}")
        else:
            figures = f"{'no flip within 1.22 mV of the 1 kohm threshold':>47}"
        lines_out.append(f"{kohm_text(row['line_ohm']):>12} {row['wait']:>5} {figures}  {'yes' if row['met'] else 'no'}")
    return lines_out


def options(argv):
    parser = argparse.ArgumentParser(description="column-use residual against the ramp line's impedance")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--steps", type=int, default=MOST_STEPS)
    parser.add_argument("--samples", type=int, default=20, help="seeds of the trim scan")
    parser.add_argument("--seed", type=int, help="this seed, with no trim scan")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    out = fresh_folder(args.out)
    steps = lines(args.steps)
    row = rows_for(load_rows(CONFIG), FIGURE, seeded=True)[0]

    # worst die at tt
    seed = args.seed or scan_worst_seeds(CONFIG, [CORNER], args.samples, args.jobs, out / "seeds")[CORNER]

    # its calibration, for the held code and the 1 kohm threshold
    templates = signoff_sim(CONFIG, ["calibrate"], [CORNER], TEMPLATE_SAMPLES, args.jobs, out / "templates")
    template = sample_folder(templates, "calibrate", CORNER, 1)
    init = init_folder(out / "templates" / "spice" / ".spiceinit", out / "spice")
    reruns = []
    if seed <= TEMPLATE_SAMPLES:
        calibrated = sample_folder(templates, "calibrate", CORNER, seed)
    else:
        calibration = Rerun(f"{CORNER}_seed{seed}_calibration", "calibrate", template, out / "runs" / "calibration", seed)
        run_all([calibration], init, 1)
        reruns.append(calibration)
        calibrated = calibration.folder
    found = run_figures(calibrated, "calibrate", ["code", "vth_mv"])
    code = int(found["code"])
    print(f"{CORNER} seed {seed}: code {code}, threshold {found['vth_mv']:.4f} mV behind 1 kohm", flush=True)

    # one held-code deck a step, up to the first that misses
    rows = []
    for line in steps:
        wait = wait_periods(line)
        name = f"{CORNER}_seed{seed}_line{spice_ohms(line)}"
        rerun = Rerun(name, "calibrate", template, out / "runs" / name, seed,
                      {"held_code": code, "ramp_line": spice_ohms(line), "column_wait": wait,
                       "stair_centre": f"{stair_centre(found['vth_mv'] * 1e-3):.6g}"},
                      deck="supply.sp", figures="column")
        run_all([rerun], init, 1)
        reruns.append(rerun)
        try:
            held = values((rerun.folder / rerun.log).read_text(errors="replace"))
            if int(held.get("supply_held_code", -1)) != code:
                raise SweepError(f"{name}: the deck held another code than {code}")
            figures = column(held, found["vth_mv"]) | {"flipped": True}
        except NoFlip as error:
            print(f"{name}: {error}", flush=True)
            figures = {"flipped": False}
        except (OSError, BadRun) as error:
            raise SweepError(f"{name}: {error}") from None

        # a staircase that never flips leaves the residual beyond its reach
        rows.append({"line_ohm": line, "wait": wait, **figures,
                     "met": figures["flipped"] and meets(figures["column_residual_mv"], row)})
        if not rows[-1]["met"]:
            break

    # table and the largest line that holds
    print("\n".join(table(rows)))
    with open(out / "column_impedance.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, ["line_ohm", "wait", "column_up_mv", "column_down_mv", "column_residual_mv",
                                         "column_shift_mv", "column_kick_mv", "met"], extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    for line in timing_lines(reruns):
        print(line)
    held = largest_held(rows)
    limit = f"{row['max']:g} mV"
    if held is None:
        print(f"no impedance holds the residual within {limit}")
    elif rows[-1]["met"]:
        print(f"every step held the residual within {limit}, up to {kohm_text(held)}, the sweep's last")
    else:
        print(f"largest ramp-line impedance a column that holds the residual within {limit}: {kohm_text(held)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"column_impedance.py: {error}", file=sys.stderr)
        sys.exit(1)
