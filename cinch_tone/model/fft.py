# Coherent FFT of the output tone
import dataclasses
import math
import pathlib
import sys

import numpy as np

from cinch_tone import arguments

from cinch_tone.table import format_table

SAMPLES_PER_PERIOD = 250
SAMPLE_STEP = 2e-9
HARMONICS = 25
THD_HARMONICS = range(2, 10)
SFDR_HARMONICS = range(2, HARMONICS + 1)
FLOOR_DBC = -300.0
STARTUP_TOLERANCE_DB = 1.0


class FftError(ValueError):
    pass


@dataclasses.dataclass
class Figures:
    harmonics_dbc: dict
    thd_db: float
    sfdr_dbc: float
    spur_harmonic: int
    dc_mv: float
    amplitude_vpp: float

    def hd(self, harmonic):
        return self.harmonics_dbc[harmonic]

    def named(self):
        values = {"amplitude_vpp": self.amplitude_vpp, "dc_mv": self.dc_mv,
                  "thd_db": self.thd_db, "sfdr_dbc": self.sfdr_dbc}
        for harmonic in range(2, HARMONICS + 1):
            values[f"hd{harmonic}_dbc"] = self.harmonics_dbc[harmonic]
        return values


def decibels(ratio):
    # Floor exact cancellations
    if ratio <= 10 ** (FLOOR_DBC / 20):
        return FLOOR_DBC
    return 20 * math.log10(ratio)


def figures(dc, amplitudes):
    # Take DC and peak amplitudes in volts
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.shape != (HARMONICS,):
        raise FftError(f"figures need {HARMONICS} harmonic amplitudes, got {amplitudes.shape}")
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise FftError("the fundamental is zero, so no harmonic can be given in dBc")

    # Relate harmonics to the fundamental
    ratios = amplitudes / fundamental
    harmonics_dbc = {harmonic: decibels(ratios[harmonic - 1]) for harmonic in range(1, HARMONICS + 1)}

    # Sum THD, find the spur
    distortion = math.sqrt(sum(ratios[harmonic - 1] ** 2 for harmonic in THD_HARMONICS))
    spur_harmonic = max(SFDR_HARMONICS, key=lambda harmonic: ratios[harmonic - 1])
    return Figures(
        harmonics_dbc=harmonics_dbc,
        thd_db=decibels(distortion),
        sfdr_dbc=-decibels(ratios[spur_harmonic - 1]),
        spur_harmonic=spur_harmonic,
        dc_mv=1e3 * float(dc),
        amplitude_vpp=2 * float(fundamental),
    )


def table(result):
    rows = [["amplitude_vpp", f"{result.amplitude_vpp:.4f}"], ["dc_mv", f"{result.dc_mv:.3f}"],
            ["thd_db", f"{result.thd_db:.2f}"],
            ["sfdr_dbc", f"{result.sfdr_dbc:.2f}", f"largest spur hd{result.spur_harmonic}"]]
    rows += [[f"hd{harmonic}_dbc", f"{result.harmonics_dbc[harmonic]:.2f}"] for harmonic in range(2, HARMONICS + 1)]
    return format_table(["quantity", "value"], rows, right=(1,))


def check_window(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise FftError(f"the waveform must be one column of samples, got shape {samples.shape}")
    count = samples.size
    if count == 0 or count % SAMPLES_PER_PERIOD:
        raise FftError(
            f"{count} samples is not a whole number of periods of {SAMPLES_PER_PERIOD} samples; "
            f"sample at t0 + n x 2 ns with n from 0 to {SAMPLES_PER_PERIOD} x periods - 1, "
            "leaving out the end point that linearize adds")
    if not np.all(np.isfinite(samples)):
        raise FftError("the waveform holds a sample that is not a finite number")
    return samples, count // SAMPLES_PER_PERIOD


def analyse(samples):
    samples, periods = check_window(samples)
    spectrum = np.fft.rfft(samples) / samples.size

    # Read each harmonic's bin
    bins = periods * np.arange(1, HARMONICS + 1)
    amplitudes = 2 * np.abs(spectrum[bins])
    return figures(spectrum[0].real, amplitudes)


def period_amplitudes(samples):
    # Measure each period's amplitude
    samples, periods = check_window(samples)
    frames = samples.reshape(periods, SAMPLES_PER_PERIOD)
    fundamentals = np.fft.rfft(frames, axis=1)[:, 1] / SAMPLES_PER_PERIOD
    return 4 * np.abs(fundamentals)


def settling_db(amplitudes):
    # Compare the window's last period with the period before the window
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size < 2:
        raise FftError("settling needs the period before the window and at least one period of it")
    if not np.all(np.isfinite(amplitudes)) or not np.all(amplitudes > 0):
        raise FftError("settling needs a fundamental in the period before the window and in its last period")
    return float(20 * np.log10(amplitudes[-1] / amplitudes[0]))


def startup_periods(amplitudes, tolerance_db=STARTUP_TOLERANCE_DB):
    # Count periods until settled
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0:
        raise FftError("start-up needs the amplitude of at least one period")
    final = amplitudes[-1]
    if not final > 0:
        raise FftError("the last period has no fundamental, so the tone never started")
    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(amplitudes / final))
    outside = np.flatnonzero(~(deviation <= tolerance_db))
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def resample(time, values, start, periods):
    # Take whole periods of a simulator's uneven steps onto the 2 ns grid
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    grid = start + SAMPLE_STEP * np.arange(periods * SAMPLES_PER_PERIOD)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise FftError("resampling needs equal columns of time and value")
    if np.any(np.diff(time) < 0):
        raise FftError("the time column runs backwards")
    if not (time[0] <= grid[0] and grid[-1] <= time[-1]):
        raise FftError(f"the window {grid[0]:.4g} to {grid[-1]:.4g} s lies outside the run, "
                       f"{time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(grid, time, values)


def load_waveform(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FftError(f"waveform file {path} not found")
    times = []
    values = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise FftError(f"{path} line {number}: expected two columns, time and value, got {len(fields)}")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                # wrdata writes a header line of vector names when wr_vecnames is set.
                if number == 1 and not any(is_number(field) for field in fields):
                    continue
                raise FftError(f"{path} line {number}: {line.strip()!r} is not two numbers") from None
            times.append(time)
            values.append(value)
    if not times:
        raise FftError(f"{path} holds no samples")

    # Check the 2 ns grid
    times = np.array(times)
    expected = times[0] + SAMPLE_STEP * np.arange(times.size)
    worst = np.max(np.abs(times - expected))
    if worst > 1e-3 * SAMPLE_STEP:
        raise FftError(f"{path}: the samples are not on a 2 ns grid from t0 (off by up to {worst:.3g} s)")
    return times, np.array(values)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main(argv=None):
    parser = arguments.Parser(
        prog="cinch_tone.model.fft",
        description="Coherent FFT of a differential waveform sampled at t0 + n x 2 ns, "
                    "250 samples for each 500 ns period, with a rectangular window.")
    parser.add_argument("waveform", help="text file of two columns, time in s and V(OUTP) - V(OUTN) in V")
    args = parser.parse_args(argv)
    try:
        print(f"fft: reading {args.waveform}")
        times, values = load_waveform(args.waveform)
        result = analyse(values)
        amplitudes = period_amplitudes(values)
        print(f"fft: {values.size} samples, {amplitudes.size} periods from t0 = {times[0]:.4g} s")
        print(table(result))
        print(format_table(["period", "amplitude_vpp"],
                           [[index, f"{amplitude:.5f}"] for index, amplitude in enumerate(amplitudes)], right=(0, 1)))
        print(format_table(["quantity", "value"], [["startup_periods", startup_periods(amplitudes)]], right=(1,)))
    except FftError as error:
        print(f"fft: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
