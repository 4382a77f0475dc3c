# Harmonic prediction of the output tone
import argparse
import dataclasses
import math
import numbers
import sys

import numpy as np

from cinch_tone import arguments
from cinch_tone import design as design_file
from cinch_tone import kit as kits
from cinch_tone.model import fft

PERIOD = 500e-9
SLOTS = 10
HARMONICS = fft.HARMONICS

# Refuse values no on-chip generator takes
# Far larger values drive the ladder response into underflow, where a silent output reads as clean.
MAX_UNITS = 10000
MAX_UNIT_CURRENT = 1.0
MAX_RESISTANCE = 1e9
MAX_CAPACITANCE = 1e-6
MAX_SEGMENTS = 1000


class SpectrumError(ValueError):
    pass


def check_value(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SpectrumError(f"{name} = {value!r} is not a finite number")
    if positive and value <= 0:
        raise SpectrumError(f"{name} = {value!r} must be positive")
    if value < 0:
        raise SpectrumError(f"{name} = {value!r} is negative")
    return float(value)


@dataclasses.dataclass
class Ladder:
    # Hold values in ohm, farad
    # r1_body and r2_body are the body capacitance of one resistor segment, half at each of its ends.
    r1: float
    r2: float
    c1s: float
    c2s: float
    c1d: float = 0.0
    c2d: float = 0.0
    cl: float = 1e-12
    c1_extracted: float = 0.0
    c2_extracted: float = 0.0
    r1_segments: int = 1
    r2_segments: int = 1
    r1_body: float = 0.0
    r2_body: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            name = field.name
            if name.endswith("_segments"):
                value = getattr(self, name)
                if isinstance(value, bool) or not isinstance(value, numbers.Real) or value != int(value) \
                        or not 1 <= value <= MAX_SEGMENTS:
                    raise SpectrumError(f"{name} = {value!r} is not a whole segment count from 1 to {MAX_SEGMENTS}")
                setattr(self, name, int(value))
                continue
            resistor = name in ("r1", "r2")
            value = check_value(name, getattr(self, name), positive=resistor)
            highest, unit = (MAX_RESISTANCE, "ohm") if resistor else (MAX_CAPACITANCE, "F")
            if value > highest:
                raise SpectrumError(f"{name} = {value:g} {unit} lies above {highest:g} {unit}, beyond an on-chip filter")
            setattr(self, name, value)

    @property
    def c1(self):
        return self.c1s + 2 * self.c1d + self.c1_extracted

    @property
    def c2(self):
        return self.c2s + 2 * self.c2d + self.cl + self.c2_extracted

    def response(self, frequency):
        # This is V(OUTP) - V(OUTN) per differential current into the internal nodes.
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        if self.r1_body == 0 and self.r2_body == 0:
            return self.r1 / ((1 + s * self.r1 * self.c1) * (1 + s * self.r2 * self.c2) + s * self.r1 * self.c2)

        # Chain each segment as a pi section
        # R1 ends at VDD, an AC ground, so its chain is seen as an admittance from the internal node.
        _, b1, _, d1 = chain(s, self.r1 / self.r1_segments, self.r1_body, self.r1_segments)
        a2, b2, c2, d2 = chain(s, self.r2 / self.r2_segments, self.r2_body, self.r2_segments)
        internal = d1 / b1 + s * self.c1
        return 1 / ((a2 + b2 * s * self.c2) * internal + c2 + d2 * s * self.c2)

    def internal(self, frequency):
        # Give V(OP) - V(ON) per differential current, the swing at the switches
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        if self.r1_body == 0 and self.r2_body == 0:
            return self.response(frequency) * (1 + s * self.r2 * self.c2)
        a2, b2, _, _ = chain(s, self.r2 / self.r2_segments, self.r2_body, self.r2_segments)
        return self.response(frequency) * (a2 + b2 * s * self.c2)

    def loss_db(self, frequency):
        return -20 * np.log10(np.abs(self.response(frequency)) / self.r1)


def chain(s, resistance, capacitance, count):
    # Multiply the ABCD matrices of equal pi sections
    half = s * capacitance / 2
    a = 1 + half * resistance
    b = resistance + 0 * s
    c = half * (2 + half * resistance)
    d = a
    total = (np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s))
    for _ in range(count):
        ta, tb, tc, td = total
        total = (ta * a + tb * c, ta * b + tb * d, tc * a + td * c, tc * b + td * d)
    return total


def check_allocation(allocation):
    if not isinstance(allocation, (list, tuple, np.ndarray)):
        raise SpectrumError(f"the allocation {allocation!r} is not a list of unit counts")
    if len(allocation) == 0:
        raise SpectrumError("the allocation is empty")
    counts = []
    for index, count in enumerate(allocation):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
            raise SpectrumError(f"group {index + 1} unit count {count!r} is not an integer")
        if count < 0:
            raise SpectrumError(f"group {index + 1} unit count {count} is negative")
        counts.append(int(count))
    if sum(counts) == 0:
        raise SpectrumError("the allocation holds no units")
    if sum(counts) > MAX_UNITS:
        raise SpectrumError(f"the allocation holds {sum(counts)} units, more than {MAX_UNITS}")
    for index, count in enumerate(counts):
        if count == 0:
            raise SpectrumError(f"group {index + 1} holds no units; every group needs at least one")
    return counts


def check_errors(name, values, groups):
    if values is None:
        return np.zeros(groups)
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise SpectrumError(f"{name} {values!r} is not a list with one value for each phase")
    if len(values) != groups:
        raise SpectrumError(f"{name} has {len(values)} values for {groups} phases")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise SpectrumError(f"{name} of phase {index + 1} = {value!r} is not a finite number")
    return np.array(values, dtype=float)


def edges(dcv, spe, period=PERIOD, slots=SLOTS):
    # Place edges from the errors
    groups = len(dcv)
    for index, value in enumerate(dcv):
        if abs(value) >= 50:
            raise SpectrumError(
                f"DCV of phase {index + 1} = {value:g}% puts its duty cycle at {50 + value:g}%, "
                "which leaves no edge; DCV must lie strictly between -50% and 50%")
    for index, value in enumerate(spe):
        if abs(value) >= 50:
            raise SpectrumError(f"SPE of phase {index + 1} = {value:g}% moves its edge by half a period or more; "
                                f"SPE must lie strictly between -50% and 50%")

    # DCV moves both edges, by half each, about the pulse centre, as in the even square wave of
    # "On-chip generation of high-frequency sinusoidal signals using harmonic cancellation
    # technique" (section 3.2). DCV is in percent of the period here, so the duty cycle is
    # 50% + DCV, where equation 3.9 of that section gives 50% + DCV/2.
    slot = period * np.arange(1, groups + 1) / slots
    shift = period * np.asarray(spe, dtype=float) / 100
    half_change = period * np.asarray(dcv, dtype=float) / 200
    rising = slot + shift - half_change
    falling = slot + shift + period / 2 + half_change
    return rising, falling


def square_coefficients(rising, falling, period=PERIOD, harmonics=HARMONICS):
    # Each phase is +1 while high and -1 while low; its series is exact for every harmonic.
    rising = np.asarray(rising, dtype=float)[:, None]
    falling = np.asarray(falling, dtype=float)[:, None]
    order = np.arange(1, harmonics + 1)[None, :]
    omega = 2 * np.pi / period
    high = (np.exp(-1j * order * omega * rising) - np.exp(-1j * order * omega * falling)) / (2j * np.pi * order)
    duty = ((falling - rising) / period) % 1.0
    return np.hstack([2 * duty - 1, 2 * high])


def current_coefficients(allocation, unit_current, rising, falling, mv=None, period=PERIOD):
    # Sum OUTP minus OUTN sink current
    counts = check_allocation(allocation)
    unit_current = check_value("unit current", unit_current, positive=True)
    if unit_current > MAX_UNIT_CURRENT:
        raise SpectrumError(f"the unit current of {unit_current:g} A lies above {MAX_UNIT_CURRENT:g} A")
    mv = check_errors("MV", mv, len(counts))
    if np.any(mv < -100):
        raise SpectrumError("MV below -100% gives a group a negative current")
    if np.any(mv > 100):
        raise SpectrumError("MV above 100% more than doubles a group; give its unit count instead")
    weights = unit_current * np.array(counts) * (1 + mv / 100)
    return weights @ square_coefficients(rising, falling, period)


@dataclasses.dataclass
class Prediction(fft.Figures):
    loss_db: float = 0.0
    coefficients: np.ndarray = None


def predict_edges(allocation, unit_current, ladder, rising, falling, mv=None, period=PERIOD):
    # Predict from measured edges
    counts = check_allocation(allocation)
    rising = check_errors("rising edges", rising, len(counts))
    falling = check_errors("falling edges", falling, len(counts))
    if not isinstance(ladder, Ladder):
        raise SpectrumError("the ladder must be a spectrum.Ladder")
    period = check_value("period", period, positive=True)
    current = current_coefficients(counts, unit_current, rising, falling, mv, period)

    # Pass harmonics through the ladder
    # A high phase draws its group's current from OUTP, which pulls V(OUTP) down.
    frequencies = np.arange(HARMONICS + 1) / period
    with np.errstate(all="ignore"):
        voltage = -ladder.response(frequencies) * current
    if not np.all(np.isfinite(voltage)) or not abs(voltage[1]) > 0:
        raise SpectrumError("the ladder and currents give no finite fundamental at the output")
    try:
        result = fft.figures(voltage[0].real, 2 * np.abs(voltage[1:]))
    except fft.FftError as error:
        raise SpectrumError(str(error)) from None
    return Prediction(**dataclasses.asdict(result), loss_db=float(ladder.loss_db(1 / period)),
                      coefficients=voltage)


def predict(allocation, unit_current, ladder, dcv=None, spe=None, mv=None, period=PERIOD, slots=SLOTS):
    counts = check_allocation(allocation)
    dcv = check_errors("DCV", dcv, len(counts))
    spe = check_errors("SPE", spe, len(counts))
    rising, falling = edges(dcv, spe, period, slots)
    return predict_edges(counts, unit_current, ladder, rising, falling, mv, period)


# List ladder fields, keys, scales, need, help
LADDER_INPUTS = [
    ("r1", "r1_ohm", 1.0, True, "load resistor R1 to VDD, in ohm"),
    ("r2", "r2_ohm", 1.0, True, "series resistor R2 to the output, in ohm"),
    ("c1s", "c1s_pf", 1e-12, True, "C1s, internal node to ground, in pF"),
    ("c2s", "c2s_pf", 1e-12, True, "C2s, output to ground, in pF"),
    ("c1d", "c1d_pf", 1e-12, False, "C1d, between the internal nodes, in pF (default 0)"),
    ("c2d", "c2d_pf", 1e-12, False, "C2d, between the outputs, in pF (default 0)"),
    ("cl", "cl_pf", 1e-12, False, "CL, load on each output, in pF (default 1)"),
    ("c1_extracted", "c1_extracted_pf", 1e-12, False, "extracted capacitance at each internal node, in pF"),
    ("c2_extracted", "c2_extracted_pf", 1e-12, False, "extracted capacitance at each output, in pF"),
    ("r1_segments", "r1_segments", 1, False, "segments of R1 (default 1)"),
    ("r2_segments", "r2_segments", 1, False, "segments of R2 (default 1)"),
    ("r1_body", "r1_body_ff", 1e-15, False, "body capacitance of one R1 segment to ground, in fF (default 0)"),
    ("r2_body", "r2_body_ff", 1e-15, False, "body capacitance of one R2 segment to ground, in fF (default 0)"),
]
ERROR_INPUTS = [("dcv", "dcv_percent"), ("spe", "spe_percent"), ("mv", "mv_percent")]

DESCRIPTION = """\
Predict harmonics 1 to 25, THD (2 to 9), SFDR (2 to 25, without DC), the
differential DC and the amplitude of the tone at V(OUTP) - V(OUTN), from the
unit allocation, the unit current, the output ladder and the errors of each
phase. Inputs come from a TOML file, from options, or both; an option
overrides the file.

TOML file:
  [adder]
  allocation = [8, 13, 13, 8]      # units of each group, phases 1 to 4
  unit_current_ua = 2.5
  [filter]                         # each side; C1d and C2d between the sides
  r1_ohm = 3200.0                  # load resistor to VDD
  r2_ohm = 32000.0                 # series resistor to the output
  c1s_pf = 10.0                    # internal node to ground
  c1d_pf = 0.0                     # internal node to internal node
  c2s_pf = 0.2                     # output to ground
  c2d_pf = 0.0                     # output to output
  cl_pf = 1.0                      # load on each output (default 1 pF)
  c1_extracted_pf = 0.0            # extracted allowance, internal node
  c2_extracted_pf = 0.0            # extracted allowance, output
  [errors]                         # one value for each phase, default 0
  dcv_percent = [0.0, 0.0, 0.0, 0.0]   # duty cycle - 50%, in % of the period
  spe_percent = [0.0, 0.0, 0.0, 0.0]   # edge shift from its slot, in % of the period
  mv_percent = [0.0, 0.0, 0.0, 0.0]    # relative error of the group weight, in %

A design file written by the sizing step can be given as it is. Its [adder]
group_mv_pct, the group errors of the simulated operating point, serves as
MV unless MV is given; other keys in [adder] and [filter] are ignored. DCV widens or narrows the high pulse about
its centre. Lists on the command line are comma-separated, and may start with
a minus (--spe-percent -0.1,0,0,0).
"""


def unit_counts(text):
    try:
        return [int(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of whole unit counts") from None


def percentages(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None


def read_inputs(path):
    data = design_file.read_toml(path, "input file", SpectrumError)
    for table_name in ("adder", "filter", "errors"):
        if table_name in data and not isinstance(data[table_name], dict):
            raise SpectrumError(f"{path}: {table_name} is not a table")
    unknown = sorted(set(data.get("errors", {})) - {key for _, key in ERROR_INPUTS})
    if unknown:
        raise SpectrumError(f"{path}: [errors] has unknown keys {', '.join(unknown)}")
    if "kit" in data:
        kits.check(data["kit"], SpectrumError)
    return data


def gather(args):
    data = read_inputs(args.inputs) if args.inputs else {}
    adder = data.get("adder", {})
    ladder_table = data.get("filter", {})
    error_table = data.get("errors", {})

    # Prefer options over the file
    allocation = args.allocation if args.allocation is not None else adder.get("allocation")
    if allocation is None:
        raise SpectrumError("no allocation given (--allocation or [adder] allocation)")
    unit_current = args.unit_current_ua if args.unit_current_ua is not None else adder.get("unit_current_ua")
    if unit_current is None:
        raise SpectrumError("no unit current given (--unit-current-ua or [adder] unit_current_ua)")
    unit_current = check_value("unit_current_ua", unit_current, positive=True) * 1e-6

    ladder_values = {}
    for name, key, scale, required, _ in LADDER_INPUTS:
        value = getattr(args, key)
        if value is None:
            value = ladder_table.get(key)
        if value is None:
            if required:
                raise SpectrumError(f"no {key} given (--{key.replace('_', '-')} or [filter] {key})")
            continue
        ladder_values[name] = check_value(key, value, positive=key.endswith("_ohm")) * scale
    ladder = Ladder(**ladder_values)

    errors = {}
    for name, key in ERROR_INPUTS:
        value = getattr(args, key)
        errors[name] = value if value is not None else error_table.get(key)

    # Take a design file's systematic group errors
    if errors["mv"] is None and "group_mv_pct" in adder:
        errors["mv"] = adder["group_mv_pct"]
    return allocation, unit_current, ladder, errors


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone predict", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("inputs", nargs="?", help="TOML file of inputs (see above)")
    parser.add_argument("--allocation", type=unit_counts, help="units per group, e.g. 8,13,13,8")
    parser.add_argument("--unit-current-ua", type=float, help="unit current in uA")
    for _, key, _, _, text in LADDER_INPUTS:
        parser.add_argument(f"--{key.replace('_', '-')}", dest=key, type=float, help=text)
    for _, key in ERROR_INPUTS:
        parser.add_argument(f"--{key.replace('_', '-')}", dest=key, type=percentages,
                            help=f"{key[:-8].upper()} of each phase or group in %%, e.g. 0.1,0,-0.2,0")
    args = parser.parse_args(argv)

    try:
        # Read and check inputs
        print(f"predict: reading {args.inputs}" if args.inputs else "predict: inputs from options")
        allocation, unit_current, ladder, errors = gather(args)
        counts = check_allocation(allocation)
        print(f"predict: {len(counts)} groups {'/'.join(map(str, counts))}, {sum(counts)} units "
              f"of {unit_current * 1e6:g} uA")
        print(f"predict: half circuit R1 {ladder.r1:g} ohm, C1 {ladder.c1 * 1e12:.3f} pF, "
              f"R2 {ladder.r2:g} ohm, C2 {ladder.c2 * 1e12:.3f} pF")

        # Predict and print figures
        result = predict(counts, unit_current, ladder, **errors)
        print(f"predict: ladder loss {result.loss_db:.2f} dB at {1e-6 / PERIOD:g} MHz, "
              f"{ladder.loss_db(9 / PERIOD):.2f} dB at {9e-6 / PERIOD:g} MHz")
        for name, key in ERROR_INPUTS:
            values = errors[name] if errors[name] is not None else [0.0] * len(counts)
            print(f"predict: {key:12} " + " ".join(f"{value:+.4g}" for value in values))
        print(fft.table(result))
    except SpectrumError as error:
        print(f"predict: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
