# Command line tests
import os
import pathlib
import subprocess
import sys
import tomllib
import types

import pytest

from cinch_tone import cli

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "weights_refused.toml"


def load_cases(table):
    with CASES.open("rb") as handle:
        return tomllib.load(handle)[table]


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    print("running: python3 -m cinch_tone.cli " + " ".join(arguments))
    done = subprocess.run([sys.executable, "-m", "cinch_tone.cli", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout)
    print(done.stderr)
    return done


def test_weights_for_four_phases():
    done = run("weights", "--grid", "10", "--cancel", "3,5,7", "--units", "42")
    assert done.returncode == 0
    assert "8/13/13/8" in done.stdout
    assert "21/34/34/21" in done.stdout
    assert "(-1 + sqrt(5))/2" in done.stdout
    assert "0.618034" in done.stdout
    rows = {line.split()[0]: line.split() for line in done.stdout.splitlines() if line[:1].isdigit() and "/" in line}
    assert rows["8/13/13/8"][3:6] == ["-63.9", "cancelled", "-71.2"]
    assert rows["21/34/34/21"][3:6] == ["-80.6", "cancelled", "-88.0"]
    assert rows["8/13/13/8"][6:8] == ["-19.1", "-20.8"]


def test_weights_prints_progress_before_result():
    done = run("weights", "--grid", "12", "--cancel", "3,5,7,9", "--units", "60")
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[0].startswith("weights: cancelling 3, 5, 7, 9 on a T/12 grid")
    assert any("alpha_1 = sqrt(3)/2" in line for line in lines)
    assert any(line.startswith("weights: searching allocations of 60 units") for line in lines)
    assert lines[-1] == "weights: done"


@pytest.mark.parametrize("case", load_cases("refused"), ids=lambda case: case["name"])
def test_refused_requests_exit_non_zero(case):
    done = run("weights", "--grid", str(case["grid"]), "--cancel", ",".join(map(str, case["cancel"])),
               "--units", str(case["units"]))
    assert done.returncode != 0
    assert case["message"] in done.stderr
    assert "Traceback" not in done.stderr
    assert "weights: done" not in done.stdout


def test_ninth_on_ten_says_why():
    done = run("weights", "--grid", "10", "--cancel", "3,5,7,9", "--units", "42")
    assert done.returncode == 1
    assert done.stderr.strip() == (
        "weights: error: harmonic 9 is an image of the fundamental on the T/10 grid; cancelling it forces the "
        "fundamental to zero, so no weights can meet this request (the output filter must attenuate it)")


@pytest.mark.parametrize("case", load_cases("garbled"), ids=lambda case: case["name"])
def test_garbled_command_lines_exit_non_zero(case):
    done = run(*case["argv"])
    assert done.returncode != 0
    assert case["message"] in done.stderr
    assert "Traceback" not in done.stderr


def test_predict_without_spectrum_module_fails(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "cinch_tone.model.spectrum", None)
    status = cli.main(["predict", "--help"])
    error = capsys.readouterr().err
    print(f"predict without module: status {status}, {error.strip()}")
    assert status != 0
    assert "cinch_tone.model.spectrum cannot be loaded" in error


def test_predict_without_main_fails(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "cinch_tone.model.spectrum", types.ModuleType("cinch_tone.model.spectrum"))
    status = cli.main(["predict"])
    error = capsys.readouterr().err
    print(f"predict without main: status {status}, {error.strip()}")
    assert status != 0
    assert "has no main function" in error


@pytest.mark.parametrize("returned, expected", [(0, 0), (None, 0), (3, 3), ("spectrum failed", 1), (True, 1)])
def test_predict_passes_arguments_and_status(monkeypatch, capsys, returned, expected):
    seen = []
    stand_in = types.ModuleType("cinch_tone.model.spectrum")

    def main(argv):
        seen.append(argv)
        return returned

    stand_in.main = main
    monkeypatch.setitem(sys.modules, "cinch_tone.model.spectrum", stand_in)
    status = cli.main(["predict", "--allocation", "8,13,13,8"])
    print(f"predict returning {returned!r}: status {status}, {capsys.readouterr().err.strip()}")
    assert seen == [["--allocation", "8,13,13,8"]]
    assert status == expected


def test_predict_stand_in_that_exits(monkeypatch):
    stand_in = types.ModuleType("cinch_tone.model.spectrum")

    def main(argv):
        raise SystemExit(2)

    stand_in.main = main
    monkeypatch.setitem(sys.modules, "cinch_tone.model.spectrum", stand_in)
    assert cli.main(["predict", "--bad"]) == 2


def test_placement_dispatch(capsys):
    status = cli.main(["placement", str(ROOT / "design" / "sky130.toml")])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert output.startswith("placement: ")


def test_placement_dispatch_missing_design(tmp_path, capsys):
    status = cli.main(["placement", str(tmp_path / "absent.toml")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "not found" in error


def test_write_dispatch_missing_schematic(tmp_path, capsys):
    status = cli.main(["write", str(ROOT / "design" / "sky130.toml"), str(tmp_path / "absent.sch")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "write: error: schematic" in error


def test_top_level_help():
    done = run("--help")
    assert done.returncode == 0
    for command in ("weights", "predict", "placement", "write"):
        assert command in done.stdout


def test_closed_pipe_stops_quietly():
    # Read one line of a long table, then close the pipe
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "cinch_tone.cli", "yield", str(ROOT / "design" / "sky130.toml"),
               "--samples", "2000"]
    print("running: " + " ".join(command[1:]) + " | head -1")
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)
    first = process.stdout.readline()
    process.stdout.close()
    error = process.stderr.read()
    status = process.wait(timeout=300)
    print(f"first line {first.strip()!r}, status {status}, stderr {error.strip()!r}")
    assert first.startswith("yield: reading")
    assert "Traceback" not in error
