#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ripple_phase.py    ripple shift over the whole ripple period
# ------------------------------------------------------------------------------

import argparse
import csv
import sys

from judge import scan_worst_seeds, worst_phase
from runs import (ROOT, Rerun, SweepError, deck_param, fresh_folder, init_folder, run_all, run_figures,
                  sample_folder, signoff_sim, timing_lines)

CONFIG = ROOT / "signoff" / "chukar.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
PERIOD_NS = 40
STEP_NS = 2.5
TEMPLATE_SAMPLES = 2

# ripple_delay that centres the ripple edges on the rising clock edges
ALIGNED_NS = 9.55


def ripple_delay(phase_ns):
    return f"{round(ALIGNED_NS + phase_ns, 4):g}n"


def phases(count):
    if not 1 <= count <= round(PERIOD_NS / STEP_NS):
        raise SweepError(f"{count} phases do not fit one {PERIOD_NS} ns period in {STEP_NS} ns steps")
    return [index * STEP_NS for index in range(count)]


def table(rows):
    lines = [f"{'corner':<9} {'seed':>4} {'phase_ns':>8} {'ripple_shift_mv':>15} {'residual_mv':>11}"]
    for row in rows:
        lines.append(f"{row['corner']:<9} {row['seed']:>4} {row['phase_ns']:>8.1f} "
                     f"{row['ripple_shift_mv']:>15.4f} {row['residual_mv']:>11.4f}")
    return lines


def options(argv):
    parser = argparse.ArgumentParser(description="calibrate bench over the ripple phase")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--phases", type=int, default=round(PERIOD_NS / STEP_NS))
    parser.add_argument("--samples", type=int, default=20, help="seeds of the trim scan")
    parser.add_argument("--seed", type=int, help="this seed at every corner, with no trim scan")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    corners = args.corners.split(",")
    out = fresh_folder(args.out)
    steps = phases(args.phases)

    # worst seed of each corner
    if args.seed:
        seeds = {corner: args.seed for corner in corners}
    else:
        seeds = scan_worst_seeds(CONFIG, corners, args.samples, args.jobs, out / "seeds")

    # decks from signoff, reruns from ngspice
    templates = signoff_sim(CONFIG, ["calibrate"], corners, TEMPLATE_SAMPLES, args.jobs, out / "templates")
    init = init_folder(out / "templates" / "spice" / ".spiceinit", out / "spice")
    runs, reruns = [], []
    for corner in corners:
        template = sample_folder(templates, "calibrate", corner, 1)
        default = deck_param((template / "run.sp").read_text(), "ripple_delay")
        for phase in steps:
            run = {"corner": corner, "seed": seeds[corner], "phase_ns": phase, "ripple_delay": ripple_delay(phase)}
            if seeds[corner] <= TEMPLATE_SAMPLES and run["ripple_delay"] == default:
                run["folder"] = sample_folder(templates, "calibrate", corner, seeds[corner])
            else:
                name = f"{corner}_seed{seeds[corner]}_phase{phase:g}"
                rerun = Rerun(name, "calibrate", template, out / "runs" / name, seeds[corner],
                              {"ripple_delay": run["ripple_delay"]})
                reruns.append(rerun)
                run["folder"] = rerun.folder
            runs.append(run)
    run_all(reruns, init, args.jobs)

    # table and worst phase
    for run in runs:
        run |= run_figures(run["folder"], "calibrate", ["ripple_shift_mv", "residual_mv"])
    print("\n".join(table(runs)))
    worst = worst_phase(runs)
    with open(out / "phases.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, ["corner", "seed", "phase_ns", "ripple_delay", "ripple_shift_mv", "residual_mv"],
                                extrasaction="ignore")
        writer.writeheader()
        writer.writerows(runs)
    for line in timing_lines(reruns):
        print(line)
    print(f"worst phase: {worst['phase_ns']:g} ns after the rising clock edge (ripple_delay = {worst['ripple_delay']}), "
          f"ripple shift {worst['ripple_shift_mv']:.4f} mV at {worst['corner']} seed {worst['seed']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"ripple_phase.py: {error}", file=sys.stderr)
        sys.exit(1)
