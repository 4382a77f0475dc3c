# Loop gain margins
import dataclasses
import math
import pathlib

import numpy as np

SWEEP = "ac dec 40 1k 10g"
RUNS = ("voltage.txt", "current.txt")


class LoopError(ValueError):
    pass


@dataclasses.dataclass
class Margins:
    dc_gain_db: float
    unity_hz: float
    phase_margin_deg: float
    phase_crossing_hz: float
    gain_margin_db: float
    gain_margin_at_end: bool

    def named(self):
        return {"dc_gain_db": self.dc_gain_db, "unity_mhz": self.unity_hz / 1e6,
                "phase_margin_deg": self.phase_margin_deg, "phase_crossing_mhz": self.phase_crossing_hz / 1e6,
                "gain_margin_db": self.gain_margin_db}


def double_injection(voltage_run, current_run):
    # Combine the two injections into the return ratio
    # Each run gives v(a), v(b) and i(probe) as complex arrays. The probe source runs from the driving
    # side a (+ at b), and the current run injects 1 A into a. Middlebrook's double injection,
    # T = (Tv Ti - 1) / (Tv + Ti + 2), holds for a bilateral break as well.
    try:
        driving, loaded, _ = (np.asarray(part, dtype=complex) for part in voltage_run)
        _, _, probe = (np.asarray(part, dtype=complex) for part in current_run)
    except (TypeError, ValueError):
        raise LoopError("each injection run must give v(a), v(b) and i(probe)") from None
    if not (driving.shape == loaded.shape == probe.shape) or driving.ndim != 1:
        raise LoopError("the two injection runs differ in their frequency points")
    if np.any(loaded == 0) or np.any(probe == 0):
        raise LoopError("the probe carries no signal at some frequency, so the loop is not closed through it")
    voltage_ratio = -driving / loaded
    current_ratio = (1 + probe) / -probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def probe_lines():
    # Insert the probe between the driving side loop_a and the opened gate loop_b
    return ["vprobe loop_b loop_a dc 0 ac 1", "iprobe 0 loop_a dc 0 ac 0"]


def control_lines():
    # Inject a voltage, then a current, after the operating point
    return ["set wr_singlescale", "op", SWEEP, f"wrdata {RUNS[0]} v(loop_a) v(loop_b) i(vprobe)",
            "alter vprobe acmag=0", "alter iprobe acmag=1", SWEEP, f"wrdata {RUNS[1]} v(loop_a) v(loop_b) i(vprobe)"]


def read_run(path):
    # Read frequency and three complex vectors
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 7 or table.shape[0] < 3:
        raise LoopError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, "
                        "not frequency and three complex vectors")
    vectors = [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(3)]
    return table[:, 0], vectors


def folder_margins(folder):
    # Read both injection runs of a folder
    frequency, voltage_run = read_run(pathlib.Path(folder) / RUNS[0])
    other, current_run = read_run(pathlib.Path(folder) / RUNS[1])
    if other.shape != frequency.shape or not np.allclose(other, frequency):
        raise LoopError("the two injection runs have different frequency points")
    return margins(frequency, double_injection(voltage_run, current_run))


def crossings(values, level):
    # Indices before each crossing of a level
    above = values >= level
    return np.flatnonzero(above[1:] != above[:-1])


def interpolate(frequency, values, index, target, level):
    # Interpolate on a log frequency axis
    share = (level - values[index]) / (values[index + 1] - values[index])
    logf = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
    return 10 ** logf, target[index] + share * (target[index + 1] - target[index])


def margins(frequency, gain):
    # Read the margins of a return ratio
    # The phase is unwrapped from DC, where a negative feedback loop sits at 0 degrees. Every unity
    # crossing and every crossing of -180 degrees (mod 360) counts, and the least margin is kept.
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape or frequency.size < 3:
        raise LoopError("the loop gain needs at least three frequency points and one value at each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise LoopError("the frequencies must be positive and rising")
    if np.any(gain == 0):
        raise LoopError("the loop gain is zero at some frequency")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if not (magnitude[0] > 0 and abs(phase[0]) < 90):
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.2f} dB at {phase[0]:.1f} degrees, "
                        "so the loop is not a negative feedback loop with gain at low frequency")

    # Phase margin at every unity crossing
    unity = [interpolate(frequency, magnitude, index, phase, 0.0) for index in crossings(magnitude, 0.0)]
    if not unity:
        raise LoopError(f"the loop gain never falls through 0 dB below {frequency[-1]:g} Hz")
    # Keep the phase unwrapped, so a crossing past -360 degrees reads as a negative margin
    unity_hz, phase_margin = min(((hz, 180 + at) for hz, at in unity), key=lambda point: point[1])

    # Gain margin at every crossing of -180 degrees
    found = []
    for turn in range(int(math.floor(phase.min() / 360)), int(math.ceil(phase.max() / 360)) + 1):
        level = -180 + 360 * turn
        found += [interpolate(frequency, phase, index, magnitude, level) for index in crossings(phase, level)]
    at_end = not found
    if at_end:
        # Read the margin at the last point, where the phase has not yet reached -180 degrees
        found = [(frequency[-1], magnitude[-1])]
    crossing_hz, crossing_db = min(found, key=lambda point: -point[1])
    return Margins(dc_gain_db=float(magnitude[0]), unity_hz=float(unity_hz), phase_margin_deg=float(phase_margin),
                   phase_crossing_hz=float(crossing_hz), gain_margin_db=float(-crossing_db),
                   gain_margin_at_end=at_end)
