# ------------------------------------------------------------------------------
# runs.py    signoff decks rerun on other seeds and parameters
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

from figures import BadRun, need, values  # noqa: E402

BENCHES = ROOT / "signoff" / "chukar.toml"
MARKER = ".sweep"
THREADS = "set num_threads=1"
HEADER = "header.spice"
NGSPICE_ERROR = re.compile(r"^\s*(?:error|fatal)\b", re.I)


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output folder
# ------------------------------------------------------------------------------

def fresh_folder(folder):
    """Empties a folder that an earlier sweep made. Any other folder with
    contents is refused, so a mistyped --out never deletes project files."""
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        if not (folder / MARKER).exists():
            raise SweepError(f"{folder} holds files that no sweep wrote, so it is left alone")
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / MARKER).write_text("")
    return folder


# ------------------------------------------------------------------------------
# Figures in logs
# ------------------------------------------------------------------------------

def read_figures(path, names):
    """The named figures of one post.log. A missing log, figure or number
    raises, so a run that printed nothing never turns into a result."""
    try:
        found = values(Path(path).read_text(errors="replace"))
        return {name: need(found, name) for name in names}
    except (OSError, BadRun) as error:
        raise SweepError(f"{path}: {error}") from None


def may_fail(bench, config=BENCHES):
    with open(config, "rb") as stream:
        benches = tomllib.load(stream).get("bench", [])
    for entry in benches:
        if entry.get("name") == bench:
            return tuple(entry.get("may_fail", []))
    raise SweepError(f"{config} has no bench {bench}")


def run_errors(text, expected=()):
    """Error lines of an ngspice log. A failed measure prints one too, so
    those that the bench lists in may_fail are let through."""
    allowed = re.compile(rf"^\s*error: measure\s+(?:{'|'.join(map(re.escape, expected))})\s", re.I)
    return [line.strip() for line in text.splitlines()
            if NGSPICE_ERROR.match(line) and not (expected and allowed.match(line))]


def run_figures(folder, bench, names, log="run.log"):
    """Figures of one run folder, refused where its ngspice log holds an
    error, because signoff may still have run the post script on it."""
    log = Path(folder) / log
    try:
        errors = run_errors(log.read_text(errors="replace"), may_fail(bench))
    except OSError as error:
        raise SweepError(f"{log}: {error}") from None
    if errors:
        raise SweepError(f"{log}: {errors[0]}")
    return read_figures(Path(folder) / "post.log", names)


def sample_folder(spec, bench, corner, seed=None):
    name = corner if seed is None else f"{corner}_sample_{seed}"
    return Path(spec) / bench / name


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

def deck_param(text, name):
    """Value of the last .param NAME line, which is the one ngspice keeps."""
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not found:
        raise SweepError(f"the deck sets no {name}")
    return found[-1]


def spice_number(word):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise SweepError(f"{word!r} is not a SPICE number")
    return float(match[1]) * scales.get(match[2], 1)


def edit_deck(text, seed=None, params=None):
    """A copy of a seeded signoff deck with another seed and other values for
    parameters that the deck defines exactly once."""
    if seed is not None:
        if not re.search(r"^\.param MC_MM_SWITCH=1\s*$", text, re.M):
            raise SweepError("the deck draws no mismatch, so a seed would change nothing")
        text, count = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
        if count != 1:
            raise SweepError(f"the deck has {count} seed options, not one")
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", f".param {name} = {value}",
                              text, flags=re.M | re.I)
        if count != 1:
            raise SweepError(f"the deck defines {name} {count} times, not once")
    return text


def override_params(text, params):
    """A copy of a deck with parameters set again just before its .end. A
    row's at value is written by signoff beside the deck's own default, so
    such a parameter cannot be edited in one place, and ngspice keeps its
    last definition."""
    ends = [match.start() for match in re.finditer(r"^\.end\s*$", text, re.M | re.I)]
    if len(ends) != 1:
        raise SweepError(f"the deck has {len(ends)} .end lines, not one")
    for name in params:
        if not re.search(rf"^\.param\s+{re.escape(name)}\s*=", text, re.M | re.I):
            raise SweepError(f"the deck never defines {name}")
    lines = "".join(f".param {name} = {value}\n" for name, value in params.items())
    return text[:ends[0]] + lines + text[ends[0]:]


# ------------------------------------------------------------------------------
# signoff
# ------------------------------------------------------------------------------

def signoff_sim(config, benches, corners, samples, jobs, out):
    """Runs signoff sim into out, with its printout in out.log beside it.
    signoff sim also exits 1 while a row fails or has no figure, so each run
    is judged from its own logs and only a worse exit stops the sweep."""
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    log = Path(f"{out}.log")
    print(f"signoff sim {' '.join(benches)} at {','.join(corners)}, {samples} samples (log {log})", flush=True)
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status not in (0, 1):
        raise SweepError(f"signoff sim exited {status}; see {log}")
    return Path(out) / "spec"


# ------------------------------------------------------------------------------
# ngspice reruns
# ------------------------------------------------------------------------------

@dataclass
class Rerun:
    name: str
    bench: str
    template: Path
    folder: Path
    seed: int | None = None
    params: dict = field(default_factory=dict)
    deck: str = "run.sp"
    late: dict = field(default_factory=dict)
    figures: str | None = None
    wall_s: float = math.nan
    cpu_s: float = math.nan

    def __post_init__(self):
        self.template = Path(self.template).resolve()
        self.folder = Path(self.folder).resolve()
        self.figures = self.figures or self.bench

    @property
    def log(self):
        return Path(self.deck).stem + ".log"


def init_folder(spiceinit, folder):
    """A .spiceinit for the reruns: signoff's own lines, on one thread. The
    folder is returned absolute, because ngspice reads SPICE_USERINIT_DIR
    from the run folder and silently runs without it when it is not found."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(spiceinit).read_text().splitlines() if spiceinit and Path(spiceinit).exists() else []
    if THREADS not in (line.strip() for line in lines):
        lines.append(THREADS)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def prepare(rerun):
    """The rerun's folder. A command bench's deck includes the corner header
    that signoff put beside it, and the seed is changed there."""
    rerun.folder.mkdir(parents=True, exist_ok=True)
    for source in rerun.template.iterdir():
        if source.is_file() and source.name != rerun.deck and not source.name.startswith((rerun.log, "post.log")):
            shutil.copy2(source, rerun.folder / source.name)
    deck = (rerun.template / rerun.deck).read_text()
    header = rerun.folder / HEADER
    if re.search(rf"^\.include {re.escape(HEADER)}\s*$", deck, re.M):
        text = edit_deck(header.read_text(), rerun.seed)
        header.write_text(text)
        deck = edit_deck(deck, None, rerun.params)
    else:
        deck = text = edit_deck(deck, rerun.seed, rerun.params)
    if rerun.late:
        deck = override_params(deck, rerun.late)
    (rerun.folder / rerun.deck).write_text(deck)
    return spice_number(deck_param(text, "vdd"))


def execute(rerun, init):
    try:
        vdd = prepare(rerun)
    except (OSError, SweepError) as error:
        return f"{rerun.name}: {error}"

    # a command bench's folder carries its own .spiceinit
    if (rerun.folder / ".spiceinit").exists():
        init = rerun.folder
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init).resolve()))

    # ngspice writes its notes to stderr unbuffered, so without line-buffered
    # stdout they land inside the value lines of the shared log.
    start = time.monotonic()
    with open(rerun.folder / rerun.log, "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", rerun.deck], cwd=rerun.folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    rerun.wall_s = time.monotonic() - start
    rerun.cpu_s = usage.ru_utime + usage.ru_stime
    log = rerun.folder / rerun.log
    if process.returncode != 0:
        return f"{rerun.name}: ngspice exited {process.returncode}; see {log}"
    errors = run_errors(log.read_text(errors="replace"), may_fail(rerun.bench))
    if errors:
        return f"{rerun.name}: {errors[0]}; see {log}"

    post = subprocess.run([sys.executable, str(ROOT / "bench" / "figures.py"), rerun.figures, str(log)],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_VDD=repr(vdd)), capture_output=True, text=True)
    (rerun.folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        return f"{rerun.name}: {post.stderr.strip() or 'figures.py failed'}"
    return None


def run_all(reruns, init, jobs):
    for rerun in reruns:
        print(f"ngspice {rerun.name}", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        errors = [error for error in pool.map(lambda rerun: execute(rerun, init), reruns) if error]
    if errors:
        raise SweepError("failed runs:\n  " + "\n  ".join(errors))


def timing_lines(reruns):
    lines = []
    for bench in sorted({rerun.bench for rerun in reruns}):
        done = [rerun for rerun in reruns if rerun.bench == bench and math.isfinite(rerun.cpu_s)]
        if done:
            lines.append(f"{bench}: {len(done)} runs, wall {min(r.wall_s for r in done):.1f} to "
                         f"{max(r.wall_s for r in done):.1f} s, CPU {min(r.cpu_s for r in done):.1f} to "
                         f"{max(r.cpu_s for r in done):.1f} s")
    return lines
