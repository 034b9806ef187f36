#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seed_check.py    trim and calibrate see the same die
# ------------------------------------------------------------------------------
"""Compares, seed by seed, the code and threshold that the trim bench predicts
with what the calibrate bench found. Exits 1 on any difference beyond the
tolerance, or on a missing run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from figures import BadRun, need, values  # noqa: E402

TOLERANCE_MV = 0.15
# signoff sim --at every_code=1 names the trim folders so
EVERY_CODE_CASE = "every_code_1.0"


def compare(trim_spec, calibrate_spec):
    samples = sorted((trim_spec / "trim").glob(f"tt_{EVERY_CODE_CASE}_sample_*"))
    if not samples:
        raise SystemExit(f"seed_check: no trim samples with every code under {trim_spec}")
    failures, lines = 0, ["| seed | trim code | calibrate code | trim Vth (mV) | calibrate Vth (mV) | trim untrimmed (mV) | calibrate untrimmed (mV) |",
                          "|---|---|---|---|---|---|---|"]
    for sample in samples:
        trim = values((sample / "post.log").read_text())
        seed = sample.name.rsplit("_", 1)[1]
        calibrate = values((calibrate_spec / "calibrate" / f"tt_sample_{seed}" / "post.log").read_text())
        code, searched = int(need(calibrate, "code")), int(need(trim, "search_code"))
        measured = need(calibrate, "vth_mv")
        predicted = need(trim, f"vth_code{code:02d}_mv")
        untrimmed = measured - (code - 31.25) * need(trim, "step_mv")
        same = code == searched and abs(predicted - measured) <= TOLERANCE_MV
        failures += not same
        lines.append(f"| {seed} | {searched} | {code} | {predicted:.3f} | "
                     f"{measured:.3f} | {need(trim, 'untrimmed_mv'):.3f} | {untrimmed:.3f} |")
    print("\n".join(lines))
    print(f"{len(samples) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: seed_check.py TRIM_SPEC_FOLDER CALIBRATE_SPEC_FOLDER")
    try:
        sys.exit(compare(Path(sys.argv[1]), Path(sys.argv[2])))
    except (OSError, BadRun) as error:
        raise SystemExit(f"seed_check: {error}")
