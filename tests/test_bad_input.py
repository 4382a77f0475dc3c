# Refusals of bad input
import hashlib
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

from cinch_tone import cli

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "bad_input.toml").read_text())

# Leave run folder cases out
# tests/test_characterise.py builds their run folders and runs them.
REFUSED = [case for case in CASES["refused"] if "run" not in case]


def fill(text, places):
    for name, value in places.items():
        text = text.replace("{" + name + "}", str(value))
    return text


def snapshot(folder):
    # Record every file under the folder and the committed designs
    found = {str(path): hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "not a file"
             for path in sorted(folder.rglob("*"))}
    for path in sorted((ROOT / "design").glob("*.toml")):
        found[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def odd_files(folder):
    # Make inputs that no editor writes
    plain = folder / "plain.txt"
    plain.write_text("a plain file\n")
    nested = folder / "nested.toml"
    nested.write_text("a = " + "[" * 200000 + "\n")
    latin = folder / "latin.sch"
    latin.write_bytes("v {xschem version=3.4.5 file_version=1.2}\nG {caf\u00e9}\n".encode("latin-1"))
    dangling = folder / "dangling.tcl"
    dangling.symlink_to(folder / "absent" / "params.tcl")
    return {"file": plain, "nested": nested, "latin": latin, "dangling": dangling,
            "long": folder / ("x" * 300 + ".toml")}


def prepare(case, tmp_path, monkeypatch, design_copy):
    design = design_copy(case.get("kit", "sky130"), case.get("set", {}), case.get("replace", []))
    places = dict(odd_files(tmp_path), root=ROOT, tmp=tmp_path, design=design)
    monkeypatch.chdir(tmp_path)
    return [fill(part, places) for part in case["argv"]], places


def run_script(script, argv, folder):
    # Run a project script
    done = subprocess.run([sys.executable, str(ROOT / script), *argv], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    return done.returncode, done.stdout, done.stderr


@pytest.mark.parametrize("case", REFUSED, ids=lambda case: case["name"])
def test_refused(case, tmp_path, monkeypatch, capsys, design_copy):
    argv, places = prepare(case, tmp_path, monkeypatch, design_copy)
    before = snapshot(tmp_path)
    assert "module" not in case, "a case with module needs a run folder from tests/test_characterise.py"
    if "script" in case:
        print(f"{case['name']}: python3 {case['script']} {' '.join(argv)}")
        status, _, err = run_script(case["script"], argv, tmp_path)
    else:
        print(f"{case['name']}: cinch-tone {' '.join(argv)}")
        status = cli.main(argv)
        err = capsys.readouterr().err
    errors = [line for line in err.splitlines() if line.strip()]
    with capsys.disabled():
        print(f"{case['name']}: exit {status}, {errors}")
    assert status != 0
    assert len(errors) == 1, f"expected one line on stderr, got {errors}"
    assert fill(case["message"], places) in errors[0]
    assert ": error: " in errors[0]
    assert snapshot(tmp_path) == before, "a refused command wrote or changed a file"


@pytest.mark.parametrize("case", CASES["accepted"], ids=lambda case: case["name"])
def test_accepted(case, tmp_path, monkeypatch, capsys, design_copy):
    argv, places = prepare(case, tmp_path, monkeypatch, design_copy)
    print(f"{case['name']}: cinch-tone {' '.join(argv)}")
    status = cli.main(argv)
    printed = capsys.readouterr()
    with capsys.disabled():
        print(f"{case['name']}: exit {status}, last line {printed.out.splitlines()[-1:]}, "
              f"errors {printed.err.strip()!r}")
    assert status == 0, printed.err
    assert fill(case["printed"], places) in printed.out.splitlines()
