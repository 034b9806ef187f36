#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibrate_die.py    power-up calibration of one die, with a summary
# ------------------------------------------------------------------------------
"""Usage: python3 bench/calibrate_die.py CORNER SEED OUT

Runs the calibrate bench of signoff/chukar.toml at one corner on one seed
(0 for nominal devices) and prints a short summary of the die."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from figures import BadRun, need, values  # noqa: E402

CONFIG = ROOT / "signoff" / "chukar.toml"
LIMITS = ROOT / "signoff" / "chukar.limits.toml"
KIT_LIBRARY = Path("sky130A") / "libs.tech" / "ngspice" / "sky130.lib.spice"
KIT_TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"


# ------------------------------------------------------------------------------
# Checks before any run
# ------------------------------------------------------------------------------

def check_kit(environment):
    root = environment.get("PDK_ROOT", "")
    if not root:
        raise BadRun("PDK_ROOT is not set; it must name the folder that holds sky130A")
    for part in (KIT_LIBRARY, KIT_TECH):
        if not (Path(root) / part).is_file():
            raise BadRun(f"PDK_ROOT={root} holds no {part}")
    return root


def limits(path=LIMITS):
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    corners = [corner["name"] for corner in table.get("corner", [])]
    residual = next((row["max"] for row in table.get("spec", []) if row.get("name") == "residual_offset"), None)
    if not corners or residual is None:
        raise BadRun(f"{path} names no corners or no residual_offset row")
    return corners, residual


def check_request(corner, seed, corners):
    if corner not in corners:
        raise BadRun(f"unknown corner {corner!r}; the known corners are {', '.join(corners)}")
    if not seed.isdigit():
        raise BadRun(f"SEED must be a whole number (0 for nominal devices), not {seed!r}")
    return int(seed)


# ------------------------------------------------------------------------------
# Run and summary
# ------------------------------------------------------------------------------

def run_folder(out, corner, seed):
    name = corner if seed == 0 else f"{corner}_sample_{seed}"
    return Path(out) / "spec" / "calibrate" / name


def summary(found, residual_limit):
    """The lines that a newcomer reads first, from the command's figures."""
    residual = need(found, "residual_mv")
    verdict = "met" if residual <= residual_limit else "NOT met"
    code, model = int(need(found, "code")), int(need(found, "model_code"))
    return [
        f"trim code            {code}",
        f"residual offset      {residual:.3f} mV (limit {residual_limit} mV, {verdict})",
        f"calibration done     {need(found, 'done_ns'):.0f} ns after reset release",
        f"supply sensitivity   {need(found, 'supply_mv_per_v'):.2f} mV/V with the code held (1.7 to 1.9 V)",
        f"model's code         {model} ({abs(model - code)} from the transistors')",
    ]


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    corner, seed_word, out = argv[1:]
    try:
        check_kit(os.environ)
        corners, residual_limit = limits()
        seed = check_request(corner, seed_word, corners)
        # signoff sim runs seeds 1 to N, so seed N brings the lower ones along
        command = ["signoff", "sim", str(CONFIG), "calibrate", "--corner", corner,
                   "--samples", str(seed), "--out", str(out)]
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        with open(f"{out}.log", "w") as stream:
            subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, check=False)
        folder = run_folder(out, corner, seed)
        try:
            text = (folder / "command.log").read_text(errors="replace")
        except OSError:
            raise BadRun(f"no calibrate figures in {folder}; see {out}.log") from None
        lines = summary(values(text), residual_limit)
    except (OSError, BadRun) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    label = "nominal devices" if seed == 0 else f"seed {seed}"
    print(f"Calibration of chukar at {corner}, {label} (run folder {folder})")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
