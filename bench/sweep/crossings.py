#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py    shortest benches at the range crossings
# ------------------------------------------------------------------------------

import argparse
import sys
import tomllib

from judge import bound_text, load_rows, meets, rows_for, scan_worst_seeds
from runs import (ROOT, Rerun, SweepError, deck_param, fresh_folder, init_folder, run_all, run_figures,
                  sample_folder, signoff_sim, spice_number, timing_lines)

LOCKED = ROOT / "signoff" / "chukar.toml"
CONFIG = ROOT / "bench" / "sweep" / "crossings.toml"
TEMPLATE_SAMPLES = 2

# crossing corner and the locked corner whose worst seed it takes
CASES = {
    "ss_cold_res_low": "ss_cold",
    "ff_hot_1v7":      "ff_hot",
    "ss_cold_cm_0v9":  "ss_cold",
    "ss_cold_cm_1v15": "ss_cold",
}

FIGURES = {
    "trim":      ["reach_mv"],
    "delay":     ["delay_ns"],
    "function":  ["errors", "power_uw"],
    "calibrate": ["residual_mv", "ripple_shift_mv", "done_ns"],
}
NOMINAL = ["trim", "delay", "function"]


def corner_params(config=CONFIG):
    with open(config, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    return {corner["name"]: corner.get("params", {}) for corner in corners}


def check_params(folder, params):
    """The deck that ran must hold the crossing's own parameters, because a
    deck's own .param would silently win if it came last."""
    deck = (folder / "run.sp").read_text()
    for name, value in params.items():
        if spice_number(deck_param(deck, name)) != float(value):
            raise SweepError(f"{folder / 'run.sp'} sets {name} to {deck_param(deck, name)}, not {value}")


def judged(case, bench, seed, figures, rows):
    """One line for each row that judges a figure of this run."""
    lines = []
    for name, value in figures.items():
        for row in rows_for(rows, f"{bench}.{name}", seeded=seed is not None):
            lines.append({"case": case, "run": "nominal" if seed is None else f"seed {seed}",
                          "figure": f"{bench}.{name}", "value": value, "row": row["name"],
                          "limit": bound_text(row), "met": meets(value, row)})
    return lines


def table(lines):
    text = [f"{'case':<16} {'run':<8} {'figure':<26} {'value':>10} {'row':<16} {'limit':<10} verdict"]
    for line in lines:
        text.append(f"{line['case']:<16} {line['run']:<8} {line['figure']:<26} {line['value']:>10.4g} "
                    f"{line['row']:<16} {line['limit']:<10} {'met' if line['met'] else 'MISSED'}")
    return text


def options(argv):
    parser = argparse.ArgumentParser(description="shortest benches at the range crossings")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--benches", default=",".join(FIGURES))
    parser.add_argument("--samples", type=int, default=20, help="seeds of the trim scan")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    cases, benches = args.cases.split(","), args.benches.split(",")
    for case in cases:
        if case not in CASES:
            raise SweepError(f"unknown case {case}")
    for bench in benches:
        if bench not in FIGURES:
            raise SweepError(f"unknown bench {bench}")
    rows = load_rows()
    params = corner_params()
    for case in cases:
        if case not in params:
            raise SweepError(f"{CONFIG.name} has no corner {case}")
    out = fresh_folder(args.out)
    lines, reruns = [], []

    # nominal benches
    nominal = [bench for bench in NOMINAL if bench in benches]
    if nominal:
        spec = signoff_sim(CONFIG, nominal, cases, 0, args.jobs, out / "nominal")
        for case in cases:
            for bench in nominal:
                folder = sample_folder(spec, bench, case)
                check_params(folder, params[case])
                lines += judged(case, bench, None, run_figures(folder, bench, FIGURES[bench]), rows)

    # calibrate on the worst seed of the nearest locked corner
    if "calibrate" in benches:
        locked = sorted({CASES[case] for case in cases})
        seeds = scan_worst_seeds(LOCKED, locked, args.samples, args.jobs, out / "seeds")

        templates = signoff_sim(CONFIG, ["calibrate"], cases, TEMPLATE_SAMPLES, args.jobs, out / "templates")
        init = init_folder(out / "templates" / "spice" / ".spiceinit", out / "spice")
        folders = {}
        for case in cases:
            seed = seeds[CASES[case]]
            if seed <= TEMPLATE_SAMPLES:
                folders[case] = sample_folder(templates, "calibrate", case, seed)
            else:
                name = f"{case}_seed{seed}"
                reruns.append(Rerun(name, "calibrate", sample_folder(templates, "calibrate", case, 1),
                                    out / "runs" / name, seed))
                folders[case] = reruns[-1].folder
        run_all(reruns, init, args.jobs)
        for case in cases:
            check_params(folders[case], params[case])
            figures = run_figures(folders[case], "calibrate", FIGURES["calibrate"])
            lines += judged(case, "calibrate", seeds[CASES[case]], figures, rows)

    # verdict
    lines.sort(key=lambda line: cases.index(line["case"]))
    print("\n".join(table(lines) + timing_lines(reruns)))
    missed = [case for case in cases if any(not line["met"] for line in lines if line["case"] == case)]
    for case in missed:
        rows_missed = [f"{line['row']} ({line['figure']} = {line['value']:.4g}, limit {line['limit']})"
                       for line in lines if line["case"] == case and not line["met"]]
        print(f"{case} misses {', '.join(rows_missed)}")
    if not missed:
        print(f"every case met every limit: {', '.join(cases)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        sys.exit(1)
