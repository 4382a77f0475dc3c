# Pelgrom mismatch coefficients
import csv
import math
import os
import pathlib
import sys
import time

import numpy as np
from scipy import stats

from cinch_tone import arguments, paths
from cinch_tone import kit as kits
from cinch_tone.kits import ngspice, setup
from cinch_tone.table import print_table

KITS_DIRECTORY = pathlib.Path(__file__).resolve().parent
CASES_DIRECTORY = paths.ROOT / "tests" / "cases"

PAIRS_PER_DECK = 250

# Refuse fits from few pairs
# Below 30 pairs the 95% interval of each sigma spans more than -20% to +34%, wider than the spread
# between the geometries that the area law is fitted to.
MIN_PAIRS = 30
SWEEP_STEP = 0.01
CHECK_GEOMETRY = (2.0, 4.0)
CHECK_CURRENT = 2.5e-6
RESISTOR_VOLTAGE = 0.1

# VT is the gate voltage at which a saturated device carries 100 nA x W/L. Beta is
# the current at 0.3 V above that device's own VT, so a pure VT shift leaves it unchanged.
THRESHOLD_CURRENT = 100e-9
OVERDRIVE = 0.3

MOS_GEOMETRIES = [(0.5, 0.5), (1.0, 0.5), (1.0, 1.0), (4.0, 1.0), (2.0, 2.0), (5.0, 5.0)]

# Load each kit's mismatch sections
MODELS = {
    "sky130": {
        "models": setup.SECTIONS["sky130"]["mismatch_label"],
        "resistor_geometries": [(0.35, 2.0), (0.35, 5.0), (0.35, 20.0), (0.69, 5.0), (0.69, 20.0), (0.69, 50.0)],
    },
    "sg13g2": {
        "models": setup.SECTIONS["sg13g2"]["mismatch_label"],
        "resistor_geometries": [(0.5, 2.0), (0.5, 5.0), (1.0, 5.0), (1.0, 20.0), (2.0, 10.0), (2.0, 40.0)],
    },
}

QUANTITIES = {"vt_mv": "mV um", "beta_pct": "% um", "r_pct": "% um"}
CSV_FIELDS = ["device", "quantity", "w_um", "l_um", "pairs", "sigma", "seeds"]
CHECK_FIELDS = ["device", "w_um", "l_um", "pairs", "seeds", "vgs_v", "current_ua", "gm_over_i_per_v",
                "sigma_di_pct", "sigma_vt_mv", "sigma_beta_pct", "vt_beta_correlation"]


class PelgromError(ValueError):
    pass


def progress(text):
    print(f"pelgrom: {text}", flush=True)


def kit_setup(name):
    kits.check(name, PelgromError)
    return dict(setup.kit_setup(name, PelgromError), **MODELS[name])


def fit_area(geometries, sigmas):
    # Refuse unusable input
    if len(geometries) != len(sigmas):
        raise PelgromError(f"{len(geometries)} geometries but {len(sigmas)} sigmas")
    if len(geometries) < 3:
        raise PelgromError(f"a fit needs at least three geometries, got {len(geometries)}")
    for (width, length), sigma in zip(geometries, sigmas):
        if not (math.isfinite(width) and math.isfinite(length) and width > 0 and length > 0):
            raise PelgromError(f"geometry W {width} um L {length} um is not a positive size")
        if not math.isfinite(sigma) or sigma <= 0:
            raise PelgromError(f"sigma {sigma} at W {width} um L {length} um is not a positive number")

    # Weigh relative residuals equally
    scale = np.array([1 / math.sqrt(width * length) for width, length in geometries])
    ratio = scale / np.array(sigmas, dtype=float)
    coefficient = float(np.sum(ratio) / np.sum(ratio ** 2))
    residuals = [float(sigma / (coefficient * x) - 1) for sigma, x in zip(sigmas, scale)]
    return coefficient, residuals


def predicted_current_sigma(a_vt_mv_um, a_beta_pct_um, gm_over_i, width, length):
    area = math.sqrt(width * length)
    sigma_vt = a_vt_mv_um / area * 1e-3
    sigma_beta = a_beta_pct_um / area * 1e-2
    return 100 * math.sqrt((gm_over_i * sigma_vt) ** 2 + sigma_beta ** 2)


def sigma_interval(sigma, samples, level=0.95):
    # Bound the true sigma
    if samples < 2:
        raise PelgromError(f"an interval needs at least two samples, got {samples}")
    degrees = samples - 1
    low = sigma * math.sqrt(degrees / stats.chi2.ppf(0.5 + level / 2, degrees))
    high = sigma * math.sqrt(degrees / stats.chi2.ppf(0.5 - level / 2, degrees))
    return low, high


def write_rows(path, fields, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_cell(row[key]) for key in fields})


def format_cell(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def read_rows(path, fields, numbers):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PelgromError(f"{path} not found")
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != fields:
                raise PelgromError(f"{path}: header {reader.fieldnames} is not {','.join(fields)}")
            rows = []
            for line, row in enumerate(reader, start=2):
                if None in row or any(value is None for value in row.values()):
                    raise PelgromError(f"{path} line {line}: expected {len(fields)} fields")
                for key in numbers:
                    try:
                        row[key] = float(row[key])
                    except ValueError:
                        raise PelgromError(f"{path} line {line}: {key} {row[key]!r} is not a number") from None
                    if not math.isfinite(row[key]):
                        raise PelgromError(f"{path} line {line}: {key} is not finite")
                rows.append(row)
    except (UnicodeDecodeError, csv.Error) as error:
        raise PelgromError(f"{path} cannot be read as CSV ({error})") from None
    if not rows:
        raise PelgromError(f"{path} holds no rows")
    return rows


def read_sigmas(path):
    rows = read_rows(path, CSV_FIELDS, ["w_um", "l_um", "pairs", "sigma"])
    for row in rows:
        if row["quantity"] not in QUANTITIES:
            raise PelgromError(f"{path}: quantity {row['quantity']!r} is not one of {', '.join(QUANTITIES)}")
        if row["sigma"] < 0:
            raise PelgromError(f"{path}: sigma {row['sigma']} of {row['device']} is negative")
    return rows


def read_check(path):
    return read_rows(path, CHECK_FIELDS, [name for name in CHECK_FIELDS if name not in ("device", "seeds")])


def fit_sigmas(rows):
    fits = {}
    keys = sorted({(row["device"], row["quantity"]) for row in rows})
    for device, quantity in keys:
        chosen = [row for row in rows if row["device"] == device and row["quantity"] == quantity]
        geometries = [(row["w_um"], row["l_um"]) for row in chosen]
        coefficient, residuals = fit_area(geometries, [row["sigma"] for row in chosen])
        fits[(device, quantity)] = {"coefficient": coefficient, "residuals": residuals, "geometries": geometries,
                                    "pairs": int(min(row["pairs"] for row in chosen))}
    return fits


def mos_deck(kit, polarity, width, length, pairs, seed):
    device = kit[polarity]
    sign = 1 if polarity == "nmos" else -1
    supply = kit["supply"]
    lines = setup.header(kit, f"cinch-tone pelgrom {kit['name']} {device} W {width:g} um L {length:g} um, "
                              f"{pairs} pairs, seed {seed}", mismatch=True)
    lines += ["vg g 0 0", f"vdd dd 0 {sign * supply / 2:g}"]

    # Both kits draw mismatch once for each instance, so one deck holds many pairs
    for index in range(2 * pairs):
        lines.append(f"vd{index} dd d{index} 0")
        lines.append(f"x{index} d{index} g 0 0 {device} w={ngspice.spice_size(kit, width)} "
                     f"l={ngspice.spice_size(kit, length)}")
    saved = [f"i(vd{index})" for index in range(2 * pairs)]
    sweep = f"dc vg 0 {sign * supply:g} {sign * SWEEP_STEP:g}"
    return "\n".join(lines + setup.control_lines(saved, sweep, seed)) + "\n"


def resistor_deck(kit, width, length, pairs, seed):
    device = kit["resistor"]
    lines = setup.header(kit, f"cinch-tone pelgrom {kit['name']} {device} W {width:g} um L {length:g} um, "
                              f"{pairs} pairs, seed {seed}", mismatch=True)
    lines.append(f"vr rr 0 {RESISTOR_VOLTAGE:g}")
    for index in range(2 * pairs):
        lines.append(f"vr{index} rr r{index} 0")
        lines.append(f"x{index} r{index} 0 0 {device} w={ngspice.spice_size(kit, width)} "
                     f"l={ngspice.spice_size(kit, length)}")
    saved = [f"i(vr{index})" for index in range(2 * pairs)]
    return "\n".join(lines + setup.control_lines(saved, "op", seed)) + "\n"


def lagrange(x_points, y_points, target, derivative=False):
    # Evaluate four-point cubics
    total = np.zeros(len(target))
    for k in range(4):
        others = [j for j in range(4) if j != k]
        denominator = np.ones(len(target))
        for j in others:
            denominator *= x_points[:, k] - x_points[:, j]
        if derivative:
            numerator = np.zeros(len(target))
            for m in others:
                term = np.ones(len(target))
                for j in others:
                    if j != m:
                        term *= target - x_points[:, j]
                numerator += term
        else:
            numerator = np.ones(len(target))
            for j in others:
                numerator *= target - x_points[:, j]
        total += y_points[:, k] * numerator / denominator
    return total


def window(grid, target):
    index = np.clip(np.searchsorted(grid, target) - 2, 0, len(grid) - 4)
    return index[:, None] + np.arange(4)


def gate_at_current(gate, log_current, level, label):
    # Invert log I near crossings
    columns = log_current.shape[1]
    crossing = np.empty(columns)
    for column in range(columns):
        curve = log_current[:, column]
        above = np.nonzero(curve >= level)[0]
        if len(above) == 0 or above[0] < 2 or above[0] > len(curve) - 3:
            raise PelgromError(f"{label}: device {column} does not cross {math.exp(level):.3g} A inside the sweep")
        start = min(max(above[0] - 2, 0), len(curve) - 4)
        span = slice(start, start + 4)
        if np.any(np.diff(curve[span]) <= 0):
            raise PelgromError(f"{label}: the current of device {column} is not rising near its threshold")
        crossing[column] = lagrange(curve[span][None, :], gate[span][None, :], np.array([level]))[0]
    return crossing


def log_current_at(gate, log_current, targets):
    rows = window(gate, targets)
    columns = np.arange(log_current.shape[1])[:, None]
    return lagrange(gate[rows], log_current[rows, columns], targets)


def pair_differences(gate, currents, width, length, label):
    gate = np.abs(gate)
    log_current = np.log(np.maximum(currents, 1e-30))
    threshold = gate_at_current(gate, log_current, math.log(THRESHOLD_CURRENT * width / length), label)
    if np.any(threshold + OVERDRIVE > gate[-3]):
        raise PelgromError(f"{label}: VT + {OVERDRIVE} V lies beyond the sweep")
    strong = log_current_at(gate, log_current, threshold + OVERDRIVE)
    return threshold[0::2] - threshold[1::2], strong[0::2] - strong[1::2]


def mos_sigmas(gate, currents, width, length, label):
    threshold, beta = pair_differences(gate, currents, width, length, label)
    return {"vt_mv": 1e3 * float(np.std(threshold, ddof=1)), "beta_pct": 100 * float(np.std(beta, ddof=1)),
            "vt_beta_correlation": float(np.corrcoef(threshold, beta)[0, 1])}


def current_check(gate, currents, width, length, label):
    # Find the unit current bias
    gate = np.abs(gate)
    mean_log = np.log(np.mean(currents, axis=1))
    bias = gate_at_current(gate, mean_log[:, None], math.log(CHECK_CURRENT), label)[0]
    rows = window(gate, np.array([bias]))
    slope = lagrange(gate[rows], mean_log[rows], np.array([bias]), derivative=True)[0]

    # Compare currents within pairs
    log_current = np.log(np.maximum(currents, 1e-30))
    at_bias = log_current_at(gate, log_current, np.full(currents.shape[1], bias))
    found = mos_sigmas(gate, currents, width, length, label)
    return {"vgs_v": float(bias), "current_ua": 1e6 * float(np.exp(np.mean(at_bias))),
            "gm_over_i_per_v": float(slope), "sigma_di_pct": 100 * float(np.std(at_bias[0::2] - at_bias[1::2], ddof=1)),
            "sigma_vt_mv": found["vt_mv"], "sigma_beta_pct": found["beta_pct"],
            "vt_beta_correlation": found["vt_beta_correlation"]}


def plan_jobs(kit, pairs, seed, work):
    plan = []
    for polarity in ("nmos", "pmos"):
        for width, length in MOS_GEOMETRIES + [CHECK_GEOMETRY]:
            plan.append({"kind": "mos", "polarity": polarity, "device": kit[polarity], "w": width, "l": length,
                         "check": (width, length) == CHECK_GEOMETRY})
    for width, length in kit["resistor_geometries"]:
        plan.append({"kind": "resistor", "device": kit["resistor"], "w": width, "l": length, "check": False})

    # Split geometries into seeded decks
    jobs = []
    for entry in plan:
        entry["decks"] = []
        remaining = pairs
        while remaining > 0:
            chunk = min(PAIRS_PER_DECK, remaining)
            remaining -= chunk
            deck_seed = seed + len(jobs)
            if entry["kind"] == "mos":
                text = mos_deck(kit, entry["polarity"], entry["w"], entry["l"], chunk, deck_seed)
            else:
                text = resistor_deck(kit, entry["w"], entry["l"], chunk, deck_seed)
            name = f"{entry['device']}_w{entry['w']:g}_l{entry['l']:g}_seed{deck_seed}"
            job = ngspice.deck_job(kit, work / name, text, chunk, deck_seed, entry["kind"] == "mos")
            entry["decks"].append(job)
            jobs.append(job)
    return plan, jobs


def seed_range(decks):
    seeds = [deck["seed"] for deck in decks]
    return f"{min(seeds)}-{max(seeds)}"


def simulate(kit, pairs, seed, work, workers):
    plan, jobs = plan_jobs(kit, pairs, seed, work)
    progress(f"{kit['title']}: {len(jobs)} ngspice runs, {pairs} pairs per geometry, seeds {seed} to "
             f"{seed + len(jobs) - 1}, {workers} workers, run folders under {work}")

    # Run the decks in parallel
    try:
        ngspice.require_ngspice("the Monte Carlo cannot run")
        results = ngspice.run_jobs(jobs, workers, progress)
    except ngspice.SimulationError as error:
        raise PelgromError(str(error)) from None

    # Extract each geometry's sigmas
    sigma_rows, check_rows = [], []
    for entry in plan:
        sweeps = [results[deck["folder"]] for deck in entry["decks"]]
        gate = sweeps[0][0]
        currents = np.concatenate([sweep[1] for sweep in sweeps], axis=1)
        label = f"{entry['device']} W {entry['w']:g} L {entry['l']:g}"
        common = {"device": entry["device"], "w_um": entry["w"], "l_um": entry["l"], "pairs": pairs,
                  "seeds": seed_range(entry["decks"])}
        if entry["kind"] == "resistor":
            log_current = np.log(currents[0])
            sigma = 100 * float(np.std(log_current[0::2] - log_current[1::2], ddof=1))
            sigma_rows.append(dict(common, quantity="r_pct", sigma=sigma))
        elif entry["check"]:
            check_rows.append(dict(common, **current_check(gate, currents, entry["w"], entry["l"], label)))
        else:
            found = mos_sigmas(gate, currents, entry["w"], entry["l"], label)
            sigma_rows.append(dict(common, quantity="vt_mv", sigma=found["vt_mv"]))
            sigma_rows.append(dict(common, quantity="beta_pct", sigma=found["beta_pct"]))
    return sigma_rows, check_rows, seed_range(jobs)


def quick_sigmas(kit_name, polarity, width, length, pairs, seed, work):
    # Run one small deck
    kit = kit_setup(kit_name)
    job = ngspice.deck_job(kit, pathlib.Path(work) / f"{kit[polarity]}_seed{seed}",
                           mos_deck(kit, polarity, width, length, pairs, seed), pairs, seed, True)
    try:
        ngspice.require_ngspice("the Monte Carlo cannot run")
        gate, currents = ngspice.run_deck(job)
    except ngspice.SimulationError as error:
        raise PelgromError(str(error)) from None
    return mos_sigmas(gate, currents, width, length, f"{kit[polarity]} W {width:g} L {length:g}")


def kit_text(kit, command, pairs, seeds, fits):
    lines = [f"# Written by {command}", f'kit = "{kit["name"]}"', "", "[run]", f'command = "{command}"',
             f"pairs_per_geometry = {pairs}", f'seeds = "{seeds}"', f'models = "{kit["models"]}"',
             'convention = "sigma of the difference within a pair = A / sqrt(W L), W and L drawn in um"',
             f'vt = "gate voltage at {THRESHOLD_CURRENT * 1e9:g} nA x W/L, VDS = {kit["supply"] / 2:g} V"',
             f'beta = "drain current at VT + {OVERDRIVE:g} V, VDS = {kit["supply"] / 2:g} V"',
             f'resistor = "resistance at {RESISTOR_VOLTAGE:g} V"']
    for polarity in ("nmos", "pmos"):
        device = kit[polarity]
        vt = fits[(device, "vt_mv")]
        beta = fits[(device, "beta_pct")]
        lines += ["", f"[{polarity}]", f'device = "{device}"', f"a_vt_mv_um = {vt['coefficient']:.4f}",
                  f"a_beta_pct_um = {beta['coefficient']:.4f}",
                  f"worst_vt_residual_pct = {100 * max(map(abs, vt['residuals'])):.2f}",
                  f"worst_beta_residual_pct = {100 * max(map(abs, beta['residuals'])):.2f}",
                  f"geometries = {len(vt['geometries'])}"]
    resistor = fits[(kit["resistor"], "r_pct")]
    lines += ["", "[resistor]", f'device = "{kit["resistor"]}"', f"a_r_pct_um = {resistor['coefficient']:.4f}",
              f"worst_residual_pct = {100 * max(map(abs, resistor['residuals'])):.2f}",
              f"geometries = {len(resistor['geometries'])}"]
    return "\n".join(lines) + "\n"


def report(fits, check_rows):
    rows = []
    for (device, quantity), fit in fits.items():
        for (width, length), residual in zip(fit["geometries"], fit["residuals"]):
            rows.append([device, quantity, f"{width:g}", f"{length:g}",
                         f"{fit['coefficient']:.3f} {QUANTITIES[quantity]}", f"{100 * residual:+.1f}%"])
    print_table(["device", "quantity", "W um", "L um", "A", "residual"], rows)
    rows = []
    for row in check_rows:
        vt = fits[(row["device"], "vt_mv")]["coefficient"]
        beta = fits[(row["device"], "beta_pct")]["coefficient"]
        predicted = predicted_current_sigma(vt, beta, row["gm_over_i_per_v"], row["w_um"], row["l_um"])
        low, high = sigma_interval(row["sigma_di_pct"], int(row["pairs"]))
        rows.append([row["device"], f"{row['w_um']:g}", f"{row['l_um']:g}", f"{row['current_ua']:.2f}",
                     f"{row['gm_over_i_per_v']:.1f}", f"{row['sigma_di_pct']:.3f}", f"{low:.3f}-{high:.3f}",
                     f"{predicted:.3f}", "inside" if low <= predicted <= high else "outside"])
    print_table(["device", "W um", "L um", "I uA", "gm/I 1/V", "MC sigma dI/I %", "95% interval", "predicted %",
                 "prediction"], rows)


def check_counts(jobs, seed, error_class):
    if jobs < 1:
        raise error_class(f"--jobs {jobs} must be at least 1")
    if seed is not None and seed < 0:
        raise error_class(f"--seed {seed} must be 0 or more")


def flop_file(kit_name):
    return KITS_DIRECTORY / f"{kit_name}_flop.toml"


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone pelgrom",
                                     description="fit Pelgrom coefficients from ngspice Monte Carlo of device pairs")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--pairs", type=int, default=1000, help="device pairs per geometry")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first ngspice run; each run adds one")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--work", default=None, help="run folders (default build/pelgrom/<kit>)")
    parser.add_argument("--kits-dir", default=str(KITS_DIRECTORY), help="where <kit>.toml is written")
    parser.add_argument("--cases-dir", default=str(CASES_DIRECTORY), help="where the sigma CSV files are written")
    args = parser.parse_args(argv)
    try:
        # Check every input first
        kit = kit_setup(args.kit)
        if args.pairs < MIN_PAIRS:
            raise PelgromError(f"--pairs {args.pairs} is too few; a fit needs at least {MIN_PAIRS} pairs of each "
                               f"geometry")
        check_counts(args.jobs, args.seed, PelgromError)
        workers = min(args.jobs, os.cpu_count() or 1)
        work = paths.ROOT / "build" / "pelgrom" / args.kit if args.work is None else args.work
        work = paths.check_folder(work, "--work", PelgromError)
        paths.check_folder(args.kits_dir, "--kits-dir", PelgromError)
        paths.check_folder(args.cases_dir, "--cases-dir", PelgromError)
        command = f"cinch-tone pelgrom --kit {args.kit} --pairs {args.pairs} --seed {args.seed}"
        started = time.monotonic()

        # Simulate the pairs
        sigma_rows, check_rows, seeds = simulate(kit, args.pairs, args.seed, work, workers)
        seconds = time.monotonic() - started

        # Write and reread the sigmas
        cases = pathlib.Path(args.cases_dir)
        sigma_path = cases / f"pelgrom_{args.kit}.csv"
        check_path = cases / f"pelgrom_check_{args.kit}.csv"
        write_rows(sigma_path, CSV_FIELDS, sigma_rows)
        write_rows(check_path, CHECK_FIELDS, check_rows)
        progress(f"wrote {sigma_path} and {check_path}")
        fits = fit_sigmas(read_sigmas(sigma_path))

        # Write the coefficients
        kit_path = pathlib.Path(args.kits_dir) / f"{args.kit}.toml"
        kit_path.parent.mkdir(parents=True, exist_ok=True)
        kit_path.write_text(kit_text(kit, command, args.pairs, seeds, fits))
        progress(f"wrote {kit_path}")
        report(fits, read_check(check_path))
    except (PelgromError, OSError) as error:
        print(f"pelgrom: error: {paths.plain(error)}", file=sys.stderr)
        return 1
    progress(f"done in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
