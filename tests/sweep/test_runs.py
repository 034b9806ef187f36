# ------------------------------------------------------------------------------
# test_runs.py    deck edits, logs and reruns of the sweeps
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sweep"
sys.path.insert(0, str(ROOT / "bench" / "sweep"))

import ripple_phase  # noqa: E402
import runs  # noqa: E402
from runs import SweepError  # noqa: E402


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_read_figures_known_answer():
    figures = runs.read_figures(CASES / "post_good.log", ["ripple_shift_mv", "residual_mv"])
    assert figures == {"ripple_shift_mv": pytest.approx(0.048), "residual_mv": pytest.approx(0.61)}


@pytest.mark.parametrize("name", ["post_garbled.log", "post_missing.log", "post_absent.log"])
def test_read_figures_refuses_bad_logs(name):
    with pytest.raises(SweepError):
        runs.read_figures(CASES / name, ["ripple_shift_mv", "residual_mv"])


def test_run_errors_keep_unexpected_ones():
    text = ("Error: measure  crossing  when(WHEN) : out of interval\n"
            "Error: measure  crossing_low  when(WHEN) : out of interval\n"
            "Note: Starting dynamic gmin stepping\n"
            "ERROR: no such vector xdut.outp\n")
    assert runs.run_errors(text, ("crossing",)) == ["Error: measure  crossing_low  when(WHEN) : out of interval",
                                                   "ERROR: no such vector xdut.outp"]
    assert len(runs.run_errors(text)) == 3


def test_may_fail_follows_the_benches():
    assert runs.may_fail("trim") == ("crossing",)
    assert runs.may_fail("calibrate") == ()
    with pytest.raises(SweepError):
        runs.may_fail("absent")


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

def test_deck_param_takes_last_definition():
    deck = (CASES / "deck.sp").read_text()
    assert runs.deck_param(deck, "vcm") == "1.15"
    assert runs.deck_param(deck, "ripple_delay") == "9.55n"
    with pytest.raises(SweepError):
        runs.deck_param(deck, "lsb")


@pytest.mark.parametrize("word, value", [("9.55n", 9.55e-9), ("1.8", 1.8), ("47.05n", 47.05e-9),
                                         ("5u", 5e-6), ("2meg", 2e6), ("-3m", -3e-3), ("1e-9", 1e-9)])
def test_spice_number(word, value):
    assert runs.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["", "n9", "1.8.2", "{vdd}"])
def test_spice_number_refuses_garbled(word):
    with pytest.raises(SweepError):
        runs.spice_number(word)


def test_edit_deck_sets_seed_and_delay():
    deck = runs.edit_deck((CASES / "deck.sp").read_text(), 13, {"ripple_delay": "22.05n"})
    assert deck.count(".option seed=13\n") == 1 and ".option seed=1 " not in deck
    assert runs.deck_param(deck, "ripple_delay") == "22.05n"
    assert "pulse(-1 1 {ripple_delay} 1n 1n 19n 40n)" in deck


@pytest.mark.parametrize("name, seed, params", [("deck_nominal.sp", 4, {}), ("deck_two_seeds.sp", 4, {}),
                                                ("deck.sp", 4, {"vdd": "1.7"}), ("deck.sp", 4, {"lsb": "8u"})])
def test_edit_deck_refuses_ambiguous_decks(name, seed, params):
    with pytest.raises(SweepError):
        runs.edit_deck((CASES / name).read_text(), seed, params)


def test_override_sets_a_parameter_that_signoff_set_twice():
    text = (CASES / "deck.sp").read_text()
    deck = runs.override_params(text, {"vcm": "1.05"})
    assert runs.deck_param(text, "vcm") == "1.15" and runs.deck_param(deck, "vcm") == "1.05"
    assert deck.rstrip().endswith(".param vcm = 1.05\n.end")
    assert deck.count(".param vcm") == 3


@pytest.mark.parametrize("text, params", [
    ("* no end\n.param vcm = 0.9\n", {"vcm": "1.05"}),
    (".param vcm = 0.9\n.end\n.end\n", {"vcm": "1.05"}),
    (".param vcm = 0.9\n.end\n", {"release_wait": "6u"}),
])
def test_override_refuses_decks_it_cannot_place(text, params):
    with pytest.raises(SweepError):
        runs.override_params(text, params)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def test_phases_cover_one_period():
    steps = ripple_phase.phases(16)
    assert len(steps) == 16 and steps[0] == 0 and steps[1] == 2.5 and steps[-1] == 37.5
    assert [ripple_phase.ripple_delay(step) for step in (0, 2.5, 20, 37.5)] == ["9.55n", "12.05n", "29.55n", "47.05n"]
    for count in (0, 17):
        with pytest.raises(SweepError):
            ripple_phase.phases(count)


# ------------------------------------------------------------------------------
# Output folder
# ------------------------------------------------------------------------------

def test_fresh_folder_refuses_foreign_files(tmp_path):
    (tmp_path / "keep.txt").write_text("project file")
    with pytest.raises(SweepError):
        runs.fresh_folder(tmp_path)
    assert (tmp_path / "keep.txt").exists()


def test_fresh_folder_empties_its_own(tmp_path):
    folder = runs.fresh_folder(tmp_path / "sweep")
    (folder / "old.log").write_text("stale")
    runs.fresh_folder(folder)
    assert not (folder / "old.log").exists()


# ------------------------------------------------------------------------------
# Reruns
# ------------------------------------------------------------------------------

def rerun(tmp_path, template, seed=7, params=None):
    return runs.Rerun(template, "calibrate", CASES / template, tmp_path / template, seed, params or {})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is a tool of the machine image")
def test_rerun_edits_deck_and_reads_figures(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    init = runs.init_folder(None, "spice")
    assert (init / ".spiceinit").read_text() == "set num_threads=1\n"
    job = rerun(Path("."), "template_good", params={"ripple_delay": "14.55n"})
    runs.run_all([job], init, 1)
    log = (job.folder / "run.log").read_text()
    assert "v(delay) = 1.455000e+01" in log
    assert "threads = 1\n" in log
    assert ".option seed=7" in (job.folder / "run.sp").read_text()
    figures = runs.read_figures(job.folder / "post.log", ["residual_mv", "ripple_shift_mv", "done_ns", "code"])
    assert figures["residual_mv"] == pytest.approx(0.32)
    assert figures["ripple_shift_mv"] == pytest.approx(0.048)
    assert figures["done_ns"] == pytest.approx(1670.35)
    assert figures["code"] == 33
    assert job.cpu_s >= 0 and job.wall_s > 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is a tool of the machine image")
def test_rerun_of_a_command_folder_seeds_its_header(tmp_path):
    init = runs.init_folder(None, tmp_path / "spice")
    job = rerun(tmp_path, "template_command", seed=5, params={"ripple_delay": "14.55n"})
    runs.run_all([job], init, 1)
    assert ".option seed=5" in (job.folder / "header.spice").read_text()
    assert ".option seed=1" in (CASES / "template_command" / "header.spice").read_text()
    log = (job.folder / "run.log").read_text()
    # ten digits: the folder's own .spiceinit was read
    assert "v(delay) = 1.4550000000e+01" in log and "threads = 1\n" in log
    assert runs.read_figures(job.folder / "post.log", ["code"])["code"] == 33


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is a tool of the machine image")
def test_failed_or_silent_runs_fail_loudly(tmp_path):
    init = runs.init_folder(None, tmp_path / "spice")
    jobs = [rerun(tmp_path, "template_broken"), rerun(tmp_path, "template_silent"), rerun(tmp_path, "template_absent")]
    with pytest.raises(SweepError) as failure:
        runs.run_all(jobs, init, 2)
    for name in ("template_broken", "template_silent", "template_absent"):
        assert name in str(failure.value)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is a tool of the machine image")
def test_rerun_of_another_deck_keeps_its_own_log(tmp_path):
    init = runs.init_folder(None, tmp_path / "spice")
    job = runs.Rerun("held", "calibrate", CASES / "template_held", tmp_path / "held", 3,
                     {"held_code": 41, "ramp_line": "256000"}, deck="supply.sp", figures="column")
    runs.run_all([job], init, 1)
    assert job.log == "supply.log" and not (job.folder / "run.log").exists()
    assert ".option seed=3" in (job.folder / "header.spice").read_text()
    log = (job.folder / "supply.log").read_text()
    assert "supply_held_code = 41" in log and "threads = 1\n" in log
    figures = runs.read_figures(job.folder / "post.log", ["column_residual_mv", "column_vth_mv", "column_line_kohm"])
    assert figures == {"column_residual_mv": pytest.approx(0.125), "column_vth_mv": pytest.approx(-0.125),
                       "column_line_kohm": pytest.approx(256.0)}
    assert runs.run_figures(job.folder, "calibrate", ["column_kick_mv"], log="supply.log") == {
        "column_kick_mv": pytest.approx(7.4)}
