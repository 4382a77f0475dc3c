# Yield of the tone by Monte Carlo
import argparse
import dataclasses
import math
import numbers
import pathlib
import sys

import numpy as np
from scipy import stats

from cinch_tone import arguments
from cinch_tone import design as design_file
from cinch_tone import kit as kits
from cinch_tone.kits import pelgrom
from cinch_tone.model import fft, spectrum
from cinch_tone.table import print_table

PERIOD = spectrum.PERIOD
LEVEL = 0.95
THD_MAX_DB = -48.0
SFDR_MIN_DBC = 45.0
SAMPLES = 1000
MIN_SAMPLES = 2
MAX_SAMPLES = 100000
SEED = 1

# Refuse gm/I past weak inversion
# 1/(n kT/q) stays under 50 1/V for every slope factor above 1 at -40 C and warmer.
MAX_GM_OVER_I = 50.0
MAX_GROUP_ERROR_PCT = 50.0
POLARITIES = ("nmos", "pmos")
KIT_KEYS = {"nmos": ("a_vt_mv_um", "a_beta_pct_um"), "pmos": ("a_vt_mv_um", "a_beta_pct_um"),
            "resistor": ("a_r_pct_um",)}
REPORTED_HARMONICS = range(2, 10)


class YieldError(ValueError):
    pass


def clopper_pearson(passed, samples, level=LEVEL):
    # Check the counts
    for name, value in (("passed", passed), ("samples", samples)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise YieldError(f"{name} = {value!r} is not a whole number")
    if samples < 1:
        raise YieldError(f"an interval needs at least one sample, got {samples}")
    if not 0 <= passed <= samples:
        raise YieldError(f"{passed} passed of {samples} samples is not a count within the samples")
    if not 0 < level < 1:
        raise YieldError(f"confidence level {level!r} must lie between 0 and 1")

    # Take the beta quantiles
    tail = (1 - level) / 2
    low = 0.0 if passed == 0 else float(stats.beta.ppf(tail, passed, samples - passed + 1))
    high = 1.0 if passed == samples else float(stats.beta.ppf(1 - tail, passed + 1, samples - passed))
    return low, high


@dataclasses.dataclass
class Share:
    passed: int
    samples: int
    low: float
    high: float

    @property
    def share(self):
        return self.passed / self.samples


def share_of(mask, level=LEVEL):
    mask = np.asarray(mask, dtype=bool)
    passed = int(np.count_nonzero(mask))
    low, high = clopper_pearson(passed, int(mask.size), level)
    return Share(passed, int(mask.size), low, high)


def passes(thd_db, sfdr_dbc, thd_max_db=THD_MAX_DB, sfdr_min_dbc=SFDR_MIN_DBC):
    thd_pass = np.asarray(thd_db, dtype=float) <= thd_max_db
    sfdr_pass = np.asarray(sfdr_dbc, dtype=float) >= sfdr_min_dbc
    return thd_pass, sfdr_pass, thd_pass & sfdr_pass


def mean_spread(values):
    values = np.asarray(values, dtype=float)
    spread = float(np.std(values, ddof=1)) if values.size > 1 else 0.0
    return float(np.mean(values)), spread


def read_kit(name, directory=pelgrom.KITS_DIRECTORY):
    kits.check(name, YieldError)
    path = pathlib.Path(directory) / f"{name}.toml"
    kit = design_file.read_toml(path, "kit file", YieldError)

    # Check the coefficients
    for section, keys in KIT_KEYS.items():
        table = kit.get(section)
        if not isinstance(table, dict):
            raise YieldError(f"kit file {path} has no [{section}] table")
        for key in keys:
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                    or value < 0:
                raise YieldError(f"kit file {path}: [{section}] {key} = {value!r} is not a coefficient")
    return kit


def unit_sigma_pct(kit, width, length, gm_over_i, polarity="nmos"):
    # The kit coefficients describe the difference within a pair; one unit against nominal is that over sqrt(2).
    if polarity not in POLARITIES:
        raise YieldError(f"unit device {polarity!r} is not one of {', '.join(POLARITIES)}")
    width, length = drawn("unit W", width), drawn("unit L", length)
    gm_over_i = positive("unit gm/I", gm_over_i)
    if gm_over_i > MAX_GM_OVER_I:
        raise YieldError(f"unit gm/I = {gm_over_i:g} 1/V lies above {MAX_GM_OVER_I:g} 1/V, past weak inversion")
    table = kit[polarity]
    pair = pelgrom.predicted_current_sigma(table["a_vt_mv_um"], table["a_beta_pct_um"], gm_over_i, width, length)
    return pair / math.sqrt(2)


def load_sigma_pct(kit, width, length):
    # The two loads form a pair, so the pair coefficient applies as it is.
    width, length = drawn("load W", width), drawn("load L", length)
    return kit["resistor"]["a_r_pct_um"] / math.sqrt(width * length)


def positive(name, value):
    try:
        return spectrum.check_value(name, value, positive=True)
    except spectrum.SpectrumError as error:
        raise YieldError(str(error)) from None


def drawn(name, value):
    value = positive(name, value)
    if not design_file.SMALLEST_UM <= value <= design_file.LARGEST_UM:
        raise YieldError(f"{name} = {value:g} um is not a drawable size ({design_file.SMALLEST_UM:g} to "
                         f"{design_file.LARGEST_UM:g} um)")
    return value


def not_negative(name, value):
    try:
        return spectrum.check_value(name, value)
    except spectrum.SpectrumError as error:
        raise YieldError(str(error)) from None


@dataclasses.dataclass
class Errors:
    mv_pct: np.ndarray
    spe_pct: np.ndarray
    dcv_pct: np.ndarray
    load_pct: np.ndarray

    def __post_init__(self):
        self.mv_pct = np.atleast_2d(np.asarray(self.mv_pct, dtype=float))
        self.spe_pct = np.atleast_2d(np.asarray(self.spe_pct, dtype=float))
        self.dcv_pct = np.atleast_2d(np.asarray(self.dcv_pct, dtype=float))
        self.load_pct = np.atleast_1d(np.asarray(self.load_pct, dtype=float))
        shape = self.mv_pct.shape
        if self.spe_pct.shape != shape or self.dcv_pct.shape != shape or self.load_pct.shape != shape[:1]:
            raise YieldError(f"errors of unequal shape: MV {shape}, SPE {self.spe_pct.shape}, "
                             f"DCV {self.dcv_pct.shape}, load {self.load_pct.shape}")

    @property
    def samples(self):
        return self.mv_pct.shape[0]


def edge_percent(rising_error, falling_error, period=PERIOD):
    # A late falling edge widens the pulse and a late rising edge narrows it, so DCV is their difference
    # (sigma x sqrt(2)) and SPE their mean (sigma / sqrt(2)), and the two are uncorrelated.
    rising_error = np.asarray(rising_error, dtype=float)
    falling_error = np.asarray(falling_error, dtype=float)
    spe = 100 * (rising_error + falling_error) / 2 / period
    dcv = 100 * (falling_error - rising_error) / period
    return spe, dcv


def draw_errors(allocation, samples, seed, unit_sigma, edge_sigma_ps, load_sigma, period=PERIOD):
    # Check the request
    counts = check_counts(allocation)
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or not 1 <= samples <= MAX_SAMPLES:
        raise YieldError(f"samples = {samples!r} must be a whole number from 1 to {MAX_SAMPLES}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise YieldError(f"seed = {seed!r} must be a whole number of at least 0")
    unit_sigma = not_negative("unit sigma", unit_sigma)
    edge_sigma = not_negative("edge delay sigma", edge_sigma_ps) * 1e-12
    load_sigma = not_negative("load sigma", load_sigma)

    # Draw every stream, even at zero sigma, so that one sigma never shifts another's draws
    generator = np.random.default_rng(int(seed))
    units = unit_sigma * generator.standard_normal((samples, sum(counts)))
    rising = edge_sigma * generator.standard_normal((samples, len(counts)))
    falling = edge_sigma * generator.standard_normal((samples, len(counts)))
    load = load_sigma * generator.standard_normal(samples)

    # Average units into groups
    bounds = np.cumsum([0] + counts)
    mv = np.column_stack([units[:, start:stop].mean(axis=1) if stop > start else np.zeros(samples)
                          for start, stop in zip(bounds[:-1], bounds[1:])])
    spe, dcv = edge_percent(rising, falling, period)
    return Errors(mv_pct=mv, spe_pct=spe, dcv_pct=dcv, load_pct=load)


def check_counts(allocation):
    try:
        return spectrum.check_allocation(allocation)
    except spectrum.SpectrumError as error:
        raise YieldError(str(error)) from None


def load_dc_mv(allocation, unit_current, ladder, mv_pct, load_pct):
    # dR is R(OUTN) minus R(OUTP); the constant total current then lifts V(OUTP) - V(OUTN) by dR x I_total / 2.
    counts = np.array(check_counts(allocation), dtype=float)
    total = unit_current * float(np.sum(counts * (1 + np.asarray(mv_pct, dtype=float) / 100)))
    return 1e3 * (load_pct / 100) * ladder.r1 * total / 2


def sample_figures(allocation, unit_current, ladder, mv_pct=None, spe_pct=None, dcv_pct=None, load_pct=0.0,
                   period=PERIOD):
    counts = check_counts(allocation)
    mv_pct = np.zeros(len(counts)) if mv_pct is None else np.asarray(mv_pct, dtype=float)
    try:
        result = spectrum.predict(counts, unit_current, ladder, dcv=dcv_pct, spe=spe_pct, mv=mv_pct,
                                  period=period)
    except spectrum.SpectrumError as error:
        raise YieldError(str(error)) from None

    # Add the load DC
    result.dc_mv += load_dc_mv(counts, unit_current, ladder, mv_pct, finite("load mismatch", load_pct))
    return result


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise YieldError(f"{name} = {value!r} is not a finite number")
    return float(value)


@dataclasses.dataclass
class YieldResult:
    errors: Errors
    nominal: spectrum.Prediction
    thd_db: np.ndarray
    sfdr_dbc: np.ndarray
    harmonics_dbc: np.ndarray
    dc_mv: np.ndarray
    amplitude_vpp: np.ndarray
    thd_max_db: float = THD_MAX_DB
    sfdr_min_dbc: float = SFDR_MIN_DBC

    @property
    def samples(self):
        return self.thd_db.size

    def hd(self, harmonic):
        if not 1 <= harmonic <= fft.HARMONICS:
            raise YieldError(f"harmonic {harmonic} is outside 1 to {fft.HARMONICS}")
        return self.harmonics_dbc[:, harmonic - 1]

    def shares(self, thd_max_db=None, sfdr_min_dbc=None, level=LEVEL):
        thd_max_db = self.thd_max_db if thd_max_db is None else thd_max_db
        sfdr_min_dbc = self.sfdr_min_dbc if sfdr_min_dbc is None else sfdr_min_dbc
        thd_pass, sfdr_pass, both = passes(self.thd_db, self.sfdr_dbc, thd_max_db, sfdr_min_dbc)
        return {"thd": share_of(thd_pass, level), "sfdr": share_of(sfdr_pass, level),
                "both": share_of(both, level)}

    def sfdr_mean_spread(self):
        return mean_spread(self.sfdr_dbc)


def evaluate(allocation, unit_current, ladder, errors, thd_max_db=THD_MAX_DB, sfdr_min_dbc=SFDR_MIN_DBC,
             period=PERIOD, progress=None, mv_offset_pct=None):
    # Check the inputs
    counts = check_counts(allocation)
    offset = group_offset(mv_offset_pct, len(counts))
    if not isinstance(errors, Errors):
        raise YieldError("the errors must be a yield_model.Errors")
    if errors.mv_pct.shape[1] != len(counts):
        raise YieldError(f"errors hold {errors.mv_pct.shape[1]} groups for an allocation of {len(counts)}")
    if not isinstance(ladder, spectrum.Ladder):
        raise YieldError("the ladder must be a spectrum.Ladder")
    unit_current = positive("unit current", unit_current)
    thd_max_db = finite("THD limit", thd_max_db)
    sfdr_min_dbc = finite("SFDR limit", sfdr_min_dbc)
    nominal = sample_figures(counts, unit_current, ladder, mv_pct=offset, period=period)

    # Predict each sample
    samples = errors.samples
    thd = np.empty(samples)
    sfdr = np.empty(samples)
    harmonics = np.empty((samples, fft.HARMONICS))
    dc = np.empty(samples)
    amplitude = np.empty(samples)
    step = max(1, samples // 10)
    for index in range(samples):
        try:
            result = sample_figures(counts, unit_current, ladder, errors.mv_pct[index] + offset, errors.spe_pct[index],
                                    errors.dcv_pct[index], float(errors.load_pct[index]), period)
        except YieldError as error:
            raise YieldError(f"sample {index}: {error}") from None
        thd[index] = result.thd_db
        sfdr[index] = result.sfdr_dbc
        harmonics[index] = [result.harmonics_dbc[n] for n in range(1, fft.HARMONICS + 1)]
        dc[index] = result.dc_mv
        amplitude[index] = result.amplitude_vpp
        if progress and ((index + 1) % step == 0 or index + 1 == samples):
            progress(f"{index + 1}/{samples} samples")
    return YieldResult(errors, nominal, thd, sfdr, harmonics, dc, amplitude, thd_max_db, sfdr_min_dbc)


def monte_carlo(allocation, unit_current, ladder, unit_sigma, edge_sigma_ps, load_sigma, samples=SAMPLES,
                seed=SEED, thd_max_db=THD_MAX_DB, sfdr_min_dbc=SFDR_MIN_DBC, period=PERIOD, progress=None,
                mv_offset_pct=None):
    errors = draw_errors(allocation, samples, seed, unit_sigma, edge_sigma_ps, load_sigma, period)
    return evaluate(allocation, unit_current, ladder, errors, thd_max_db, sfdr_min_dbc, period, progress,
                    mv_offset_pct)


def group_offset(values, groups):
    # Check the systematic group errors
    if values is None:
        return np.zeros(groups)
    values = np.asarray(values, dtype=float) if isinstance(values, (list, tuple, np.ndarray)) else None
    if values is None or values.shape != (groups,) or not np.all(np.isfinite(values)):
        raise YieldError(f"the systematic group errors must be {groups} finite percentages")
    if np.any(np.abs(values) > MAX_GROUP_ERROR_PCT):
        raise YieldError(f"a systematic group error beyond +/-{MAX_GROUP_ERROR_PCT:g}% is not a weight error "
                         f"but a broken group")
    return values


DESCRIPTION = """\
Predict the THD and SFDR yield of the tone by Monte Carlo on the spectrum
model. Each sample draws every unit current, both edges of each retiming flop
and the two load resistors; the unit and load sigmas follow from the kit's
fitted Pelgrom coefficients, the edge sigma is given. The load mismatch adds
only DC, which is printed as dc_mv and kept out of SFDR.

The input is a design file written by cinch-tone size (design/<kit>.toml),
of which these keys are read:
  kit = "sky130"                   # sky130 or sg13g2
  [adder]
  allocation = [5, 8, 8, 5]        # units of each group, phases 1 to 4
  unit_current_ua = 1.89
  group_mv_pct = [0.01, -0.02, -0.02, 0.01]  # systematic group errors (optional)
  unit_w_um = 1.0                  # unit source, drawn
  unit_l_um = 4.7
  unit_gm_over_i_per_v = 6.93      # at the unit current
  unit_device = "nmos"             # nmos or pmos (default nmos)
  [flop]
  edge_sigma_ps = 3.8              # each edge of each retiming flop
  [filter]                         # as for cinch-tone predict, plus the load size
  r1_ohm = 6592.0
  r1_w_um = 2.85                   # load resistor, drawn
  r1_l_um = 55.36
  r2_ohm = 52710.0
  ...                              # c1s_pf, c1d_pf, c2s_pf, c2d_pf, cl_pf,
                                   # c1_extracted_pf, c2_extracted_pf

The table gives the share of samples that pass each limit, with its two-sided
95% Clopper-Pearson interval.
"""


def table_value(table, key, where, kind="number"):
    if key not in table:
        raise YieldError(f"{where} has no {key}")
    value = table[key]
    if kind == "text":
        if not isinstance(value, str):
            raise YieldError(f"{where} {key} = {value!r} is not text")
        return value
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise YieldError(f"{where} {key} = {value!r} is not a finite number")
    return float(value)


def read_inputs(path):
    # Read the tables
    data = design_file.read_toml(path, "input file", YieldError)
    tables = {}
    for name in ("adder", "flop", "filter"):
        table = data.get(name)
        if not isinstance(table, dict):
            raise YieldError(f"{path} has no [{name}] table")
        tables[name] = table
    adder, flop, ladder_table = tables["adder"], tables["flop"], tables["filter"]

    # Take the adder and the kit
    kit_name = kits.check(data.get("kit"), YieldError)
    kit = read_kit(kit_name)
    if "allocation" not in adder:
        raise YieldError("[adder] has no allocation")
    allocation = check_counts(adder["allocation"])
    unit_current = positive("[adder] unit_current_ua", table_value(adder, "unit_current_ua", "[adder]")) * 1e-6
    unit = {key: table_value(adder, key, "[adder]") for key in ("unit_w_um", "unit_l_um", "unit_gm_over_i_per_v")}
    polarity = adder.get("unit_device", "nmos")
    unit_sigma = unit_sigma_pct(kit, unit["unit_w_um"], unit["unit_l_um"], unit["unit_gm_over_i_per_v"], polarity)

    # Take the flops and the ladder
    edge_sigma_ps = not_negative("[flop] edge_sigma_ps", table_value(flop, "edge_sigma_ps", "[flop]"))
    load = {key: table_value(ladder_table, key, "[filter]") for key in ("r1_w_um", "r1_l_um")}
    load_sigma = load_sigma_pct(kit, load["r1_w_um"], load["r1_l_um"])
    values = {name: table_value(ladder_table, key, "[filter]") * scale
              for name, key, scale, required, _ in spectrum.LADDER_INPUTS if required or key in ladder_table}
    try:
        ladder = spectrum.Ladder(**values)
    except spectrum.SpectrumError as error:
        raise YieldError(f"[filter] {error}") from None
    offset = adder.get("group_mv_pct")
    if offset is not None:
        if not isinstance(offset, list) or not all(isinstance(value, numbers.Real) and not isinstance(value, bool)
                                                   for value in offset):
            raise YieldError(f"[adder] group_mv_pct = {offset!r} is not a list of numbers")
        offset = group_offset(offset, len(allocation))
    return {"kit_name": kit_name, "kit": kit, "allocation": allocation, "unit_current": unit_current,
            "mv_offset": offset,
            "polarity": polarity, "unit_w": unit["unit_w_um"], "unit_l": unit["unit_l_um"],
            "gm_over_i": unit["unit_gm_over_i_per_v"], "unit_sigma": unit_sigma, "edge_sigma_ps": edge_sigma_ps,
            "load_w": load["r1_w_um"], "load_l": load["r1_l_um"], "load_sigma": load_sigma, "ladder": ladder}


def decibel_text(value):
    return "floor" if value <= fft.FLOOR_DBC else f"{value:.2f}"


def report(result, level=LEVEL):
    # Print the yields
    shares = result.shares(level=level)
    names = {"thd": f"THD <= {result.thd_max_db:g} dB", "sfdr": f"SFDR >= {result.sfdr_min_dbc:g} dBc",
             "both": "both"}
    print_table(["criterion", "passed", "samples", "yield %", f"{100 * level:g}% interval %"],
                [[names[key], entry.passed, entry.samples, f"{100 * entry.share:.2f}",
                  f"{100 * entry.low:.2f} to {100 * entry.high:.2f}"] for key, entry in shares.items()])

    # Print the figures
    rows = []
    quantities = [("thd_db", result.thd_db, result.nominal.thd_db, 99),
                  ("sfdr_dbc", result.sfdr_dbc, result.nominal.sfdr_dbc, 1)]
    quantities += [(f"hd{n}_dbc", result.hd(n), result.nominal.hd(n), 99) for n in REPORTED_HARMONICS]
    quantities += [("dc_mv", result.dc_mv, result.nominal.dc_mv, None),
                   ("amplitude_vpp", result.amplitude_vpp, result.nominal.amplitude_vpp, 1)]
    for name, values, nominal, percentile in quantities:
        mean, spread = mean_spread(values)
        if percentile is None:
            worst = float(np.percentile(np.abs(values), 99))
        else:
            worst = float(np.percentile(values, percentile))
        if name.endswith("_db") or name.endswith("_dbc"):
            texts = [decibel_text(nominal), decibel_text(mean), f"{spread:.2f}", decibel_text(worst)]
        else:
            texts = [f"{nominal:.4f}", f"{mean:.4f}", f"{spread:.4f}", f"{worst:.4f}"]
        rows.append([name] + texts)
    print_table(["quantity", "nominal", "mean", "spread", "worst 1%"], rows)


def main(argv=None):
    parser = arguments.Parser(prog="cinch-tone yield", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("inputs", help="TOML file of inputs (see above)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"Monte Carlo samples (default {SAMPLES})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the draws (default {SEED})")
    parser.add_argument("--thd-max-db", type=float, default=THD_MAX_DB,
                        help=f"THD limit in dB (default {THD_MAX_DB:g})")
    parser.add_argument("--sfdr-min-dbc", type=float, default=SFDR_MIN_DBC,
                        help=f"SFDR limit in dBc (default {SFDR_MIN_DBC:g})")
    args = parser.parse_args(argv)

    def progress(text):
        print(f"yield: {text}", flush=True)

    try:
        # Read and check inputs
        if args.samples < MIN_SAMPLES:
            raise YieldError(f"--samples {args.samples} is too few; the spread needs at least {MIN_SAMPLES} samples")
        progress(f"reading {args.inputs}")
        inputs = read_inputs(args.inputs)
        counts = inputs["allocation"]
        ladder = inputs["ladder"]
        progress(f"kit {inputs['kit_name']}, {len(counts)} groups {'/'.join(map(str, counts))}, {sum(counts)} units "
                 f"of {inputs['unit_current'] * 1e6:g} uA")
        progress(f"unit {inputs['polarity'].upper()} W {inputs['unit_w']:g} um L {inputs['unit_l']:g} um at gm/I "
                 f"{inputs['gm_over_i']:g} 1/V: sigma(dI/I) {inputs['unit_sigma']:.3f}% for one unit")
        edge_fraction = 100 * inputs["edge_sigma_ps"] * 1e-12 / PERIOD
        progress(f"flop edges sigma {inputs['edge_sigma_ps']:g} ps: SPE sigma {edge_fraction / math.sqrt(2):.3g}%, "
                 f"DCV sigma {edge_fraction * math.sqrt(2):.3g}% of the period")
        dc_sigma = load_dc_mv(counts, inputs["unit_current"], ladder, np.zeros(len(counts)), inputs["load_sigma"])
        progress(f"load R1 {ladder.r1:g} ohm W {inputs['load_w']:g} um L {inputs['load_l']:g} um: sigma(dR/R) "
                 f"{inputs['load_sigma']:.3f}%, DC sigma {dc_sigma:.3f} mV")
        if inputs["mv_offset"] is not None:
            progress("systematic group errors " + " ".join(f"{value:+.4f}%" for value in inputs["mv_offset"]))
        progress(f"{args.samples} samples, seed {args.seed}")

        # Run the Monte Carlo
        result = monte_carlo(counts, inputs["unit_current"], ladder, inputs["unit_sigma"], inputs["edge_sigma_ps"],
                             inputs["load_sigma"], args.samples, args.seed, args.thd_max_db, args.sfdr_min_dbc,
                             progress=progress, mv_offset_pct=inputs["mv_offset"])
        mean, spread = result.sfdr_mean_spread()
        progress(f"SFDR mean {mean:.2f} dBc, spread {spread:.2f} dB")
        report(result)
    except YieldError as error:
        print(f"yield: error: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
