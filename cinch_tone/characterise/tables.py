# Characterisation tables of a sign-off run
import math
import pathlib
import re
import sys

import numpy as np

from cinch_tone import arguments, design as design_file
from cinch_tone.sizing import yield_model

CORNERS = ("tt", "ss_hot", "ff_cold")
BENCHES = ("tone", "startup", "mc", "bias_startup")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
PROGRESS_PREFIX = "fft: "
STOP_TIME = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.M)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?$")

# Compare each tone figure with the design file's corner prediction
TONE_ROWS = (
    ("HD3", "dBc", "hd3_dbc", "hd3_dbc", "{:.2f}"),
    ("HD9", "dBc", "hd9_dbc", "hd9_dbc", "{:.2f}"),
    ("THD", "dB", "thd_db", "thd_db", "{:.2f}"),
    ("amplitude", "Vpp", "amplitude_vpp", "amplitude_vpp", "{:.4f}"),
    ("supply current", "mA", "idd_ma", "supply_ma", "{:.4f}"),
)


class CharacteriseError(ValueError):
    pass


def read_figures(path):
    # Read the name = value lines of a post script's log
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith(PROGRESS_PREFIX):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise CharacteriseError(f"{path} line {number}: {line.strip()!r} is not a figure")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{path} line {number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{path} line {number}: {match.group(1)} is not finite")
        if match.group(1) in values:
            raise CharacteriseError(f"{path} line {number}: {match.group(1)} is printed twice")
        values[match.group(1)] = value
    if not values:
        raise CharacteriseError(f"{path} holds no figure")
    return values


def figure(values, name, path):
    if name not in values:
        raise CharacteriseError(f"{path} has no {name}")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacteriseError(f"{path}: {name} = {value!r} is not a finite number")
    return value


def spice_number(text):
    match = SPICE_NUMBER.match(text.lower())
    if not match:
        raise CharacteriseError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def simulated_seconds(folder):
    # Read the stop time of the deck's transient
    deck = pathlib.Path(folder) / "run.sp"
    if not deck.is_file():
        raise CharacteriseError(f"{deck} not found")
    stops = STOP_TIME.findall(deck.read_text())
    if len(stops) != 1:
        raise CharacteriseError(f"{deck} holds {len(stops)} tran lines, not one")
    return spice_number(stops[0][1])


def wall_seconds(folder):
    # Time a run from its deck to the end of its log
    folder = pathlib.Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise CharacteriseError(f"{path} not found")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise CharacteriseError(f"{log} is older than {deck}, so the run time is unknown")
    return seconds


def run_folders(spec, bench):
    folder = pathlib.Path(spec) / bench
    if not folder.is_dir():
        raise CharacteriseError(f"{folder} not found; run signoff first")
    folders = sorted(path for path in folder.iterdir() if path.is_dir())
    if not folders:
        raise CharacteriseError(f"{folder} holds no run")
    return folders


def corner_rows(spec, design):
    # Set simulation beside prediction at each corner
    predictions = design.get("prediction")
    if not isinstance(predictions, dict):
        raise CharacteriseError("the design file has no [prediction] table")
    rows = []
    tone = {}
    startup = {}
    for corner in CORNERS:
        tone[corner] = pathlib.Path(spec) / "tone" / corner / "post.log"
        startup[corner] = pathlib.Path(spec) / "startup" / corner / "post.log"
        if not isinstance(predictions.get(corner), dict):
            raise CharacteriseError(f"the design file has no [prediction.{corner}] table")
    for label, unit, simulated, predicted, style in TONE_ROWS:
        row = [label, unit]
        for corner in CORNERS:
            value = figure(read_figures(tone[corner]), simulated, tone[corner])
            expected = figure(predictions[corner], predicted, f"[prediction.{corner}]")
            row += [style.format(value), style.format(expected)]
        rows.append(row)
    row = ["start-up", "periods"]
    for corner in CORNERS:
        row += [f"{figure(read_figures(startup[corner]), 'startup_periods', startup[corner]):g}", ""]
    rows.append(row)
    return rows


def yield_rows(spec, design):
    # Count the Monte Carlo samples that pass
    passes = []
    sfdr = []
    for folder in run_folders(spec, "mc"):
        path = folder / "post.log"
        values = read_figures(path)
        value = figure(values, "sfdr_pass", path)
        if value not in (0.0, 1.0):
            raise CharacteriseError(f"{path}: sfdr_pass = {value:g} is neither 0 nor 1")
        passes.append(value == 1.0)
        sfdr.append(figure(values, "sfdr_dbc", path))
    share = yield_model.share_of(passes)
    prediction = design.get("prediction", {})
    try:
        predicted = figure(prediction, "spec_yield_share", "[prediction]")
        low, high = (figure({"bound": value}, "bound", "[prediction] spec_yield_interval")
                     for value in prediction["spec_yield_interval"])
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError("the design file's [prediction] lacks spec_yield_share or spec_yield_interval") \
            from None
    if not 0 <= low <= predicted <= high <= 1:
        raise CharacteriseError(f"the design file's yield {predicted:g} and interval {low:g} to {high:g} are not "
                                "shares in order")
    return [
        ["simulated", f"{share.passed}/{share.samples}", f"{100 * share.share:.1f}",
         f"{100 * share.low:.1f} to {100 * share.high:.1f}", f"{np.mean(sfdr):.2f}", f"{np.std(sfdr, ddof=1):.3f}"
         if len(sfdr) > 1 else "", f"{min(sfdr):.2f}"],
        ["tool", "", f"{100 * predicted:.1f}", f"{100 * low:.1f} to {100 * high:.1f}", "", "", ""],
    ]


def time_rows(spec):
    # Sum each bench's runs
    rows = []
    for bench in BENCHES:
        folders = run_folders(spec, bench)
        walls = [wall_seconds(folder) for folder in folders]
        stops = {simulated_seconds(folder) for folder in folders}
        if len(stops) != 1:
            raise CharacteriseError(f"the runs of {bench} stop at different times: {sorted(stops)}")
        stop = stops.pop()
        simulated = f"{stop * 1e6:g} us" if stop < 1e-4 else f"{stop * 1e3:g} ms"
        rows.append([bench, str(len(folders)), simulated, f"{np.mean(walls):.0f}", f"{max(walls):.0f}",
                     f"{sum(walls):.0f}"])
    return rows


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(folder, design_path):
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise CharacteriseError(f"{spec} not found; run signoff run on the configuration first")
    design = design_file.load(design_path)
    corner_header = ["quantity", "unit"] + [f"{corner} {source}" for corner in CORNERS for source in ("sim", "tool")]
    yield_header = ["source", "passed", "yield %", "95% interval %", "SFDR mean dBc", "SFDR sigma dB",
                    "SFDR least dBc"]
    time_header = ["bench", "runs", "simulated", "wall s, mean", "wall s, longest", "core-s"]
    return "\n\n".join([markdown(corner_header, corner_rows(spec, design)),
                        markdown(yield_header, yield_rows(spec, design)),
                        markdown(time_header, time_rows(spec))])


def main(argv=None):
    parser = arguments.Parser(prog="cinch_tone.characterise.tables",
                              description="Print the corner, yield and time tables of a signoff run.")
    parser.add_argument("folder", help="the run's folder, for example build/signoff/tonegen_sky130")
    parser.add_argument("design", help="the design file whose predictions stand beside the figures")
    args = parser.parse_args(argv)
    try:
        print(f"characterise: reading {args.folder} and {args.design}", file=sys.stderr)
        print(report(args.folder, args.design))
    except (CharacteriseError, design_file.DesignError, yield_model.YieldError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
