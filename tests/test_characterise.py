# Characterisation table tests
import contextlib
import hashlib
import io
import json
import os
import pathlib
import shutil
import statistics
import subprocess
import sys
import tomllib

import pytest

from cinch_tone.characterise import tables as characterise
from cinch_tone.sizing import yield_model

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sky130.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
START = 1_800_000_000
SAMPLES = 40

# Give each corner and row its own simulated figure
# The FFT writes -300 dBc for a harmonic under its floor, as ss_hot's HD5 here.
TONE = {
    "tt": {"hd2_dbc": -89.68, "hd3_dbc": -68.07, "hd5_dbc": -109.62, "hd7_dbc": -89.08, "hd9_dbc": -49.22,
           "thd_db": -49.17, "amplitude_vpp": 0.3567, "idd_ma": 0.0835, "settling_db": 0.00314},
    "ss_hot": {"hd2_dbc": -92.14, "hd3_dbc": -70.41, "hd5_dbc": -300, "hd7_dbc": -91.37, "hd9_dbc": -51.36,
               "thd_db": -51.29, "amplitude_vpp": 0.2681, "idd_ma": 0.0712, "settling_db": -0.00871},
    "ff_cold": {"hd2_dbc": -86.95, "hd3_dbc": -66.83, "hd5_dbc": -104.18, "hd7_dbc": -86.52, "hd9_dbc": -47.58,
                "thd_db": -47.44, "amplitude_vpp": 0.4452, "idd_ma": 0.1023, "settling_db": 0.01236},
}
STARTUP_PERIODS = {"tt": 1, "ss_hot": 3, "ff_cold": 2}
STARTUP_SETTLING = {"tt": -0.02145, "ss_hot": 0.00562, "ff_cold": -0.00093}

# Set the predictions apart from the figures and from each other
# PREDICTION fills [prediction.<corner>.schematic] and the supply current of [prediction.<corner>], and
# EXTRACTED the spectrum of [prediction.<corner>]. HD5 holds the floor at -300, at -200 and just above it.
SPECTRUM = ("hd3_dbc", "hd5_dbc", "hd7_dbc", "hd9_dbc", "thd_db", "amplitude_vpp")
PREDICTION = {
    "tt": {"hd3_dbc": -60.11, "hd5_dbc": -300, "hd7_dbc": -88.46, "hd9_dbc": -49.52, "thd_db": -49.46,
           "amplitude_vpp": 0.3484, "supply_ma": 0.1162},
    "ss_hot": {"hd3_dbc": -62.33, "hd5_dbc": -199.99, "hd7_dbc": -90.72, "hd9_dbc": -51.52, "thd_db": -51.63,
               "amplitude_vpp": 0.2563, "supply_ma": 0.0949},
    "ff_cold": {"hd3_dbc": -58.55, "hd5_dbc": -200.0, "hd7_dbc": -85.91, "hd9_dbc": -47.07, "thd_db": -47.01,
                "amplitude_vpp": 0.4407, "supply_ma": 0.1402},
}
EXTRACTED = {
    "tt": {"hd3_dbc": -64.27, "hd5_dbc": -112.35, "hd7_dbc": -300, "hd9_dbc": -48.91, "thd_db": -48.85,
           "amplitude_vpp": 0.3412},
    "ss_hot": {"hd3_dbc": -66.58, "hd5_dbc": -117.04, "hd7_dbc": -93.16, "hd9_dbc": -50.87, "thd_db": -50.79,
               "amplitude_vpp": 0.2497},
    "ff_cold": {"hd3_dbc": -61.94, "hd5_dbc": -108.73, "hd7_dbc": -87.62, "hd9_dbc": -46.35, "thd_db": -46.28,
                "amplitude_vpp": 0.4318},
}
SPEC_YIELD_SHARE = 0.9
SPEC_YIELD_INTERVAL = (0.8, 0.97)

ROWS = (("HD2", "dBc", "hd2_dbc", None, "{:.2f}"), ("HD3", "dBc", "hd3_dbc", "hd3_dbc", "{:.2f}"),
        ("HD5", "dBc", "hd5_dbc", "hd5_dbc", "{:.2f}"), ("HD7", "dBc", "hd7_dbc", "hd7_dbc", "{:.2f}"),
        ("HD9", "dBc", "hd9_dbc", "hd9_dbc", "{:.2f}"), ("THD", "dB", "thd_db", "thd_db", "{:.2f}"),
        ("amplitude", "Vpp", "amplitude_vpp", "amplitude_vpp", "{:.4f}"),
        ("supply current", "mA", "idd_ma", "supply_ma", "{:.4f}"),
        ("settling of the window", "dB", "settling_db", None, "{:+.5f}"))
STARTUP_ROWS = (("start-up", "periods"), ("settling of the start-up window", "dB"))
FLOOR_DBC = -200
STOP = {"tone": "2.7u", "startup": "6.5u", "mc": "1.95u", "bias_startup": "1.1m"}
SHOWN_STOP = {"tone": "2.7 us", "startup": "6.5 us", "mc": "1.95 us", "bias_startup": "1.1 ms"}
WINDOW_PERIODS = {"tone": 2, "startup": 12, "mc": 1}
LEAST_SFDR = 41.25
OTHER_FAILING_SFDR = 43.5
FARTHEST_SETTLING = 0.04172
SECOND_SETTLING = 0.03915
VALUES_HEADER = "row,where,value,unit,netlist\n"


def sfdr_samples(least_first):
    # Place the least SFDR first or last, and a second failing sample between
    values = [48.0 + 0.05 * index for index in range(SAMPLES)]
    values[17] = OTHER_FAILING_SFDR
    values[0 if least_first else -1] = LEAST_SFDR
    return values


def settling_samples(farthest_first):
    # Place the farthest settling first or last, and a large one of the other sign between
    # The farthest is negative when first and positive when last, so neither max nor min finds both.
    sign = -1 if farthest_first else 1
    values = [0.0001 * (index + 1) * (-1) ** index for index in range(SAMPLES)]
    values[23] = -sign * SECOND_SETTLING
    values[0 if farthest_first else -1] = sign * FARTHEST_SETTLING
    return values


def farthest_settling(farthest_first):
    return (-1 if farthest_first else 1) * FARTHEST_SETTLING


def shown(value, style):
    # Print a harmonic at or under the floor as floor
    return "floor" if style == "{:.2f}" and value <= FLOOR_DBC else style.format(value)


def elapsed_lines(wall):
    # End the log as rusage does
    return (f"No. of Data Rows : 6700\nTotal analysis time (seconds) = {0.96 * wall:g}\n\n"
            f"Total elapsed time (seconds) = {wall:.3f} \n\nTotal DRAM available = 24103.859 MB.\n"
            "Stack = 0 bytes.\nNote: Simulation executed from .control section \n")


def write_run(folder, stop, wall, post=None):
    # Write deck, log and post log
    # The log is dated before its deck, as a plain copy may leave it.
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(f"* {folder.parent.name} testbench of tonegen\n.control\ntran 0.1n {stop} 0 0.5n\n"
                    f"write {folder.parent.name}.raw\nrusage\n.endc\n.end\n")
    log = folder / "run.log"
    log.write_text("Circuit: * constructed run\nDoing analysis at TEMP = 27.000000\n" + elapsed_lines(wall))
    os.utime(deck, (START, START))
    os.utime(log, (START - 1, START - 1))
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def write_report(root, name="tonegen_sky130", verdict="PARTIAL", spec="open"):
    # Write a signoff report
    report = {"version": "1.6c", "name": name, "top": None, "verdict": verdict, "release": False,
              "not_run": ["lock", "drc", "lvs", "pex", "lef", "rebuilt", "goals", "faults"], "figures": {},
              "checks": {"spec": {"status": spec, "seconds": 890.3, "items": [], "figures": {}, "notes": []}},
              "inputs": {f"signoff/{name}.toml": "0" * 64}}
    (root / "report.json").write_text(json.dumps(report, indent=1) + "\n")


def figure_lines(bench, values):
    lines = [f"fft: {bench} run {bench}.raw, {WINDOW_PERIODS[bench]} period window"]
    return "\n".join(lines + [f"{name} = {value:.6g}" for name, value in values.items()]) + "\n"


def tone_post(corner):
    values = {"thd_db": TONE[corner]["thd_db"], "sfdr_dbc": -TONE[corner]["hd9_dbc"], "dc_mv": 0.0137,
              "amplitude_vpp": TONE[corner]["amplitude_vpp"]}
    values.update({f"hd{harmonic}_dbc": TONE[corner][f"hd{harmonic}_dbc"] for harmonic in (2, 3, 5, 7, 9)})
    values.update({"idd_ma": TONE[corner]["idd_ma"], "settling_db": TONE[corner]["settling_db"]})
    return figure_lines("tone", values)


def write_values(spec, netlist):
    # Write the signoff rows of one netlist
    rows = [f"thd,tt,{TONE['tt']['thd_db']},dB,{netlist}",
            f"amplitude,ss_hot,{TONE['ss_hot']['amplitude_vpp']},Vpp,{netlist}", f"sfdr_yield,mc,95.0,%,{netlist}"]
    (spec / "values.csv").write_text(VALUES_HEADER + "\n".join(rows) + "\n")


def build_folder(root, least_first=True, bias_walls=(30, 50), tone_walls=(10, 20, 60), farthest_first=False,
                 netlist="schematic"):
    # Lay out spec/<bench>/<run> as signoff run leaves it
    print(f"building a run folder in {root}: least SFDR {'first' if least_first else 'last'}, farthest mc "
          f"settling {'first' if farthest_first else 'last'}, bias_startup walls {bias_walls} s, tone walls "
          f"{tone_walls} s, netlist {netlist}")
    spec = root / "spec"
    for corner, wall in zip(CORNERS, tone_walls):
        write_run(spec / "tone" / corner, STOP["tone"], wall, tone_post(corner))
        startup = {f"period{index}_vpp": 0.3567 for index in range(1, 13)}
        startup["startup_periods"] = STARTUP_PERIODS[corner]
        startup["settling_db"] = STARTUP_SETTLING[corner]
        write_run(spec / "startup" / corner, STOP["startup"], 40, figure_lines("startup", startup))
    for index, (sfdr, settling) in enumerate(zip(sfdr_samples(least_first), settling_samples(farthest_first)),
                                             start=1):
        values = {"thd_db": -sfdr + 0.06, "sfdr_dbc": sfdr, "hd9_dbc": -sfdr, "sfdr_pass": int(sfdr >= 45),
                  "settling_db": settling}
        write_run(spec / "mc" / f"tt_vdd_1.62_sample_{index:02d}", STOP["mc"], 7 if index == 9 else 5,
                  figure_lines("mc", values))
    for index, wall in enumerate(bias_walls, start=1):
        write_run(spec / "bias_startup" / f"ss_hot_temp_-40_run_{index}", STOP["bias_startup"], wall)
    write_values(spec, netlist)
    write_report(root)
    return root


def prediction_changes():
    # Split each corner's predictions between its two tables
    changes = {}
    for corner in CORNERS:
        changes[f"prediction.{corner}"] = {**EXTRACTED[corner], "supply_ma": PREDICTION[corner]["supply_ma"]}
        changes[f"prediction.{corner}.schematic"] = {key: PREDICTION[corner][key] for key in SPECTRUM}
    changes["prediction"] = {"spec_yield_share": SPEC_YIELD_SHARE, "spec_yield_interval": list(SPEC_YIELD_INTERVAL)}
    return changes


def expected_predictions(netlist):
    # Take the spectrum from the netlist's table and the supply current from the corner's
    spectrum = PREDICTION if netlist == "schematic" else EXTRACTED
    return {corner: {**{key: spectrum[corner][key] for key in SPECTRUM},
                     "supply_ma": PREDICTION[corner]["supply_ma"]} for corner in CORNERS}


def write_design(folder, changes=None, drop_keys=(), drop_sections=()):
    # Copy the committed design file, set the given keys and leave out the rest
    if changes is None:
        changes = prediction_changes()
    lines = []
    section = ""
    for line in DESIGN.read_text().splitlines():
        if line.startswith("["):
            section = line.strip().strip("[]")
            if section in drop_sections:
                continue
            lines.append(line)
            lines += [f"{key} = {value!r}" for key, value in changes.get(section, {}).items()]
            continue
        key = line.split("=")[0].strip() if "=" in line else None
        if section in drop_sections or key in changes.get(section, {}) or (section, key) in drop_keys:
            continue
        lines.append(line)
    path = folder / "sky130_characterise.toml"
    path.write_text("\n".join(lines) + "\n")
    tomllib.loads(path.read_text())
    return path


def characterise_main(folder, design):
    # Call the entry point and keep its two streams apart from the progress lines
    print(f"running: python -m cinch_tone.characterise.tables {folder} {design}")
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = characterise.main([str(folder), str(design)])
    print(out.getvalue() + err.getvalue() + f"exit status {code}")
    return code, out.getvalue(), err.getvalue()


def tables(text):
    # Split the markdown tables into header and rows
    found = []
    for block in text.strip().split("\n\n"):
        lines = block.splitlines()
        cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
        assert set(lines[1]) <= {"|", "-"}, f"line {lines[1]!r} is not a markdown rule"
        found.append((cells[0], {row[0]: dict(zip(cells[0], row)) for row in cells[2:]}))
    return found


@pytest.fixture
def run_folder(tmp_path):
    return build_folder(tmp_path / "tonegen_sky130")


@pytest.fixture
def design(tmp_path):
    return write_design(tmp_path)


# Read correct runs
def check_corner_table(corners, netlist):
    # Check each corner column against the netlist's predictions
    header, rows = corners
    assert header == ["quantity", "unit"] + [f"{corner} {source}" for corner in CORNERS for source in ("sim", "tool")]
    assert list(rows) == [label for label, *_ in ROWS] + [label for label, _ in STARTUP_ROWS]
    predictions = expected_predictions(netlist)
    for label, unit, simulated, predicted, style in ROWS:
        assert rows[label]["unit"] == unit, label
        for corner in CORNERS:
            assert rows[label][f"{corner} sim"] == shown(TONE[corner][simulated], style), (label, corner)
            expected = "" if predicted is None else shown(predictions[corner][predicted], style)
            assert rows[label][f"{corner} tool"] == expected, (label, corner)
    for label, unit in STARTUP_ROWS:
        assert rows[label]["unit"] == unit, label
    for corner in CORNERS:
        assert rows["start-up"][f"{corner} sim"] == str(STARTUP_PERIODS[corner])
        assert rows["settling of the start-up window"][f"{corner} sim"] == f"{STARTUP_SETTLING[corner]:+.5f}"
        assert rows["start-up"][f"{corner} tool"] == rows["settling of the start-up window"][f"{corner} tool"] == ""
    return rows


@pytest.mark.parametrize("least_first, farthest_first", [(True, False), (False, True)],
                         ids=["least_first_farthest_last", "least_last_farthest_first"])
def test_tables_hold_figures_and_predictions(tmp_path, least_first, farthest_first):
    bias_walls = (30, 50) if least_first else (50, 30)
    tone_walls = (10, 20, 60) if least_first else (60, 20, 10)
    folder = build_folder(tmp_path / "tonegen_sky130", least_first, bias_walls, tone_walls, farthest_first)
    code, out, err = characterise_main(folder, write_design(tmp_path))
    assert code == 0, err
    read, corners, yields, times = tables(out)

    # Check what the report says it read
    header, rows = read
    assert header == ["read", "from", "value"]
    assert rows["configuration"]["value"] == "tonegen_sky130"
    assert rows["kit"]["value"] == "SKY130"
    assert rows["verdict"]["value"] == "SIGNOFF PARTIAL"
    assert rows["spec check"]["value"] == "open"
    assert rows["Monte Carlo runs"]["value"] == "40 of 40"
    assert "signoff/tonegen_sky130.limits.toml" in rows["Monte Carlo runs"]["from"]
    assert rows["netlist"]["from"] == "spec/values.csv"
    assert rows["netlist"]["value"] == "schematic"
    print("read table: configuration, kit, verdict, spec check, 40 of 40 runs and the schematic netlist")

    # Check each corner column
    rows = check_corner_table(corners, "schematic")
    assert rows["HD5"]["tt tool"] == "floor" and rows["HD5"]["ff_cold tool"] == "floor"
    assert rows["HD5"]["ss_hot tool"] == "-199.99" and rows["HD5"]["ss_hot sim"] == "floor"
    assert rows["settling of the window"]["ss_hot sim"] == "-0.00871"
    print("corner table: every figure and schematic prediction in its own column, -300 and -200 dBc as floor")

    # Check the yield against 38 of 40
    header, rows = yields
    assert header == ["source", "passed", "yield %", "95% interval %", "SFDR mean dBc", "SFDR sigma dB",
                      "SFDR least dBc", "settling farthest dB"]
    sfdr = sfdr_samples(least_first)
    low, high = yield_model.clopper_pearson(38, 40)
    simulated = rows["simulated"]
    assert simulated["passed"] == "38/40"
    assert simulated["yield %"] == "95.0"
    assert simulated["95% interval %"] == f"{100 * low:.1f} to {100 * high:.1f}"
    assert simulated["SFDR mean dBc"] == f"{statistics.mean(sfdr):.2f}"
    assert simulated["SFDR sigma dB"] == f"{statistics.stdev(sfdr):.3f}"
    assert simulated["SFDR least dBc"] == f"{LEAST_SFDR:.2f}"
    farthest = farthest_settling(farthest_first)
    assert simulated["settling farthest dB"] == f"{farthest:+.5f}"
    assert rows["tool"]["yield %"] == "90.0"
    assert rows["tool"]["95% interval %"] == "80.0 to 97.0"
    assert rows["tool"]["settling farthest dB"] == ""
    print(f"yield table: 38/40, interval {100 * low:.1f} to {100 * high:.1f} %, least SFDR {LEAST_SFDR} dBc, "
          f"farthest settling {farthest:+.5f} dB past {-farthest * SECOND_SETTLING / FARTHEST_SETTLING:+.5f} dB")

    # Check the wall and simulated times
    header, rows = times
    assert header == ["bench", "runs", "simulated", "wall s, mean", "wall s, longest", "core-s"]
    expected = {"tone": ("3", "30", "60", "90"), "startup": ("3", "40", "40", "120"),
                "mc": ("40", "5", "7", "202"), "bias_startup": ("2", "40", "50", "80")}
    for bench, (runs, mean, longest, total) in expected.items():
        row = rows[bench]
        assert [row["runs"], row["simulated"], row["wall s, mean"], row["wall s, longest"], row["core-s"]] \
            == [runs, SHOWN_STOP[bench], mean, longest, total], bench
    print("time table: bias_startup 30 s and 50 s give 40, 50 and 80; tone 2.7 us, bias_startup 1.1 ms")


def test_extracted_run_takes_the_corner_table(tmp_path):
    folder = build_folder(tmp_path / "tonegen_sky130", netlist="extracted")
    code, out, err = characterise_main(folder, write_design(tmp_path))
    assert code == 0, err
    read, corners, _, _ = tables(out)
    assert read[1]["netlist"]["value"] == "extracted"
    rows = check_corner_table(corners, "extracted")
    for label, _, _, predicted, style in ROWS:
        if predicted in SPECTRUM:
            for corner in CORNERS:
                assert rows[label][f"{corner} tool"] != shown(PREDICTION[corner][predicted], style), (label, corner)
    assert rows["HD7"]["tt tool"] == "floor" and rows["HD5"]["tt tool"] == "-112.35"
    print("extracted run: the spectrum from [prediction.<corner>], none from [prediction.<corner>.schematic], "
          "the supply current from [prediction.<corner>]")


def test_entry_point_refuses_a_missing_spec_folder(tmp_path):
    command = [sys.executable, "-m", "cinch_tone.characterise.tables", str(tmp_path), str(write_design(tmp_path))]
    print("running: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "characterise: error:" in done.stderr and "spec not found" in done.stderr
    assert done.stdout == ""


# Refuse broken runs and design files
def remove(path):
    def change(folder):
        (folder / path).unlink()
    return change


def write(path, text, append=False):
    def change(folder):
        target = folder / path
        target.write_text((target.read_text() if append else "") + text)
    return change


def replace(path, old, new):
    def change(folder):
        target = folder / path
        text = target.read_text()
        assert old in text, f"{target} has no {old!r}"
        target.write_text(text.replace(old, new))
    return change


def write_deck(path, text):
    # Keep the deck's date so that only its text changes
    def change(folder):
        target = folder / path
        stamp = target.stat().st_mtime
        target.write_text(text)
        os.utime(target, (stamp, stamp))
    return change


def drop_figure(path, name):
    # Leave one figure out of a post log
    def change(folder):
        target = folder / path
        lines = target.read_text().splitlines(keepends=True)
        kept = [line for line in lines if not line.startswith(f"{name} = ")]
        assert len(kept) == len(lines) - 1, f"{target} has no {name}"
        target.write_text("".join(kept))
    return change


def clear_bench(bench):
    def change(folder):
        for run in (folder / "spec" / bench).iterdir():
            shutil.rmtree(run)
    return change


def remove_bench(bench):
    def change(folder):
        shutil.rmtree(folder / "spec" / bench)
    return change


def remove_spec(folder):
    shutil.rmtree(folder / "spec")


TONE_TT = "spec/tone/tt/post.log"
MC_FIRST = "spec/mc/tt_vdd_1.62_sample_01"
VALUES = "spec/values.csv"
HEAD = "* tone testbench of tonegen\n.control\n"
REFUSED_RUNS = {
    "missing_spec_folder": (remove_spec, "spec not found"),
    "missing_corner_post_log": (remove("spec/tone/ss_hot/post.log"), "ss_hot/post.log not found"),
    "garbled_line": (write(TONE_TT, "Traceback (most recent call last):\n", append=True), "is not a figure"),
    "line_without_spaces": (write(TONE_TT, "hd9_dbc=-49.2\n", append=True), "is not a figure"),
    "non_numeric_value": (replace(TONE_TT, "hd9_dbc = -49.22", "hd9_dbc = -49.22dB"), "is not a number"),
    "nan_value": (replace(TONE_TT, "thd_db = -49.17", "thd_db = nan"), "thd_db is not finite"),
    "infinite_value": (replace(TONE_TT, "amplitude_vpp = 0.3567", "amplitude_vpp = inf"),
                       "amplitude_vpp is not finite"),
    "no_figure": (write(TONE_TT, "fft: tone run tone.raw, 2 period window\n"), "holds no figure"),
    "post_script_error_only": (write(TONE_TT, "fft: tone run tone.raw, 2 period window\n"
                                              "fft: error: tone.raw holds no v(outp)\n"), "holds no figure"),
    "tone_without_hd3": (replace(TONE_TT, "hd3_dbc = -68.07\n", ""), "has no hd3_dbc"),
    "startup_without_periods": (write("spec/startup/ff_cold/post.log", "period1_vpp = 0.5\n"),
                                "has no startup_periods"),
    "sfdr_pass_half": (replace(f"{MC_FIRST}/post.log", "sfdr_pass = 0", "sfdr_pass = 0.5"), "neither 0 nor 1"),
    "sfdr_pass_two": (replace(f"{MC_FIRST}/post.log", "sfdr_pass = 0", "sfdr_pass = 2"), "neither 0 nor 1"),
    "mc_without_sfdr": (write(f"{MC_FIRST}/post.log", "sfdr_pass = 1\n"), "has no sfdr_dbc"),
    "deck_without_tran": (write_deck("spec/tone/tt/run.sp", HEAD + ".endc\n.end\n"), "holds 0 tran lines"),
    "deck_with_two_trans": (write_deck("spec/tone/tt/run.sp", HEAD + "tran 0.1n 2.7u\ntran 0.1n 2.7u\n.endc\n"),
                            "holds 2 tran lines"),
    "stop_time_not_a_number": (write_deck("spec/tone/tt/run.sp", HEAD + "tran 0.1n 2.7x\n.endc\n"),
                               "is not a SPICE number"),
    "missing_run_log": (remove("spec/startup/tt/run.log"), "run.log not found"),
    "mc_stops_differ": (write_deck(f"{MC_FIRST}/run.sp", HEAD + "tran 0.1n 2.95u\n.endc\n"),
                        "stop at different times"),
    "bench_without_run": (clear_bench("bias_startup"), "holds no run"),
    "missing_bench": (remove_bench("bias_startup"), "bias_startup not found"),
    "tone_without_settling": (drop_figure("spec/tone/ss_hot/post.log", "settling_db"),
                              "tone/ss_hot/post.log has no settling_db"),
    "startup_without_settling": (drop_figure("spec/startup/ff_cold/post.log", "settling_db"),
                                 "startup/ff_cold/post.log has no settling_db"),
    "mc_without_settling": (drop_figure(f"{MC_FIRST}/post.log", "settling_db"),
                            "sample_01/post.log has no settling_db"),
    "missing_values": (remove(VALUES), "values.csv not found, so the netlist of the run is unknown"),
    "values_without_netlist_column": (write(VALUES, "row,where,value,unit\nthd,tt,-49.17,dB\n"),
                                      "values.csv has no netlist column"),
    "values_of_two_netlists": (replace(VALUES, "0.2681,Vpp,schematic", "0.2681,Vpp,extracted"),
                               "names the netlists ['extracted', 'schematic'], not one of schematic, extracted"),
    "values_of_unknown_netlist": (write(VALUES, VALUES_HEADER + "thd,tt,-49.17,dB,layout\n"),
                                  "names the netlists ['layout'], not one of schematic, extracted"),
    "values_without_rows": (write(VALUES, VALUES_HEADER), "names the netlists [], not one of schematic, extracted"),
}


@pytest.mark.parametrize("name", REFUSED_RUNS)
def test_refuses_a_broken_run(run_folder, design, name):
    change, message = REFUSED_RUNS[name]
    print(f"breaking the run folder: {name}")
    change(run_folder)
    code, out, err = characterise_main(run_folder, design)
    assert code == 1
    assert "characterise: error:" in err and message in err, err
    assert out == ""


# A table's subtable [prediction.<corner>.schematic] would make [prediction.<corner>] again, so both go.
# [prediction.<corner>] holds the spectrum only for an extracted run.
DESIGN_CORNERS = ("tt", "tt_low", "ss_hot", "ff_cold")
ALL_PREDICTIONS = ("prediction",) + tuple(f"prediction.{corner}{part}" for corner in DESIGN_CORNERS
                                          for part in ("", ".schematic"))
REFUSED_DESIGNS = {
    "without_ss_hot": ({"drop_sections": ("prediction.ss_hot", "prediction.ss_hot.schematic")},
                       "no [prediction.ss_hot] table"),
    "without_spec_yield_share": ({"drop_keys": (("prediction", "spec_yield_share"),)}, "lacks spec_yield_share"),
    "short_yield_interval": ({"changes_prediction": {"spec_yield_interval": [0.8]}}, "spec_yield_interval"),
    "without_ff_cold_hd9": ({"drop_keys": (("prediction.ff_cold", "hd9_dbc"),), "netlist": "extracted"},
                            "[prediction.ff_cold] has no hd9_dbc"),
    "without_prediction": ({"drop_sections": ALL_PREDICTIONS}, "no [prediction] table"),
    "without_tt_schematic": ({"drop_sections": ("prediction.tt.schematic",)},
                             "no [prediction.tt.schematic] table for a run on the schematic"),
    "without_ff_cold_schematic_hd9": ({"drop_keys": (("prediction.ff_cold.schematic", "hd9_dbc"),)},
                                      "[prediction.ff_cold.schematic] has no hd9_dbc"),
    "without_tt_supply": ({"drop_keys": (("prediction.tt", "supply_ma"),)}, "[prediction.tt] has no supply_ma"),
}


def refused_design(folder, drop_sections=(), drop_keys=(), changes_prediction=None):
    changes = prediction_changes()
    changes["prediction"].update(changes_prediction or {})
    for section, key in drop_keys:
        changes[section].pop(key, None)
    return write_design(folder, changes, drop_keys, drop_sections)


@pytest.mark.parametrize("name", REFUSED_DESIGNS)
def test_refuses_a_broken_design(tmp_path, run_folder, name):
    options, message = REFUSED_DESIGNS[name]
    options = dict(options)
    netlist = options.pop("netlist", "schematic")
    print(f"breaking the design file: {name}, on a run of the {netlist} netlist")
    write_values(run_folder / "spec", netlist)
    code, out, err = characterise_main(run_folder, refused_design(tmp_path, **options))
    assert code == 1
    assert "characterise: error:" in err and message in err, err
    assert out == ""


# Hold the committed design and refused predictions
@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_committed_design_holds_every_prediction(netlist):
    predictions = tomllib.loads(DESIGN.read_text())["prediction"]
    missing = []
    for corner in CORNERS:
        for _, _, _, key, _ in ROWS:
            where = f"prediction.{corner}" + (".schematic" if netlist == "schematic" and key in SPECTRUM else "")
            table = predictions.get(corner, {})
            table = table.get("schematic", {}) if where.endswith(".schematic") else table
            if key is not None and key not in table:
                missing.append(f"[{where}] {key}")
    print(f"{DESIGN.name}, {netlist} run: missing {missing or 'nothing'}")
    assert not missing


def test_refuses_a_repeated_figure(run_folder, design):
    write(TONE_TT, "hd9_dbc = -30\n", append=True)(run_folder)
    code, out, err = characterise_main(run_folder, design)
    assert code == 1 and "characterise: error:" in err


def test_refuses_a_share_past_one(tmp_path, run_folder):
    path = refused_design(tmp_path, changes_prediction={"spec_yield_share": 1.5})
    code, out, err = characterise_main(run_folder, path)
    assert code == 1 and "characterise: error:" in err


def test_refuses_a_prediction_that_is_text(tmp_path, run_folder):
    changes = prediction_changes()
    changes["prediction.tt.schematic"]["hd9_dbc"] = "-49.52"
    code, out, err = characterise_main(run_folder, write_design(tmp_path, changes))
    assert code == 1 and "characterise: error:" in err
    assert "[prediction.tt.schematic]: hd9_dbc = '-49.52' is not a finite number" in err


# Read copied run folders
def test_reads_a_run_folder_copied_without_its_file_times(tmp_path, design):
    built = build_folder(tmp_path / "built" / "tonegen_sky130")
    copied = tmp_path / "copied" / "tonegen_sky130"
    shutil.copytree(built, copied, copy_function=shutil.copyfile)
    for log in copied.rglob("run.log"):
        os.utime(log, (START - 3600, START - 3600))
    print(f"copied {built} to {copied} with new file times, each log an hour older than its deck")
    results = [characterise_main(folder, design) for folder in (built, copied)]
    assert [code for code, _, _ in results] == [0, 0], [err for _, _, err in results]
    assert tables(results[0][1])[3] == tables(results[1][1])[3]
    assert tables(results[1][1])[3][1]["bias_startup"]["core-s"] == "80"


# Run cases on constructed folders
CASES = tomllib.loads((ROOT / "tests" / "cases" / "bad_input.toml").read_text())
RUN_CASES = [case for case in CASES["refused"] if "run" in case]


def keep_mc_runs(count):
    def change(folder):
        runs = sorted((folder / "spec" / "mc").iterdir())
        for run in runs[count:]:
            shutil.rmtree(run)
        for index in range(len(runs), count):
            shutil.copytree(runs[0], runs[0].parent / f"tt_vdd_1.62_sample_{index + 1:02d}")
    return change


def report_with(**fields):
    def change(folder):
        write_report(folder, **fields)
    return change


def rename(name):
    def change(folder):
        return folder.rename(folder.parent / name)
    return change


def without_spec_check(folder):
    report = json.loads((folder / "report.json").read_text())
    report["checks"] = {"lvs": report["checks"]["spec"]}
    (folder / "report.json").write_text(json.dumps(report))


def log_without_elapsed_time(folder):
    log = folder / "spec/mc/tt_vdd_1.62_sample_07/run.log"
    log.write_text(log.read_text().split("No. of Data Rows")[0])


def log_with_two_elapsed_times(folder):
    log = folder / "spec/tone/ss_hot/run.log"
    log.write_text(log.read_text() + elapsed_lines(5))


# Name each run construction
RUN_CHANGES = {
    "as_built": lambda folder: None,
    "one_of_forty_mc_runs": keep_mc_runs(1),
    "forty_one_mc_runs": keep_mc_runs(41),
    "without_report": remove("report.json"),
    "report_cut_short": write("report.json", '{"version": "1.6c", "name": "tonegen_sky130", "verdi'),
    "report_without_verdict": report_with(verdict=None),
    "report_of_unknown_verdict": report_with(verdict="MAYBE"),
    "report_without_spec_check": without_spec_check,
    "report_of_sg13g2": report_with(name="tonegen_sg13g2"),
    "report_of_unknown_kit": report_with(name="tonegen_nokit"),
    "folder_named_for_sg13g2": rename("tonegen_sg13g2"),
    "folder_named_for_unknown_kit": rename("tonegen_nokit"),
    "log_without_elapsed_time": log_without_elapsed_time,
    "log_with_two_elapsed_times": log_with_two_elapsed_times,
}


def files_under(folder):
    return {str(path): hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "folder"
            for path in sorted(folder.rglob("*"))}


def test_every_run_case_has_a_construction():
    missing = sorted({case["run"] for case in RUN_CASES} - set(RUN_CHANGES))
    print(f"{len(RUN_CASES)} cases on constructed run folders, constructions missing: {missing or 'none'}")
    assert RUN_CASES and not missing


@pytest.mark.parametrize("case", RUN_CASES, ids=lambda case: case["name"])
def test_refused_run_case(case, tmp_path, design_copy):
    # Build, break and run
    assert case["module"] == "cinch_tone.characterise.tables", "only the tables run on constructed run folders"
    folder = RUN_CHANGES[case["run"]](build_folder(tmp_path / "tonegen_sky130")) or tmp_path / "tonegen_sky130"
    design = design_copy(case.get("kit", "sky130"), case.get("set", {}), case.get("replace", []))
    places = {"run": folder, "design": design, "tmp": tmp_path, "root": ROOT}
    argv = [fill(part, places) for part in case["argv"]]
    before = files_under(tmp_path)
    print(f"{case['name']}: python -m {case['module']} {' '.join(argv)}")
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = characterise.main(argv)
    out, err = out.getvalue(), err.getvalue()
    print(out + err + f"exit status {code}")
    errors = [line for line in err.splitlines() if line.strip()]
    assert code != 0
    assert len(errors) == 1, f"expected one line on stderr, got {errors}"
    assert fill(case["message"], places) in errors[0]
    assert ": error: " in errors[0]
    assert out == ""
    assert files_under(tmp_path) == before, "a refused command wrote or changed a file"


def fill(text, places):
    for name, value in places.items():
        text = text.replace("{" + name + "}", str(value))
    return text
