# Two clones on one machine
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARKER = "second clone's package"


def second_clone(folder):
    # Copy the package and the post script, and mark the copy's FFT module
    clone = folder / "second"
    shutil.copytree(ROOT / "cinch_tone", clone / "cinch_tone", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "benches", clone / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    module = clone / "cinch_tone" / "model" / "fft.py"
    module.write_text(module.read_text() + f"\nprint({MARKER!r}, flush=True)\n")
    return clone


def post(script, cwd, python_path):
    environment = dict(os.environ, PYTHONPATH=str(python_path))
    command = [sys.executable, str(script), "tone", "--raw", "absent.raw"]
    print("running: PYTHONPATH=" + str(python_path) + " " + " ".join(command[1:]))
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=120)


def test_post_script_of_a_second_clone_runs_its_own_package(tmp_path):
    clone = second_clone(tmp_path)
    done = post(clone / "benches" / "fft.py", clone, ROOT)
    print(done.stdout, done.stderr)
    assert MARKER in done.stdout
    assert done.returncode == 1 and "fft: error:" in done.stderr


def test_post_script_of_this_checkout_ignores_the_second_clone(tmp_path):
    clone = second_clone(tmp_path)
    done = post(ROOT / "benches" / "fft.py", ROOT, clone)
    print(done.stdout, done.stderr)
    assert MARKER not in done.stdout
    assert done.returncode == 1 and "fft: error:" in done.stderr


def test_make_targets_run_this_checkout(tmp_path):
    # Ask make for the path that its recipes see
    clone = second_clone(tmp_path)
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "-C", str(ROOT), "--eval",
                           "show-path: ; @echo $$PYTHONPATH", "show-path"],
                          env=dict(os.environ, PYTHONPATH=str(clone)), capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert done.stdout.strip().split(":")[0] == str(ROOT)
