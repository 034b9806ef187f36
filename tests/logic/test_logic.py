# ------------------------------------------------------------------------------
# test_logic.py    known answers for the logic bench runner
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import summary  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Figure line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, name, tally, count", [
    ("logic_counted.log", "failures", "FAIL ", 2),
    ("logic_clean.log", "failures", "FAIL ", 0),
    ("reset_counted.log", "unknowns", "UNKNOWN ", 3),
])
def test_known_count(case, name, tally, count):
    assert summary.figure(read(case), name, tally) == count


@pytest.mark.parametrize("case, name", [
    ("logic_missing.log", "failures"),
    ("logic_fatal.log", "failures"),
    ("logic_garbled.log", "failures"),
    ("logic_twice.log", "failures"),
    ("logic_trailing.log", "failures"),
    ("reset_garbled.log", "unknowns"),
])
def test_refuses_broken_log(case, name):
    with pytest.raises(summary.BadLog):
        summary.figure(read(case), name)


def test_refuses_count_unlike_listed_failures():
    assert summary.figure(read("logic_miscounted.log"), "failures") == 1
    with pytest.raises(summary.BadLog):
        summary.figure(read("logic_miscounted.log"), "failures", "FAIL ")


def test_other_figure_is_absent():
    with pytest.raises(summary.BadLog):
        summary.figure(read("reset_counted.log"), "failures")


def test_command_line(capsys):
    assert summary.main(["failures", str(CASES / "logic_counted.log")]) == 0
    assert capsys.readouterr().out == "failures = 2\n"
    assert summary.main(["failures", str(CASES / "logic_garbled.log")]) == 1
    assert summary.main(["failures", str(CASES / "absent.log")]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Runner on a copy of the sources
# ------------------------------------------------------------------------------

FIGURES = re.compile(r"failures = (0|[1-9][0-9]*)\nunknowns = (0|[1-9][0-9]*)\n")


def copy_project(base):
    for folder in ["rtl", "model", "bench/logic"]:
        shutil.copytree(ROOT / folder, base / folder)
    return base


def run(base):
    return subprocess.run([str(base / "bench" / "logic" / "run.sh")], cwd=base,
                          capture_output=True, text=True, timeout=300)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_runner_prints_both_figures(tmp_path):
    result = run(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert FIGURES.fullmatch(result.stdout)
    assert (tmp_path / "build" / "logic" / "logic_tb.log").exists()


def test_runner_fails_without_figures_on_compile_error(tmp_path):
    base = copy_project(tmp_path)
    edit(base / "rtl" / "chukar_cal.sv", "endmodule", "endmodul")
    result = run(base)
    assert result.returncode != 0
    assert result.stdout == ""


def test_runner_fails_without_figures_on_fatal(tmp_path):
    base = copy_project(tmp_path)
    edit(base / "bench" / "logic" / "logic_tb.sv", "        $finish(0);",
         '        $fatal(1, "planted stop");')
    result = run(base)
    assert result.returncode != 0
    assert result.stdout == ""


def test_runner_fails_without_figures_on_missing_line(tmp_path):
    base = copy_project(tmp_path)
    edit(base / "bench" / "logic" / "reset_tb.sv",
         '        $display("unknowns = %0d", unknowns);\n', "")
    result = run(base)
    assert result.returncode != 0
    assert result.stdout == ""
