# Mismatch screening and flop timing
import dataclasses
import math
import pathlib

import numpy as np

from cinch_tone import design as design_file
from cinch_tone import kit as kits
from cinch_tone.kits import pelgrom
from cinch_tone.model import spectrum
from cinch_tone.sizing import yield_model
from cinch_tone.sizing.targets import PERCENTILE, Failure, SizingError

PERIOD = spectrum.PERIOD
HARMONICS = spectrum.HARMONICS
SAMPLES = yield_model.SAMPLES
SEED = yield_model.SEED
LEVEL = yield_model.LEVEL
TIMING_STAGES = 4

# Add flop facts of each kit
# The flop's NMOS is the kit's smallest transistor and its PMOS twice as wide. Stage delays are round
# figures above each kit's fanout-of-four delay at the low supply, not simulated.
STAGE_DELAY_PS = {"sky130": 60.0, "sg13g2": 30.0}
SMALLEST = {name: (kits.minimum_um(name, "transistor", "width"), kits.minimum_um(name, "transistor", "length"))
            for name in kits.NAMES}
FLOPS = {name: {"nmos_min": (width, length), "pmos_min": (2 * width, length), "stage_delay_ps": STAGE_DELAY_PS[name]}
         for name, (width, length) in SMALLEST.items()}


@dataclasses.dataclass
class Screen:
    # Hold harmonic ratios
    # HD3 to HD8 are taken through the low-RC corner's ladder, THD and SFDR through the low-supply one.
    harmonics: np.ndarray
    output: np.ndarray

    def hd(self, harmonic):
        return 20 * np.log10(np.maximum(self.harmonics[:, harmonic - 2], 1e-15))

    def thd_db(self):
        return 10 * np.log10(np.maximum(np.sum(self.output[:, :8] ** 2, axis=1), 1e-30))

    def sfdr_dbc(self):
        return -20 * np.log10(np.maximum(np.max(self.output, axis=1), 1e-15))

    def percentile(self, harmonic):
        return float(np.percentile(self.hd(harmonic), PERCENTILE))

    def even_percentile(self):
        worst = np.max(self.harmonics[:, 0:8:2], axis=1)
        return float(np.percentile(20 * np.log10(np.maximum(worst, 1e-15)), PERCENTILE))

    def share(self, targets):
        passed = (self.thd_db() <= targets.thd_max_db) & (self.sfdr_dbc() >= targets.sfdr_min_dbc)
        return yield_model.share_of(passed, LEVEL)


def square_sets(errors, groups):
    # Move edges as spectrum.edges
    rising, falling = spectrum.edges(np.zeros(groups), np.zeros(groups))
    shift = PERIOD * errors.spe_pct / 100
    half_change = PERIOD * errors.dcv_pct / 200
    sets = spectrum.square_coefficients((rising[None, :] + shift - half_change).ravel(),
                                        (falling[None, :] + shift + half_change).ravel())
    return sets.reshape(errors.samples, groups, HARMONICS + 1)


def screen(allocation, ladders, mv_pct, squares):
    # The phase sums are linear in the group errors, so every sample costs a few array products.
    counts = np.array(allocation, dtype=float)
    current = np.abs(np.einsum("sg,sgh->sh", counts[None, :] * (1 + mv_pct / 100), squares))
    found = []
    for ladder in ladders:
        output = current * np.abs(ladder.response(np.arange(HARMONICS + 1) / PERIOD))[None, :]
        found.append(output[:, 2:] / output[:, 1:2])
    return Screen(*found)


def mismatch_failures(result, targets):
    # The ladder takes 11 to 13 dB more off 3f0 than off f0, least at the low-RC corner, so HD3 to HD8
    # are judged there at the output, and the yield at the low-supply point.
    failures = []
    for harmonic in (3, 5, 7):
        value = result.percentile(harmonic)
        if not value <= targets.mismatch_dbc:
            failures.append(Failure("mismatch", f"HD{harmonic} of {PERCENTILE}% of samples is {value:.2f} dBc, "
                                                f"above {targets.mismatch_dbc:g} dBc"))
    even = result.even_percentile()
    if not even <= targets.even_dbc:
        failures.append(Failure("even", f"the largest even harmonic of {PERCENTILE}% of samples is {even:.2f} dBc, "
                                        f"above {targets.even_dbc:g} dBc"))
    share = result.share(targets)
    if not share.low >= targets.yield_share:
        failures.append(Failure("yield", f"{100 * share.share:.2f}% of samples meet THD <= {targets.thd_max_db:g} dB "
                                         f"and SFDR >= {targets.sfdr_min_dbc:g} dBc, interval {100 * share.low:.2f} "
                                         f"to {100 * share.high:.2f}%, below {100 * targets.yield_share:g}%"))
    return failures


class MismatchBench:
    # Every unit sigma scales the same draws, made once at sigma 1 for each edge sigma.
    def __init__(self, allocation, ladders, edge_sigmas_ps, targets, offset=None):
        self.allocation, self.ladders, self.targets = allocation, ladders, targets
        self.offset = np.zeros(len(allocation)) if offset is None else np.asarray(offset, dtype=float)
        self.draws = []
        for edge_sigma in edge_sigmas_ps:
            errors = yield_model.draw_errors(allocation, SAMPLES, SEED, 1.0, edge_sigma, 0.0)
            self.draws.append((errors.mv_pct, square_sets(errors, len(allocation))))

    def failures(self, unit_sigma):
        found = []
        for mv_pct, squares in self.draws:
            found += mismatch_failures(screen(self.allocation, self.ladders, unit_sigma * mv_pct + self.offset, squares),
                                       self.targets)
        return found


def required_unit_sigma(bench):
    # Bisect the unit sigma
    at_zero = bench.failures(0.0)
    if at_zero:
        return 0.0, at_zero
    low, high = 0.0, 20.0
    if not bench.failures(high):
        return high, []
    for _ in range(24):
        middle = (low + high) / 2
        if bench.failures(middle):
            high = middle
        else:
            low = middle
    return low, []


def tolerated_edge_sigma(allocation, ladders, unit_sigma, budget_ps, targets, offset=None):
    # Bisect upwards from the budget
    offset = np.zeros(len(allocation)) if offset is None else np.asarray(offset, dtype=float)

    def fails(edge_sigma):
        errors = yield_model.draw_errors(allocation, SAMPLES, SEED, unit_sigma, edge_sigma, 0.0)
        return bool(mismatch_failures(screen(allocation, ladders, errors.mv_pct + offset,
                                             square_sets(errors, len(allocation))), targets))

    low, high = budget_ps, 2000.0
    if fails(low):
        return None
    for _ in range(18):
        middle = (low + high) / 2
        if fails(middle):
            high = middle
        else:
            low = middle
    return low


def edge_sigma_estimate(kit, kit_facts, law, vdd):
    # A stage's delay moves with its drive current, sigma(dI/I) = 2 / (VDD - VT) sigma(VT) with beta, and the
    # stages from clock to switch gate add in power. The NMOS law's threshold serves both polarities.
    stages = []
    for polarity, (width, length) in (("nmos", kit_facts["nmos_min"]), ("pmos", kit_facts["pmos_min"])):
        area = math.sqrt(2 * width * length)
        threshold = law.parameters[0] + law.parameters[1]
        drive = 2 / (vdd - threshold)
        sigma_vt = kit[polarity]["a_vt_mv_um"] / area * 1e-3
        sigma_beta = kit[polarity]["a_beta_pct_um"] / area * 1e-2
        stages.append(math.hypot(drive * sigma_vt, sigma_beta))
    relative = max(stages)
    return math.sqrt(TIMING_STAGES) * kit_facts["stage_delay_ps"] * relative, relative


def flop_figures(kit_name, path=None):
    # Read the flop's Monte Carlo
    # The estimate above leaves out the flop's own clock buffers and the kit's extra mismatch of small devices,
    # so the sizing step takes the simulated spread, which flop_timing --write records for each kit.
    path = pelgrom.flop_file(kit_name) if path is None else pathlib.Path(path)
    remake = f"run python -m cinch_tone.characterise.flop_timing --kit {kit_name} --write"
    table = design_file.read_toml(path, "flop timing file", SizingError)
    try:
        drawn = [table["flop"][key] for key in ("nmos_w_um", "nmos_l_um", "pmos_w_um", "pmos_l_um")]
        sigma = table["delay"]["edge_sigma_ps"]
        vdd = table["run"]["vdd"]
    except (KeyError, TypeError):
        raise SizingError(f"{path} lacks [flop] sizes, [delay] edge_sigma_ps or [run] vdd; {remake}") from None
    expected = list(FLOPS[kit_name]["nmos_min"]) + list(FLOPS[kit_name]["pmos_min"])
    if drawn != expected:
        raise SizingError(f"{path} holds a flop of {drawn}, not the smallest flop {expected}; {remake}")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not 0 < sigma < 1000:
        raise SizingError(f"{path}: edge_sigma_ps = {sigma!r} is not a spread in ps; {remake}")
    return {"edge_sigma_ps": float(sigma), "vdd": vdd, "samples": table["run"].get("samples"),
            "seed": table["run"].get("seed"), "path": path}
