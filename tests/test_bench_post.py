# FFT post script tests
import math
import os
import pathlib
import subprocess
import sys
import tomllib
import time as clock

import numpy as np
import pytest

from cinch_tone.kits import ngspice
from cinch_tone.model import fft, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "fft.py"
STEP = fft.SAMPLE_STEP
SAMPLES = fft.SAMPLES_PER_PERIOD
PERIOD = spectrum.PERIOD
OMEGA = 2 * math.pi / PERIOD
COMMON_MODE = 0.9
VDD = 1.8
TONE_FIGURES = {"thd_db", "sfdr_dbc", "dc_mv", "amplitude_vpp"} | {f"hd{harmonic}_dbc" for harmonic in range(2, 10)}
SETTLE_LIMIT_DB = 0.01

ALLOCATION = (5, 8, 8, 5)
UNIT_VOLTS = 0.01
EDGE_OFFSET = 1e-9


def post(bench, *options, environment=None):
    # Run the script as signoff does
    variables = {name: value for name, value in os.environ.items()
                 if name not in ("SIGNOFF_DIR", "SIGNOFF_SFDR_MIN_DBC")}
    variables.update(environment or {}, PYTHONPATH=str(ROOT))
    command = ["python3", "benches/fft.py", bench, *map(str, options)]
    print("running: " + " ".join([f"{name}={value}" for name, value in (environment or {}).items()] + command))
    done = subprocess.run([sys.executable, str(SCRIPT), bench, *map(str, options)], cwd=ROOT, env=variables,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def figures(done):
    assert done.returncode == 0, f"fft.py exited {done.returncode}: {done.stderr.strip()}"
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stdout line {line!r} is not name = value"
        values[name] = float(value)
    return values


def write_raw(path, time, columns):
    # Write an ascii raw file as ngspice does
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    kinds = {"v": "voltage", "i": "current"}
    lines = ["Title: constructed waveform", f"Date: {clock.strftime('%a %b %d %H:%M:%S  %Y')}",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else kinds[name[0]]}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def differential(wave):
    return {"v(outp)": COMMON_MODE + wave / 2, "v(outn)": COMMON_MODE - wave / 2}


def sine_run(duration, fundamental_vpp=0.5, spurs=None):
    # Build a tone from dBc levels on the 2 ns grid
    time = STEP * np.arange(round(duration / STEP) + 1)
    wave = fundamental_vpp / 2 * np.sin(OMEGA * time + 0.3)
    for harmonic, level_dbc in (spurs or {}).items():
        wave += fundamental_vpp / 2 * 10 ** (level_dbc / 20) * np.sin(harmonic * OMEGA * time + 0.7 * harmonic)
    return time, wave


def tone_raw(path, duration=1.6e-6, current=True):
    time, wave = sine_run(duration, spurs={3: -50.0, 5: -60.0})
    columns = differential(wave)
    if current:
        columns["i(vvdd)"] = np.full(time.size, -1e-4)
    return write_raw(path, time, columns)


# Staircase against the spectrum module

def staircase_deck():
    # Place the phases on the module's edges
    rising, falling = spectrum.edges(np.zeros(len(ALLOCATION)), np.zeros(len(ALLOCATION)))
    sources = []
    for group, (up, down) in enumerate(zip(rising + EDGE_OFFSET, falling + EDGE_OFFSET), start=1):
        delay = (up - 0.5e-12) * 1e9
        width = (down - up - 1e-12) * 1e9
        sources.append(f"vphase{group} phase{group} 0 pulse(0 1 {delay:.4f}n 1p 1p {width:.4f}n {PERIOD * 1e9:g}n)")
    total = "+".join(f"{count}*(2*v(phase{group})-1)" for group, count in enumerate(ALLOCATION, start=1))
    half = UNIT_VOLTS / 2
    return "\n".join([
        "* Staircase of the 5/8/8/5 allocation",
        "vvdd vdd 0 1.8",
        "rload vdd 0 18k",
        *sources,
        f"boutp outp 0 v={COMMON_MODE}+{half}*({total})",
        f"boutn outn 0 v={COMMON_MODE}-{half}*({total})",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "save v(outp) v(outn) i(vvdd)",
        "tran 0.1n 2.7u 0 0.5n",
        "write staircase.raw v(outp) v(outn) i(vvdd)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def test_staircase_matches_spectrum_module(tmp_path):
    # Simulate the staircase
    print("running ngspice on the 5/8/8/5 staircase deck")
    folder = ngspice.run_folder(tmp_path / "staircase", staircase_deck())
    measured = figures(post("tone", "--raw", folder / "staircase.raw"))

    # Take the Fourier series of the ideal edges
    rising, falling = spectrum.edges(np.zeros(len(ALLOCATION)), np.zeros(len(ALLOCATION)))
    coefficients = spectrum.current_coefficients(list(ALLOCATION), UNIT_VOLTS, rising + EDGE_OFFSET,
                                                 falling + EDGE_OFFSET)
    hand = fft.figures(coefficients[0].real, 2 * np.abs(coefficients[1:]))

    # Compare harmonic by harmonic
    # The 2 ns samples hold each 50 ns slot for 25 samples, which scales harmonic k by
    # sin(pi k/10)/(25 sin(pi k/250)) where the series has sin(pi k/10)/(pi k/10). The two differ
    # by under 0.02 dB up to k = 9, so the series stands for the sampled staircase.
    print("harmonic  fft.py dBc  spectrum dBc  difference dB")
    for harmonic in range(2, 10):
        script, module = measured[f"hd{harmonic}_dbc"], hand.hd(harmonic)
        print(f"hd{harmonic}  {script:10.4f}  {module:12.4f}  {script - module:13.4f}")
    print(f"thd  {measured['thd_db']:.4f} against {hand.thd_db:.4f} dB; amplitude {measured['amplitude_vpp']:.6f} "
          f"against {hand.amplitude_vpp:.6f} Vpp; idd {measured['idd_ma']:.6f} mA against 0.1 mA")
    for harmonic in range(2, 10):
        script, module = measured[f"hd{harmonic}_dbc"], hand.hd(harmonic)
        if module > -80:
            assert script == pytest.approx(module, abs=0.1), f"hd{harmonic}"
        else:
            assert script < -80, f"hd{harmonic} is {script} dBc where the series gives {module} dBc"
    assert measured["thd_db"] == pytest.approx(hand.thd_db, abs=0.1)
    assert measured["sfdr_dbc"] == pytest.approx(hand.sfdr_dbc, abs=0.1)
    assert measured["amplitude_vpp"] == pytest.approx(hand.amplitude_vpp, rel=0.005)
    assert measured["idd_ma"] == pytest.approx(0.1, rel=0.01)
    assert abs(measured["dc_mv"]) < 0.01


def test_constructed_tone_and_default_folder(tmp_path):
    # Read the same run through --raw and SIGNOFF_DIR
    tone_raw(tmp_path / "tone.raw")
    given = figures(post("tone", "--raw", tmp_path / "tone.raw"))
    default = figures(post("tone", environment={"SIGNOFF_DIR": str(tmp_path)}))
    assert given == default
    assert set(given) == TONE_FIGURES | {"idd_ma", "settling_db"}
    assert abs(given["settling_db"]) < 1e-9
    assert given["amplitude_vpp"] == pytest.approx(0.5, rel=1e-5)
    assert given["hd3_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert given["hd5_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert given["sfdr_dbc"] == pytest.approx(50.0, abs=0.01)
    assert given["thd_db"] == pytest.approx(10 * math.log10(1e-5 + 1e-6), abs=0.01)
    assert given["idd_ma"] == pytest.approx(0.1, rel=1e-6)
    assert abs(given["dc_mv"]) < 1e-6



def test_power_cycle_reads_its_window_as_the_tone_bench(tmp_path):
    # Read power_cycle.raw from SIGNOFF_DIR, then the same file as a tone run
    tone_raw(tmp_path / "power_cycle.raw")
    cycled = figures(post("power_cycle", environment={"SIGNOFF_DIR": str(tmp_path)}))
    plain = figures(post("tone", "--raw", tmp_path / "power_cycle.raw"))
    assert cycled == plain
    assert cycled["hd3_dbc"] == pytest.approx(-50.0, abs=0.01)


def test_power_cycle_without_its_run_fails(tmp_path):
    tone_raw(tmp_path / "tone.raw")
    done = post("power_cycle", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "power_cycle.raw" in done.stderr

# Settling of the window

def settle_limit():
    # Read the limit of the project's own rows
    rows = tomllib.loads((ROOT / "signoff" / "tonegen_sky130.toml").read_text())["spec"]
    limits = {(row["min"], row["max"]) for row in rows if row["name"].endswith("_settled")}
    assert limits == {(-SETTLE_LIMIT_DB, SETTLE_LIMIT_DB)}, f"the settling rows hold {limits}"
    return SETTLE_LIMIT_DB


SETTLE_CASES = {"rising just past the limit": 0.0101, "falling just past the limit": -0.0101,
                "rising just inside": 0.0099, "falling as run K1's ss_hot window": -0.735, "settled": 0.0}


@pytest.mark.parametrize("name", SETTLE_CASES)
def test_settling_figures(tmp_path, name):
    # Step the amplitude between the period before the window and the window's last period
    change_db = SETTLE_CASES[name]
    limit = settle_limit()
    for bench, periods in (("tone", 2), ("mc", 1)):
        time = STEP * np.arange((periods + 1) * SAMPLES + 1)
        period = np.minimum(np.arange(time.size) // SAMPLES, periods)
        amplitude = np.where(period == periods, 0.5 * 10 ** (change_db / 20), 0.5)
        wave = amplitude / 2 * np.sin(OMEGA * time + 0.3)
        columns = differential(wave)
        columns["i(vvdd)"] = np.full(time.size, -1e-4)
        path = write_raw(tmp_path / f"{bench}.raw", time, columns)
        values = figures(post(bench, "--raw", path, environment={"SIGNOFF_SFDR_MIN_DBC": "40"}))
        print(f"{name}, {bench}: settling_db {values['settling_db']:.6g} against +/-{limit:g} dB")
        assert values["settling_db"] == pytest.approx(change_db, abs=1e-6)
        assert (abs(values["settling_db"]) <= limit) == (abs(change_db) <= limit)


def test_settling_of_a_drifting_tone_fails(tmp_path):
    # Let the amplitude creep as a bias still starting would
    time = STEP * np.arange(3 * SAMPLES + 1)
    wave = 0.25 * (1 + 0.002 * time / PERIOD) * np.sin(OMEGA * time + 0.3)
    columns = differential(wave)
    columns["i(vvdd)"] = np.full(time.size, -1e-4)
    values = figures(post("tone", "--raw", write_raw(tmp_path / "tone.raw", time, columns)))
    print(f"drifting tone: settling_db {values['settling_db']:.4f} dB")
    assert values["settling_db"] > settle_limit()


@pytest.mark.parametrize("amplitudes", [[1.0], [], [0.0, 1.0], [1.0, float("nan")], [[1.0, 1.0]]])
def test_settling_refuses_garbled_periods(amplitudes):
    with pytest.raises(fft.FftError) as error:
        fft.settling_db(amplitudes)
    print(error.value)


def test_settling_by_hand():
    # A period 1% above the one before the window is 20 log10(1.01) = 0.0864 dB
    assert fft.settling_db([0.5, 0.49, 0.505]) == pytest.approx(0.08643, abs=1e-5)
    assert fft.settling_db([0.505, 0.51, 0.5]) == pytest.approx(-0.08643, abs=1e-5)


# Start-up count

ENABLE_AT = 1e-6
FINAL_VPP = 0.5
START_PERIODS = 12


def startup_raw(path, levels_db, enable=True, enable_from=-250, end=START_PERIODS * SAMPLES + 6,
                final_vpp=FINAL_VPP, extra_edges=()):
    # Hold each period's amplitude from EN onwards
    steps = np.arange(enable_from, end)
    time = ENABLE_AT + STEP * steps
    period = np.clip(steps // SAMPLES, 0, START_PERIODS - 1)
    amplitude = final_vpp * 10 ** (np.asarray(levels_db, dtype=float)[period] / 20)
    wave = np.where(steps >= 0, amplitude / 2 * np.sin(2 * math.pi * steps / SAMPLES), 0.0)
    columns = differential(wave)
    if enable:
        level = np.where(steps > 0, VDD, np.where(steps == 0, VDD / 2, 0.0))
        for rise, fall in extra_edges:
            level[(steps >= rise) & (steps < fall)] = VDD
        columns["v(en)"] = level
    return write_raw(path, time, columns)


SETTLED = [0.0, 0.0]
SETTLED_RUN = [0.0] * START_PERIODS
STARTUP_CASES = {
    "ten periods, period 10 at -1.01 dB": ([-20.0] * 9 + [-1.01] + SETTLED, 10),
    "eleven periods, period 11 at -1.01 dB": ([-20.0] * 10 + [-1.01, 0.0], 11),
    "period 10 at -0.99 dB settled": ([-20.0] * 9 + [-0.99] + SETTLED, 9),
    "period 10 at +1.01 dB": ([-20.0] * 9 + [1.01] + SETTLED, 10),
    "period 10 at +0.99 dB settled": ([-20.0] * 9 + [0.99] + SETTLED, 9),
    "settled at 3, out again at 6": ([-20.0, -6.0, 0.0, 0.0, 0.0, -3.0] + [0.0] * 6, 6),
}


@pytest.mark.parametrize("name", STARTUP_CASES)
def test_startup_periods(tmp_path, name):
    levels_db, expected = STARTUP_CASES[name]
    path = startup_raw(tmp_path / "startup.raw", levels_db)
    values = figures(post("startup", "--raw", path))
    print(f"{name}: startup_periods {values['startup_periods']:g}, expected {expected}")
    assert set(values) == {f"period{index}_vpp" for index in range(1, 13)} | {"startup_periods", "settling_db"}
    assert values["startup_periods"] == expected
    assert values["settling_db"] == pytest.approx(levels_db[-1] - levels_db[-2], abs=1e-4)
    for index, level_db in enumerate(levels_db, start=1):
        assert values[f"period{index}_vpp"] == pytest.approx(FINAL_VPP * 10 ** (level_db / 20), rel=1e-4)


# SFDR against the threshold

SFDR_CASES = [
    ({3: -40.05, 7: -43.0}, "40", 1.0),
    ({7: -39.95, 3: -43.0}, "40", 0.0),
    ({3: -40.05, 7: -43.0}, "40.1", 0.0),
    ({7: -39.95, 3: -43.0}, "39.9", 1.0),
    ({3: -39.95, 7: -43.0}, "40", 0.0),
    ({7: -40.05, 3: -43.0}, "40", 1.0),
]


@pytest.mark.parametrize("spurs, minimum, expected", SFDR_CASES)
def test_sfdr_pass(tmp_path, spurs, minimum, expected):
    time, wave = sine_run(1e-6, spurs=spurs)
    path = write_raw(tmp_path / "mc.raw", time, differential(wave))
    values = figures(post("mc", "--raw", path, environment={"SIGNOFF_SFDR_MIN_DBC": minimum}))
    worst = max(spurs.values())
    print(f"spurs {spurs} dBc against {minimum} dBc: sfdr_dbc {values['sfdr_dbc']:g}, sfdr_pass {values['sfdr_pass']:g}")
    assert set(values) == TONE_FIGURES | {"sfdr_pass", "settling_db"}
    assert values["sfdr_dbc"] == pytest.approx(-worst, abs=0.005)
    assert values["sfdr_pass"] == expected


# Refused runs

def garbled_value(path):
    tone_raw(path)
    lines = path.read_text().splitlines()
    values_at = lines.index("Values:")
    lines[values_at + 7] = "\tnot-a-number"
    path.write_text("\n".join(lines) + "\n")
    return path


def truncated_values(path):
    tone_raw(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")
    return path


def double_enable(path):
    # Pulse EN once before the real edge
    return startup_raw(path, SETTLED_RUN, enable_from=-400, extra_edges=[(-300, -200)])


FAILURES = {
    "missing raw file": ("tone", lambda path: None, [], {}, "was not written"),
    "value line not a number": ("tone", garbled_value, [], {}, "not understood"),
    "truncated Values section": ("tone", truncated_values, [], {}, "values, expected"),
    "window of 1.5 periods": ("tone", tone_raw, ["--periods", "1.5"], {}, "not a whole number"),
    "window of 0 periods": ("tone", tone_raw, ["--periods", "0"], {}, "not a whole number"),
    "window of -2 periods": ("mc", tone_raw, ["--periods", "-2"], {"SIGNOFF_SFDR_MIN_DBC": "40"}, "not a whole"),
    "window of nan periods": ("tone", tone_raw, ["--periods", "nan"], {}, "not a whole number"),
    "tone run without the period before its window": (
        "tone", lambda path: tone_raw(path, duration=1.2e-6), [], {}, "outside"),
    "tone run shorter than its window": ("tone", lambda path: tone_raw(path, duration=0.8e-6), [], {}, "outside"),
    "startup run shorter than 12 periods": (
        "startup", lambda path: startup_raw(path, SETTLED_RUN, end=START_PERIODS * SAMPLES - 5), [], {}, "outside"),
    "mc without threshold": ("mc", tone_raw, [], {}, "give --sfdr-min or set SIGNOFF_SFDR_MIN_DBC"),
    "mc with threshold forty": ("mc", tone_raw, [], {"SIGNOFF_SFDR_MIN_DBC": "forty"}, "not a number"),
    "mc with threshold inf": ("mc", tone_raw, [], {"SIGNOFF_SFDR_MIN_DBC": "inf"}, "not a finite number"),
    "tone without i(vvdd)": ("tone", lambda path: tone_raw(path, current=False), [], {}, "lacks i(vvdd)"),
    "startup without v(en)": (
        "startup", lambda path: startup_raw(path, SETTLED_RUN, enable=False), [], {}, "lacks v(en)"),
    "startup with EN high from the start": (
        "startup", lambda path: startup_raw(path, SETTLED_RUN, enable_from=1), [], {}, "high from the start"),
    "startup with no tone": (
        "startup", lambda path: startup_raw(path, SETTLED_RUN, final_vpp=0.0), [], {}, "never started"),
    "no raw and no SIGNOFF_DIR": ("tone", None, [], {}, "give --raw or set SIGNOFF_DIR"),
    "startup with a 0.9 mV tone": (
        "startup", lambda path: startup_raw(path, SETTLED_RUN, final_vpp=0.9e-3), [], {}, "never started"),
    "window of inf periods": ("tone", tone_raw, ["--periods", "inf"], {}, "not a whole number"),
    "window of 1e30 periods": ("tone", tone_raw, ["--periods", "1e30"], {}, "longer than"),
    "EN with two rising edges": ("startup", double_enable, [], {}, "not a single rising edge"),
}
FAILURE_PARAMETERS = [pytest.param(case, id=name) for name, case in FAILURES.items()]


@pytest.mark.parametrize("case", FAILURE_PARAMETERS)
def test_refused_run(tmp_path, case):
    bench, build, options, environment, message = case
    path = tmp_path / f"{bench}.raw"
    if build is not None:
        build(path)
        options = ["--raw", path, *options]
    done = post(bench, *options, environment=environment)
    assert done.returncode == 1
    assert "fft: error:" in done.stderr
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stdout == ""


def test_startup_counts_a_small_tone(tmp_path):
    # Sit just above the floor of a tone that started
    path = startup_raw(tmp_path / "startup.raw", SETTLED_RUN, final_vpp=1.1e-3)
    values = figures(post("startup", "--raw", path))
    print(f"1.1 mV tone: startup_periods {values['startup_periods']:g}")
    assert values["startup_periods"] == 0
