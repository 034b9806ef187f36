# ------------------------------------------------------------------------------
# judge.py    worst seed, worst phase and limits of the rows
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from runs import SweepError, run_figures, sample_folder, signoff_sim

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "chukar.limits.toml"


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def worst_seed(offsets):
    """The seed with the largest untrimmed offset magnitude, the lower seed
    on a tie."""
    if not offsets:
        raise SweepError("no untrimmed offsets to choose from")
    for seed, offset in offsets.items():
        if not math.isfinite(offset):
            raise SweepError(f"seed {seed} has no finite untrimmed offset")
    return min(offsets, key=lambda seed: (-abs(offsets[seed]), seed))


def scanned_offsets(spec, corner, samples):
    """untrimmed_mv of seeds 1 to samples from the trim runs of one corner."""
    return {seed: run_figures(sample_folder(spec, "trim", corner, seed), "trim", ["untrimmed_mv"])["untrimmed_mv"]
            for seed in range(1, samples + 1)}


def scan_worst_seeds(config, corners, samples, jobs, out):
    """Runs the trim bench on seeds 1 to samples at each corner and returns
    the worst seed of each, printing it with its offset."""
    scan = signoff_sim(config, ["trim"], corners, samples, jobs, out)
    seeds = {}
    for corner in corners:
        offsets = scanned_offsets(scan, corner, samples)
        seeds[corner] = worst_seed(offsets)
        print(f"{corner}: seed {seeds[corner]} of {samples}, untrimmed {offsets[seeds[corner]]:.3f} mV")
    return seeds


def worst_phase(rows):
    """The row with the largest ripple shift, the earlier row on a tie."""
    if not rows:
        raise SweepError("no phases to choose from")
    for row in rows:
        if not math.isfinite(row["ripple_shift_mv"]):
            raise SweepError(f"{row['corner']} at {row['phase_ns']} ns has no finite ripple shift")
    return max(rows, key=lambda row: row["ripple_shift_mv"])


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_rows(path=LIMITS):
    try:
        with open(path, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    if not rows:
        raise SweepError(f"{path} holds no [[spec]] rows")
    return rows


def rows_for(rows, figure, seeded):
    """The rows that judge a figure: seeded rows for a run on one die,
    rows without samples for a run on nominal devices. Stretch rows gate
    nothing and are left out."""
    found = [row for row in rows
             if row.get("figure") == figure and not row.get("stretch", False) and ("samples" in row) == seeded]
    if not found:
        raise SweepError(f"no {'seeded' if seeded else 'nominal'} row judges {figure}")
    for row in found:
        if "min" not in row and "max" not in row:
            raise SweepError(f"row {row.get('name')} has no bound")
    return found


def bound_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def meets(value, row):
    """Whether a figure holds a row. A value that meets a lone max only by
    being negative fails, as in signoff, because it reads as a sign slip."""
    if not math.isfinite(value):
        raise SweepError(f"{row.get('name')}: the figure is not a finite number")
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    if "max" in row and "min" not in row and value < 0 and -value > row["max"]:
        return False
    return True
