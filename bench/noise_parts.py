#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_parts.py    noise of the noise bench, device by device
# ------------------------------------------------------------------------------
"""Usage: noise_parts.py RUN_DIR

RUN_DIR is a run folder of the noise bench left by `signoff sim`. The deck is
run again with one summary point, so ngspice lists the output noise of every
generator, and the contributions are printed input-referred, thermal and
flicker apart, largest first."""

import math
import re
import subprocess
import sys
from pathlib import Path

NOISE = re.compile(r"^(noise\s+v\(.*\)\s+\S+\s+dec\s+\S+\s+\S+\s+\S+)\s*$", re.M | re.I)
PRINT = re.compile(r"^print\s+onoise_total\s*$", re.M | re.I)
SHOWN_UV = 1.0
ENTRY = re.compile(r"^onoise_total(\S*)\s*=\s*(\S+)\s*$")
GAIN = re.compile(r"^\s*gain\s*=\s*(\S+)", re.M)

# MOSFET generators, each an rms value of its own
MOS_FLICKER = "1overf"
MOS_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


class BadRun(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def summary_deck(text, table="parts.txt"):
    """The noise bench deck with one summary point, printing every
    generator's integrated output noise to a file."""
    if len(NOISE.findall(text)) != 1 or len(PRINT.findall(text)) != 1:
        raise BadRun("the deck has no single noise analysis and print to rewrite")
    text = NOISE.sub(lambda match: match[1] + " 1", text)
    return PRINT.sub(f"print all > {table}", text)


# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------

def generators(text):
    """Output noise of every generator in volts rms, keyed by ngspice's name
    less the onoise_total prefix. Any unreadable value fails."""
    found = {}
    for line in text.splitlines():
        match = ENTRY.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BadRun(f"unreadable noise value: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise BadRun(f"unreadable noise value: {line.strip()}")
        found[match[1]] = value
    if "" not in found:
        raise BadRun("no onoise_total in the table")
    return found


def device(name):
    """Device and kind of one generator name: ('xpreamp.xm1a', 'flicker'),
    or None for a device total that repeats its generators."""
    if name.startswith(".m."):
        parts = name[3:].split(".")
        if parts[-1] not in MOS_GENERATORS:
            return None
        kind = "flicker" if parts[-1] == MOS_FLICKER else "thermal"
        path = parts[:-2]
    elif name.startswith("_r."):
        parts = name[3:].split(".")
        body, _, kind = parts[-1].partition("_")
        if kind not in ("thermal", "1overf"):
            return None
        kind = "flicker" if kind == "1overf" else "thermal"
        path = parts[:-1]
    elif name.startswith("_"):
        base, _, kind = name[1:].rpartition("_")
        if kind not in ("thermal", "1overf"):
            return None
        kind = "flicker" if kind == "1overf" else "thermal"
        path = [base]
    else:
        raise BadRun(f"unknown noise generator {name}")
    if path and path[0] == "xdut":
        path = path[1:]
    label = ".".join(path)
    for repeated in ("xunit", "xref", "xbuf"):
        label = re.sub(repeated + r"[\d_]+(?=\.|$)", repeated + "*", label)
    return label, kind


def group(found):
    """Mean-square output noise by device, thermal and flicker apart."""
    groups = {}
    for name, value in found.items():
        if name == "":
            continue
        place = device(name)
        if place is None:
            continue
        label, kind = place
        entry = groups.setdefault(label, {"thermal": 0.0, "flicker": 0.0})
        entry[kind] += value * value
    return groups


def table(groups, gain, total):
    """Rows of (device, thermal, flicker, total) in uV rms at the input,
    largest first, and the total."""
    if not gain > 0:
        raise BadRun("the preamp gain is not positive")
    rows = []
    for label, entry in groups.items():
        both = entry["thermal"] + entry["flicker"]
        rows.append((label, math.sqrt(entry["thermal"]) / gain * 1e6,
                     math.sqrt(entry["flicker"]) / gain * 1e6, math.sqrt(both) / gain * 1e6))
    rows.sort(key=lambda row: -row[3])
    return rows, total / gain * 1e6


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BadRun(f"no deck in {folder}")
    (folder / "parts.sp").write_text(summary_deck(deck.read_text()))
    log = folder / "parts.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", "parts.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BadRun(f"ngspice failed, see {log}")
    gains = GAIN.findall(log.read_text(errors="replace"))
    if not gains:
        raise BadRun("no preamp gain in the log")
    found = generators((folder / "parts.txt").read_text(errors="replace"))
    return table(group(found), float(gains[-1]), found[""])


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows, total = run(Path(argv[1]))
    except (OSError, ValueError, BadRun) as error:
        print(f"noise_parts.py: {error}", file=sys.stderr)
        return 1
    print(f"{'device':34s} {'thermal':>8s} {'flicker':>8s} {'total':>8s} {'share':>6s}")
    rest = 0.0
    for label, thermal, flicker, both in rows:
        if both < SHOWN_UV:
            rest += both ** 2
            continue
        print(f"{label:34s} {thermal:8.1f} {flicker:8.1f} {both:8.1f} {100 * both ** 2 / total ** 2:5.1f}%")
    print(f"{'rest, each under 1 uV':34s} {'':8s} {'':8s} {math.sqrt(rest):8.1f} {100 * rest / total ** 2:5.1f}%")
    print(f"{'total (uV rms at the input)':34s} {'':8s} {'':8s} {total:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
