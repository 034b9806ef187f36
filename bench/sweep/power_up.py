#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_up.py    calibration from a supply ramp against the release wait
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys

from judge import load_rows, meets, rows_for, scan_worst_seeds
from runs import (ROOT, Rerun, SweepError, fresh_folder, init_folder, run_all, run_figures, sample_folder,
                  signoff_sim, timing_lines)

CONFIG = ROOT / "signoff" / "chukar.toml"
FIGURE = "power_up.residual_mv"
ROW = "power_up"
CORNERS = ["tt", "ss_cold", "ff_hot"]
WAITS_US = [0.3, 1, 2, 3, 4, 5, 6, 7, 8, 10]
TEMPLATE_SAMPLES = 2

# the wait that the run printed may differ from the one asked for by the
# 0.1 ns edge of rst_n and the 0.999 point of the ramp
WAIT_TOLERANCE_US = 0.001


def wait_text(wait_us):
    return f"{wait_us:g}u"


def parse_waits(text):
    try:
        waits = sorted({float(word) for word in text.split(",")})
    except ValueError:
        raise SweepError(f"{text!r} is not a list of waits in microseconds") from None
    if not waits or any(not math.isfinite(wait) or wait <= 0 for wait in waits):
        raise SweepError(f"{text!r} holds a wait that is not a positive number of microseconds")
    # release stays on the clock phase that the deck's measures expect
    for wait in waits:
        clocks = wait / 0.02
        if abs(clocks - round(clocks)) > 1e-6:
            raise SweepError(f"a wait of {wait:g} us is not a whole number of 20 ns clocks")
    return waits


def parse_seeds(text, corners):
    """'tt=16,ss_cold=16,ff_hot=16', one seed for each corner swept."""
    seeds = {}
    for word in text.split(","):
        corner, _, seed = word.partition("=")
        if corner not in corners or not seed.isdigit() or int(seed) < 1 or corner in seeds:
            raise SweepError(f"{word!r} is not CORNER=SEED for one of {', '.join(corners)}")
        seeds[corner] = int(seed)
    if set(seeds) != set(corners):
        raise SweepError(f"no seed for {', '.join(sorted(set(corners) - set(seeds)))}")
    return seeds


def shortest_wait(rows, corners):
    """The shortest wait from which every longer wait of the sweep holds at
    every corner, or None when the longest wait misses somewhere."""
    waits = sorted({row["wait_us"] for row in rows})
    held = {}
    for wait in waits:
        found = sorted(row["corner"] for row in rows if row["wait_us"] == wait)
        if found != sorted(corners):
            raise SweepError(f"the wait of {wait:g} us has runs at {', '.join(found)}, not at each corner once")
        held[wait] = all(row["met"] for row in rows if row["wait_us"] == wait)
    shortest = None
    for wait in reversed(waits):
        if not held[wait]:
            break
        shortest = wait
    return shortest


def table(rows):
    lines = [f"{'corner':<9} {'seed':>4} {'wait_us':>7} {'code':>4} {'op_code':>7} {'residual_mv':>11}  met"]
    for row in rows:
        lines.append(f"{row['corner']:<9} {row['seed']:>4} {row['wait_us']:>7g} {row['code']:>4} {row['op_code']:>7} "
                     f"{row['residual_mv']:>11.3f}  {'yes' if row['met'] else 'no'}")
    return lines


def template_folder(spec, corner):
    """A power_up run of seed 1 at this corner, at any of the rows' waits."""
    found = sorted((spec / "power_up").glob(f"{corner}_release_wait_*_sample_1"))
    if not found:
        raise SweepError(f"signoff sim left no power_up run of seed 1 at {corner} in {spec}")
    return found[0]


def options(argv):
    parser = argparse.ArgumentParser(description="calibration from a supply ramp against the release wait")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--waits", default=",".join(f"{wait:g}" for wait in WAITS_US), help="microseconds")
    parser.add_argument("--samples", type=int, default=20, help="seeds of the trim scan")
    parser.add_argument("--seeds", help="CORNER=SEED for each corner, with no trim scan")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    corners = args.corners.split(",")
    waits = parse_waits(args.waits)
    out = fresh_folder(args.out)
    row = next((found for found in rows_for(load_rows(CONFIG), FIGURE, seeded=True) if found["name"] == ROW), None)
    if row is None:
        raise SweepError(f"{CONFIG} has no row {ROW}")

    # worst die of each corner
    if args.seeds:
        seeds = parse_seeds(args.seeds, corners)
    else:
        seeds = scan_worst_seeds(CONFIG, corners, args.samples, args.jobs, out / "seeds")

    # the decks of both benches, and each die's calibration from the operating point
    templates = signoff_sim(CONFIG, ["power_up", "calibrate"], corners, TEMPLATE_SAMPLES, args.jobs,
                            out / "templates")
    init = init_folder(out / "templates" / "spice" / ".spiceinit", out / "spice")
    references, reruns = {}, []
    for corner in corners:
        seed = seeds[corner]
        if seed <= TEMPLATE_SAMPLES:
            references[corner] = sample_folder(templates, "calibrate", corner, seed)
            continue
        name = f"{corner}_seed{seed}_operating_point"
        reruns.append(Rerun(name, "calibrate", sample_folder(templates, "calibrate", corner, 1), out / "runs" / name,
                            seed))
        references[corner] = reruns[-1].folder
    ramps = []
    for corner in corners:
        for wait in waits:
            name = f"{corner}_seed{seeds[corner]}_wait{wait_text(wait)}"
            ramps.append((corner, wait, Rerun(name, "power_up", template_folder(templates, corner),
                                              out / "runs" / name, seeds[corner], late={"release_wait": wait_text(wait)})))
    reruns += [rerun for _, _, rerun in ramps]
    run_all(reruns, init, args.jobs)

    # a wait holds where the residual meets the row and the code is the one
    # found from the operating point, so that nothing settles after done
    operating = {corner: run_figures(references[corner], "calibrate", ["code", "residual_mv"]) for corner in corners}
    rows = []
    for corner, wait, rerun in ramps:
        found = run_figures(rerun.folder, "power_up", ["code", "residual_mv", "wait_us"])
        if abs(found["wait_us"] - wait) > WAIT_TOLERANCE_US:
            raise SweepError(f"{rerun.name}: released {found['wait_us']:g} us after the ramp, not {wait:g} us")
        code, op_code = int(found["code"]), int(operating[corner]["code"])
        rows.append({"corner": corner, "seed": seeds[corner], "wait_us": wait, "code": code, "op_code": op_code,
                     "residual_mv": found["residual_mv"], "op_residual_mv": operating[corner]["residual_mv"],
                     "met": meets(found["residual_mv"], row) and code == op_code})

    # table and the wait that holds
    print("\n".join(table(rows)))
    for corner in corners:
        print(f"{corner} seed {seeds[corner]} from the operating point: code {int(operating[corner]['code'])}, "
              f"residual {operating[corner]['residual_mv']:.3f} mV")
    with open(out / "power_up.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for line in timing_lines(reruns):
        print(line)
    shortest = shortest_wait(rows, corners)
    limit = f"{row['max']:g} mV"
    if shortest is None:
        print(f"the longest wait, {max(waits):g} us, misses the residual of {limit} or the code at some corner")
        return 1
    print(f"shortest release wait from which every longer wait holds the residual within {limit} "
          f"and the code from the operating point at {', '.join(corners)}: {shortest:g} us")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"power_up.py: {error}", file=sys.stderr)
        sys.exit(1)
