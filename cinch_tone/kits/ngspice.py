# ngspice runs of the sizing tool
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

from cinch_tone.kits import setup
from cinch_tone.kits.setup import SimulationError

CURRENT_NAME = re.compile(r"i\(v[dr](\d+)\)")


def require_ngspice(purpose):
    if shutil.which("ngspice") is None:
        raise SimulationError(f"ngspice is not on PATH; {purpose}")


def spice_size(kit, value):
    return f"{value:g}{kit['scale']}"


def deck_job(kit, folder, text, pairs, seed, swept):
    return {"folder": str(folder), "deck": text, "pairs": pairs, "seed": seed, "swept": swept,
            "spiceinit": str(setup.startup_file(kit)) if setup.startup_file(kit) else None,
            "pdk": kit["directory"]}


def read_table(path):
    # Read the raw header
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no variable or point count in the header") from None
    names = []
    for line in lines[index + 1:index + 1 + variables]:
        parts = line.split()
        if len(parts) < 3:
            raise SimulationError(f"{path}: variable line {line!r} not understood")
        names.append(parts[1])
    if len(names) != variables:
        raise SimulationError(f"{path}: {len(names)} variable lines, expected {variables}")

    # Read the values
    values_at = index + 1 + variables
    if values_at >= len(lines) or lines[values_at] != "Values:":
        raise SimulationError(f"{path}: no Values section after the variables")
    numbers = []
    for line in lines[values_at + 1:]:
        parts = line.split()
        if not parts:
            continue
        try:
            numbers.append(float(parts[-1]))
        except ValueError:
            raise SimulationError(f"{path}: value line {line!r} not understood") from None
    if len(numbers) != variables * points:
        raise SimulationError(f"{path}: {len(numbers)} values, expected {variables * points}")
    table = np.array(numbers).reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: values are not finite")
    return names, table


def printed_values(text):
    # Read "name = number" lines of a log
    values = {}
    for name, value in re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    return values


def crossing(time_points, values, level, after, rising):
    # Interpolate the first crossing after a time
    above = values >= level
    changes = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time_points[1:] > after))[0]
    if len(changes) == 0:
        return None
    index = changes[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time_points[index] + fraction * (time_points[index + 1] - time_points[index]))


def read_raw(path, expected, swept):
    names, table = read_table(path)
    leading = 1 if swept else 0
    if len(names) != expected + leading:
        raise SimulationError(f"{path}: {len(names)} variables, expected {expected + leading}")
    if not all(CURRENT_NAME.fullmatch(name) for name in names[leading:]):
        raise SimulationError(f"{path}: the saved vectors are not the device currents")
    order = [int(CURRENT_NAME.fullmatch(name).group(1)) for name in names[leading:]]
    if sorted(order) != list(range(expected)):
        raise SimulationError(f"{path}: the device currents are not numbered 0 to {expected - 1}")
    currents = np.empty((table.shape[0], expected))
    currents[:, order] = table[:, leading:]
    return (table[:, 0] if swept else None), currents


def run_kit_deck(kit, folder, deck, timeout=None):
    return run_folder(folder, deck, setup.startup_file(kit), kit["directory"], timeout)


def run_folder(folder, deck, spiceinit=None, pdk=None, timeout=None):
    # Run one deck on one thread in a fresh folder
    # ngspice exits 0 after some errors, such as a missing model, so its log is read too.
    require_ngspice(f"the deck for {folder} cannot run")
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if spiceinit:
        shutil.copy(spiceinit, folder / ".spiceinit")
        environment["PDK"] = pdk
    with (folder / "ngspice.log").open("w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from None
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with status {done.returncode} in {folder}; see ngspice.log there")
    refuse_logged_errors([{"folder": str(folder)}])
    return folder


def run_deck(job):
    folder = run_folder(job["folder"], job["deck"], job["spiceinit"], job["pdk"])
    if not (folder / "out.raw").is_file():
        raise SimulationError(f"ngspice wrote no out.raw in {folder}; see ngspice.log there")
    sweep, currents = read_raw(folder / "out.raw", 2 * job["pairs"], job["swept"])
    return sweep, np.abs(currents)


def run_jobs(jobs, workers, progress=None):
    # Run one thread a folder
    results = {}
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=max(1, workers))
    try:
        futures = {pool.submit(run_deck, job): job for job in jobs}
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            job = futures[future]
            results[job["folder"]] = future.result()
            if progress:
                progress(f"{count}/{len(jobs)} done: {pathlib.Path(job['folder']).name}")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def refuse_logged_errors(jobs):
    # ngspice exits 0 after some errors, such as a missing model, so its log is read too
    for job in jobs:
        log = pathlib.Path(job["folder"]) / "ngspice.log"
        errors = [line for line in log.read_text(errors="replace").splitlines() if line.lstrip().startswith("Error")]
        if errors:
            raise SimulationError(f"ngspice reported {errors[0].strip()!r} in {job['folder']}; see ngspice.log there")
