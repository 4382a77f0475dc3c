#!/usr/bin/env python3
# FFT post script of the benches
import math
import os
import pathlib
import sys

import numpy as np

# Import this checkout's package
# signoff runs the script as python3 benches/fft.py, which puts benches/ first on the path, so an
# installed cinch_tone of another clone would otherwise win.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from cinch_tone import arguments
from cinch_tone.kits import ngspice
from cinch_tone.model import fft, spectrum

WINDOW_PERIODS = {"tone": 2, "power_cycle": 2, "mc": 1, "startup": 12}
MAX_PERIODS = 1000
MIN_TONE_VPP = 1e-3
HARMONICS = range(2, 10)
THRESHOLD_VARIABLE = "SIGNOFF_SFDR_MIN_DBC"
# Scale to SI units in CACE's data rows
SI_SCALE = {"idd_ma": 1e-3, "dc_mv": 1e-3}


class PostError(ValueError):
    pass


def read_run(path):
    # Read the ascii raw file
    try:
        names, table = ngspice.read_table(pathlib.Path(path))
    except ngspice.SimulationError as error:
        raise PostError(str(error)) from None
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    if "time" not in columns:
        raise PostError(f"{path} holds no time column, so it is not a transient run")
    return columns


def column(columns, name, path):
    if name not in columns:
        raise PostError(f"{path} lacks {name}; it holds {', '.join(sorted(columns))}")
    return columns[name]


def whole_periods(text):
    # Refuse a window that is not a whole number of periods
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"window of {text!r} periods is not a number") from None
    if not math.isfinite(value) or value < 1 or value != math.floor(value):
        raise PostError(f"a window of {text} periods is not a whole number of periods")
    if value > MAX_PERIODS:
        raise PostError(f"a window of {text} periods is longer than {MAX_PERIODS} periods")
    return int(value)


def threshold(environment, given=None):
    # Take --sfdr-min, else the specification row's sfdr_min_dbc
    text = given if given is not None else environment.get(THRESHOLD_VARIABLE)
    if text is None:
        raise PostError(f"give --sfdr-min or set {THRESHOLD_VARIABLE}; the specification row must pass sfdr_min_dbc")
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{THRESHOLD_VARIABLE}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise PostError(f"{THRESHOLD_VARIABLE}={text!r} is not a finite number")
    return value


def last_window(columns, path, periods):
    # Sample the last whole periods of the run
    time = column(columns, "time", path)
    difference = column(columns, "v(outp)", path) - column(columns, "v(outn)", path)
    start = time[-1] - periods * spectrum.PERIOD
    return time, fft.resample(time, difference, start, periods), start


def supply_ma(columns, path, start, stop):
    # Average the supply current over the window
    time = column(columns, "time", path)
    current = column(columns, "i(vvdd)", path)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PostError(f"{path}: fewer than two time points between {start:.4g} and {stop:.4g} s")
    return -1e3 * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def enable_time(columns, path):
    # Find the rising edge of EN at half its final level
    time = column(columns, "time", path)
    enable = column(columns, "v(en)", path)
    level = enable[-1] / 2
    if not level > 0:
        raise PostError(f"{path}: EN is low at the end of the run")
    above = enable >= level
    if above[0]:
        raise PostError(f"{path}: EN is high from the start, so there is no enable edge")
    rising = np.flatnonzero(~above[:-1] & above[1:]) + 1
    if rising.size != 1:
        raise PostError(f"{path}: EN has {rising.size} rising edges, not a single rising edge")
    return ngspice.crossing(time, enable, level, -math.inf, True)


def settling(columns, path, periods):
    # Measure the period before the window and each period of it
    _, samples, _ = last_window(columns, path, periods + 1)
    return fft.settling_db(fft.period_amplitudes(samples))


def tone_figures(columns, path, periods):
    time, samples, start = last_window(columns, path, periods)
    result = fft.analyse(samples)
    values = named(result)
    values["idd_ma"] = supply_ma(columns, path, start, time[-1])
    values["settling_db"] = settling(columns, path, periods)
    return values


def mc_figures(columns, path, periods, environment, sfdr_min=None):
    minimum = threshold(environment, sfdr_min)
    _, samples, _ = last_window(columns, path, periods)
    result = fft.analyse(samples)
    values = named(result)
    values["sfdr_pass"] = 1.0 if result.sfdr_dbc >= minimum else 0.0
    values["settling_db"] = settling(columns, path, periods)
    return values


def startup_figures(columns, path, periods):
    time = column(columns, "time", path)
    difference = column(columns, "v(outp)", path) - column(columns, "v(outn)", path)
    start = enable_time(columns, path)
    samples = fft.resample(time, difference, start, periods)
    amplitudes = fft.period_amplitudes(samples)
    if not amplitudes[-1] >= MIN_TONE_VPP:
        raise PostError(f"{path}: the last period holds {amplitudes[-1]:.3g} Vpp, under {MIN_TONE_VPP:g} Vpp, "
                        "so the tone never started")
    values = {f"period{index + 1}_vpp": amplitude for index, amplitude in enumerate(amplitudes)}
    values["startup_periods"] = float(fft.startup_periods(amplitudes))
    values["settling_db"] = fft.settling_db(amplitudes[-2:])
    return values


def named(result):
    values = {"thd_db": result.thd_db, "sfdr_dbc": result.sfdr_dbc, "dc_mv": result.dc_mv,
              "amplitude_vpp": result.amplitude_vpp}
    for harmonic in HARMONICS:
        values[f"hd{harmonic}_dbc"] = result.hd(harmonic)
    return values


def figures(bench, path, periods, environment, sfdr_min=None):
    columns = read_run(path)
    if bench in ("tone", "power_cycle"):
        return tone_figures(columns, path, periods)
    if bench == "mc":
        return mc_figures(columns, path, periods, environment, sfdr_min)
    return startup_figures(columns, path, periods)


def data_row(values, names):
    # Order the figures as the CACE datasheet's variables, in SI units
    row = []
    for name in names:
        if name not in values:
            raise PostError(f"the run has no figure {name!r}; it gives {', '.join(values)}")
        value = values[name] * SI_SCALE.get(name, 1.0)
        if not math.isfinite(value):
            raise PostError(f"figure {name} is {value}, not a finite number")
        row.append(f"{value:.10g}")
    return " ".join(row) + "\n"


def column_names(names):
    # ngspice's shell command turns commas into spaces, so the names come as separate words
    if any(not name.strip() or name.startswith("-") for name in names):
        raise PostError(f"--columns {' '.join(names)!r} is not a list of figure names")
    if len(set(names)) != len(names):
        raise PostError(f"--columns {' '.join(names)!r} names a figure twice")
    return list(names)


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = arguments.Parser(prog="benches/fft.py", prefix="fft",
                              description="Print the figures of a tone, power_cycle, mc or startup run as name = value.")
    parser.add_argument("bench", help=f"one of {', '.join(sorted(WINDOW_PERIODS))}")
    parser.add_argument("--raw", help="ascii raw file of the run (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--periods", help="whole output periods in the window (default: the bench's own)")
    parser.add_argument("--sfdr-min", help=f"SFDR in dBc that an mc sample must reach (default: ${THRESHOLD_VARIABLE})")
    parser.add_argument("--data", help="also write the --columns figures as one row to this file, for CACE")
    parser.add_argument("--columns", nargs="+", help="the figures that --data writes, in order")
    args = parser.parse_args(argv)
    try:
        if args.bench not in WINDOW_PERIODS:
            raise PostError(f"unknown bench {args.bench!r}; the benches are {', '.join(sorted(WINDOW_PERIODS))}")
        periods = whole_periods(args.periods if args.periods is not None else WINDOW_PERIODS[args.bench])
        if args.raw is None:
            folder = environment.get("SIGNOFF_DIR")
            if not folder:
                raise PostError("give --raw or set SIGNOFF_DIR")
            path = pathlib.Path(folder) / f"{args.bench}.raw"
        else:
            path = pathlib.Path(args.raw)
        if path.is_dir():
            raise PostError(f"{path} is a folder, not a raw file; give the run's file, such as {path / args.bench}.raw")
        if (args.data is None) != (args.columns is None):
            raise PostError("--data and --columns go together")
        names = column_names(args.columns) if args.columns is not None else None
        print(f"fft: {args.bench} run {path}, {periods} period window", file=sys.stderr)
        values = figures(args.bench, path, periods, environment, args.sfdr_min)
        if args.data is not None:
            pathlib.Path(args.data).write_text(data_row(values, names))
    except (PostError, fft.FftError, OSError) as error:
        print(f"fft: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
