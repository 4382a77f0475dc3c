# Sizing of the tone generator
import argparse
import concurrent.futures
import dataclasses
import functools
import math
import os
import pathlib
import shutil
import sys
import time

import numpy as np
from scipy.optimize import brentq, least_squares

from cinch_tone import corners, design, pelgrom, placement, spectrum, weights, yield_model

ROOT = pelgrom.ROOT
PERIOD = spectrum.PERIOD
CLOCK = spectrum.SLOTS / PERIOD
HARMONICS = spectrum.HARMONICS
CORNERS = ("tt", "tt_low", "ss_hot", "ff_cold")
SPEC_CORNERS = ("tt", "ss_hot", "ff_cold")
LOW_SUPPLY = "tt_low"
THERMAL = 1.380649e-23 / 1.602176634e-19

FIBONACCI_UNITS = (26, 42, 68, 110)
SAMPLES = yield_model.SAMPLES
SEED = yield_model.SEED
LEVEL = yield_model.LEVEL
PERCENTILE = 99

# Set the design targets
# They are the rows of "Design targets" in the cinch-tone architecture.
HD9_TARGET_DBC = -47.0
MISMATCH_TARGET_DBC = -60.0
EVEN_TARGET_DBC = -65.0
LOAD_SIGMA_TARGET_PCT = 0.5
SPREAD_TARGET_DB = 3.5
SUPPLY_TARGET_MA = 0.4
AREA_TARGET_MM2 = 0.025
YIELD_TARGET = 0.99
SECTION_RATIO_TARGET = 0.1

# Set margins inside the targets
HD9_MARGIN_DB = 0.05
HEADROOM_MARGIN_V = 0.05
TIMING_MARGIN = 3.0

# Keep to drawable sizes
# Switches narrower than 2 um or shorter than 0.5 um break metal1 spacing at the gate via on SG13G2.
UNIT_WIDTHS = np.round(np.arange(1.0, 6.0001, 0.05), 2)
UNIT_LENGTHS = np.round(np.arange(3.6, 12.0001, 0.05), 2)
UNIT_NF = 1
UNIT_CHUNK = 200
DUMMY_RING = 1
PREFERRED_SWITCH = (2.0, 0.5)
SWITCH_CANDIDATES = [(width, length) for length in (0.5, 1.0) for width in (2.0, 3.0, 4.0)]
SOURCE_STEP_V = 0.002

# Set ladder parts
LOAD_PF = 1.0
C1_EXTRACTED_PF = 0.25
C2_EXTRACTED_PF = 0.10
SEGMENT_MAX_UM = 50.0
CAPACITOR_SIDE_MAX_UM = 30.0
CAPACITOR_STEP_UM = 0.05
LENGTH_STEP_UM = 0.01
RATIO_GRID = np.geomspace(0.25, 4.0, 41)

# Set bias parts
BIAS_BRANCHES = 3
BIAS_LENGTH_UM = 4.0
FOLLOWER_WIDTH_UM = 16.0
PMOS_SATURATION_V = 0.2
MIRROR_UNITS = range(1, 41)

# Set area allowances
RESISTOR_GAP_UM = 1.5
RESISTOR_HEADS_UM = 4.0
CAPACITOR_GAP_UM = 2.0
DEVICE_PAD_UM = 1.5
ROUTING_FACTOR = 1.25
DIGITAL_TRANSISTORS = 9 * 24 + 10 + 4 * 8
BIAS_TRANSISTORS = 8

# Set digital current and timing
SWITCHED_PF = 1.0
TIMING_STAGES = 4

# Add kit facts missing elsewhere
# Stage delays are round figures above each kit's fanout-of-four delay at the low supply, not simulated.
KITS = {
    "sky130": {
        "design_kit": "sky130", "title": "SKY130",
        "geometry": {"width_extra": 0.58, "height_extra": 0.57},
        "nmos_min": (0.42, 0.15), "pmos_min": (0.84, 0.15), "stage_delay_ps": 60.0,
    },
    "sg13g2": {
        "design_kit": "sg13g2", "title": "IHP SG13G2",
        "geometry": {"width_extra": 0.68, "height_extra": 0.55},
        "nmos_min": (0.15, 0.13), "pmos_min": (0.30, 0.13), "stage_delay_ps": 30.0,
    },
}


class SizingError(ValueError):
    pass


def progress(text):
    print(f"size: {text}", flush=True)


@dataclasses.dataclass
class Targets:
    hd9_dbc: float = HD9_TARGET_DBC
    mismatch_dbc: float = MISMATCH_TARGET_DBC
    even_dbc: float = EVEN_TARGET_DBC
    load_sigma_pct: float = LOAD_SIGMA_TARGET_PCT
    spread_db: float = SPREAD_TARGET_DB
    supply_ma: float = SUPPLY_TARGET_MA
    area_mm2: float = AREA_TARGET_MM2
    yield_share: float = YIELD_TARGET
    thd_max_db: float = yield_model.THD_MAX_DB
    sfdr_min_dbc: float = yield_model.SFDR_MIN_DBC
    section_ratio: float = SECTION_RATIO_TARGET


@dataclasses.dataclass
class Failure:
    target: str
    text: str


# Fit the device law

def law_voltage(parameters, width, current, thermal, table_length):
    threshold, narrow, slope, log_specific, degradation, width_loss = parameters
    inversion = current / (math.exp(log_specific) * (width - width_loss) / table_length)
    drive = 2 * slope * thermal * np.log(np.expm1(np.sqrt(inversion)))
    return threshold + narrow / width + drive + degradation * np.maximum(drive, 0.0) ** 2


@dataclasses.dataclass
class DeviceLaw:
    # Hold an EKV-style VGS fit
    parameters: tuple
    thermal: float
    table_length: float
    worst_mv: float

    def vgs(self, width, length, current):
        return law_voltage(self.parameters, width * self.table_length / length, current, self.thermal,
                           self.table_length)

    def gm_over_i(self, width, length, current):
        step = 1e-3
        rise = self.vgs(width, length, current * (1 + step)) - self.vgs(width, length, current / (1 + step))
        return 2 * math.log(1 + step) / rise

    def saturation_v(self, width, length, current):
        return np.maximum(2 / self.gm_over_i(width, length, current), 4 * self.thermal)


def fit_law(run, corner):
    widths = np.array(run["bias_widths_um"])
    currents = np.array(run["bias_currents_ua"]) * 1e-6
    measured = np.array(corner["bias"]["vgs_v"])
    table_length = run["bias_length_um"]
    thermal = THERMAL * (273.15 + corner["temp"])
    grid_width, grid_current = np.meshgrid(widths, currents, indexing="ij")

    def residuals(parameters):
        return (law_voltage(parameters, grid_width, grid_current, thermal, table_length) - measured).ravel()

    lower = [0.0, -1.0, 1.05, math.log(1e-9), 0.0, -0.5]
    upper = [1.5, 1.0, 2.0, math.log(1e-3), 5.0, 0.8]
    fit = least_squares(residuals, [0.5, 0.0, 1.3, math.log(1e-6), 0.0, 0.0], bounds=(lower, upper))
    return DeviceLaw(tuple(fit.x), thermal, table_length, 1e3 * float(np.max(np.abs(fit.fun))))


def fit_rows(run, corner):
    # Fit each row in ln I
    currents = np.log(np.array(run["bias_currents_ua"]) * 1e-6)
    return {width: np.polyfit(currents, row, 2) for width, row in zip(run["bias_widths_um"], corner["bias"]["vgs_v"])}


def bias_vgs(run, corner, width, current):
    # Stay inside the table
    rows = corner["bias"]["rows"]
    if width not in rows:
        raise SizingError(f"bias width {width:g} um is not a row of the corner table")
    low, high = run["bias_currents_ua"][0] * 1e-6, run["bias_currents_ua"][-1] * 1e-6
    if not low * (1 - 1e-9) <= current <= high * (1 + 1e-9):
        return None
    coefficients = rows[width]
    level = math.log(current)
    return float((coefficients[0] * level + coefficients[1]) * level + coefficients[2])


def crossover_text(run, table, width):
    # Find equal VGS at ss_hot
    currents = np.array(run["bias_currents_ua"]) * 1e-6

    def difference(current):
        return bias_vgs(run, table["ss_hot"], width, current) - bias_vgs(run, table["tt"], width, current)

    low, high = difference(currents[0]), difference(currents[-1])
    if low > 0:
        return f"below {currents[0] / width * 1e6:g} uA/um"
    if high < 0:
        return f"above {currents[-1] / width * 1e6:g} uA/um"
    return f"{brentq(difference, currents[0], currents[-1], xtol=1e-12) / width * 1e6:.2f} uA/um"


# Draw resistors and capacitors

@dataclasses.dataclass
class Resistor:
    width: float
    segment: float
    segments: int

    @property
    def length(self):
        return self.segment * self.segments

    def ohm(self, corner):
        values = corner["resistor"]
        return self.segments * (values["ohm_per_square"] * self.segment / self.width + values["end_ohm"])

    def area(self):
        return self.segments * (self.width + RESISTOR_GAP_UM) * (self.segment + RESISTOR_HEADS_UM)


def resistor_for(ohm, width, corner):
    # Split into headed segments
    values = corner["resistor"]
    segments = 1
    while True:
        segment = (ohm / segments - values["end_ohm"]) * width / values["ohm_per_square"]
        if segment <= 0:
            raise SizingError(f"{ohm:.0f} ohm is below the end resistance of the kit's resistor")
        if segment <= SEGMENT_MAX_UM:
            return Resistor(width, round(segment / LENGTH_STEP_UM) * LENGTH_STEP_UM, segments)
        segments += 1


@dataclasses.dataclass
class Capacitor:
    side: float
    count: int

    def farad(self, corner):
        if self.count == 0:
            return 0.0
        values = corner["capacitor"]
        return 1e-15 * self.count * (values["ff_per_um2"] * self.side ** 2 + values["ff_per_um"] * 4 * self.side)

    def area(self):
        return self.count * (self.side + CAPACITOR_GAP_UM) ** 2


def capacitor_for(farad, corner):
    # Split into generator squares
    if farad <= 0:
        return Capacitor(0.0, 0)
    values = corner["capacitor"]

    def square(side):
        return 1e-15 * (values["ff_per_um2"] * side ** 2 + values["ff_per_um"] * 4 * side)

    count = math.ceil(farad / square(CAPACITOR_SIDE_MAX_UM))
    each = farad / count
    side = (-4 * values["ff_per_um"] + math.sqrt(16 * values["ff_per_um"] ** 2
                                                 + 4 * values["ff_per_um2"] * each * 1e15)) / (2 * values["ff_per_um2"])
    side = math.ceil(side / CAPACITOR_STEP_UM - 1e-9) * CAPACITOR_STEP_UM
    return Capacitor(round(side, 2), count)


# Shape the ladder

@dataclasses.dataclass
class Filter:
    r1: Resistor
    r2: Resistor
    c1d: Capacitor
    c1s: Capacitor
    c2d: Capacitor
    c2s: Capacitor

    def ladder(self, corner):
        return spectrum.Ladder(r1=self.r1.ohm(corner), r2=self.r2.ohm(corner), c1s=self.c1s.farad(corner),
                               c1d=self.c1d.farad(corner), c2s=self.c2s.farad(corner), c2d=self.c2d.farad(corner),
                               cl=LOAD_PF * 1e-12, c1_extracted=C1_EXTRACTED_PF * 1e-12,
                               c2_extracted=C2_EXTRACTED_PF * 1e-12)


@functools.lru_cache(maxsize=None)
def stepped(allocation):
    # Take one ampere a unit
    counts = spectrum.check_allocation(list(allocation))
    rising, falling = spectrum.edges(np.zeros(len(counts)), np.zeros(len(counts)))
    return spectrum.current_coefficients(counts, 1.0, rising, falling)


def hd9_dbc(ladder, allocation):
    current = stepped(tuple(allocation))
    gain = np.abs(ladder.response(np.array([1, 9]) / PERIOD))
    return 20 * math.log10(gain[1] * abs(current[9]) / (gain[0] * abs(current[1])))


def amplitude_per_ampere(ladder, allocation):
    # Follow spectrum.predict
    return 4 * abs(ladder.response(1 / PERIOD)) * abs(stepped(tuple(allocation))[1])


def low_rc_corner(ladders):
    return min(ladders, key=lambda name: (ladders[name].r1 * ladders[name].c1, name))


def judge_ladder(ladders, allocation, targets):
    # Judge HD9 and section ratio
    failures = []
    corner = low_rc_corner(ladders)
    value = hd9_dbc(ladders[corner], allocation)
    if not value <= targets.hd9_dbc:
        failures.append(Failure("hd9", f"HD9 at the low-RC corner {corner} is {value:.2f} dBc, above the target "
                                       f"of {targets.hd9_dbc:g} dBc"))
    for name, ladder in ladders.items():
        ratio = ladder.c2 / ladder.c1
        if not ratio <= targets.section_ratio:
            failures.append(Failure("section_ratio", f"C2/C1 at {name} is {ratio:.4f}, above "
                                                     f"{targets.section_ratio:g}"))
    return failures


def node_waveform(ladder, allocation, unit_current):
    # Synthesise both load nodes
    counts = spectrum.check_allocation(list(allocation))
    current = unit_current * stepped(tuple(counts))
    frequencies = np.arange(HARMONICS + 1) / PERIOD
    second = 1 + 2j * np.pi * frequencies * ladder.r2 * ladder.c2
    node = -ladder.response(frequencies) * second * current
    times = np.arange(500) * PERIOD / 500
    phases = np.exp(2j * np.pi * np.outer(times, np.arange(1, HARMONICS + 1)) / PERIOD)
    difference = node[0].real + 2 * np.real(phases @ node[1:])
    return sum(counts) * unit_current * ladder.r1 / 2, difference


def node_drop(ladder, allocation, unit_current):
    common, difference = node_waveform(ladder, allocation, unit_current)
    return common + float(np.max(np.abs(difference))) / 2


@functools.lru_cache(maxsize=256)
def cached_drop(r1, r2, c1s, c1d, c2s, c2d, allocation):
    ladder = spectrum.Ladder(r1=r1, r2=r2, c1s=c1s, c1d=c1d, c2s=c2s, c2d=c2d, cl=LOAD_PF * 1e-12,
                             c1_extracted=C1_EXTRACTED_PF * 1e-12, c2_extracted=C2_EXTRACTED_PF * 1e-12)
    return node_drop(ladder, allocation, 1.0)


def drop_per_ampere(output_filter, name, corner, allocation):
    # The drop is linear in the unit current, so one waveform a corner serves every bias.
    ladder = output_filter.ladder(corner)
    return cached_drop(ladder.r1, ladder.r2, ladder.c1s, ladder.c1d, ladder.c2s, ladder.c2d, allocation)


def shape_ladder(c1, c2, scales, allocation, aim_dbc):
    # Search for the least drop
    best = None
    low_corner = min(scales, key=lambda name: scales[name][0] * scales[name][1])
    for ratio in RATIO_GRID:
        def ladder_at(tau1, name="tt"):
            resistance, capacitance1, capacitance2 = scales[name]
            return spectrum.Ladder(r1=tau1 / c1 * resistance, r2=ratio * tau1 / c2 * resistance,
                                   c1s=c1 * capacitance1 - C1_EXTRACTED_PF * 1e-12,
                                   c2s=c2 * capacitance2 - (LOAD_PF + C2_EXTRACTED_PF) * 1e-12,
                                   cl=LOAD_PF * 1e-12, c1_extracted=C1_EXTRACTED_PF * 1e-12,
                                   c2_extracted=C2_EXTRACTED_PF * 1e-12)

        def excess(log_tau):
            return hd9_dbc(ladder_at(math.exp(log_tau), low_corner), allocation) - aim_dbc

        if excess(math.log(1e-9)) < 0 or excess(math.log(1e-5)) > 0:
            continue
        tau1 = math.exp(brentq(excess, math.log(1e-9), math.log(1e-5), xtol=1e-12))
        ladder = ladder_at(tau1)
        drop = node_drop(ladder, allocation, 1.0) / amplitude_per_ampere(ladder, allocation)
        candidate = (drop, float(ratio), tau1, ratio * tau1)
        if best is None or candidate < best:
            best = candidate
    if best is None:
        raise SizingError(f"no split of the ladder reaches HD9 of {aim_dbc:g} dBc at the low-RC corner")
    return {"drop_per_vpp": best[0], "ratio": best[1], "tau1": best[2], "tau2": best[3]}


def build_filter(kit_table, allocation, targets, progress_line=progress):
    table = kit_table["corner"]
    tt = table["tt"]

    # Size C1 for the ratio
    c2_fixed = (LOAD_PF + C2_EXTRACTED_PF) * 1e-12
    lowest = min(CORNERS, key=lambda name: table[name]["capacitor"]["ff_per_um2"])
    needed = (c2_fixed / targets.section_ratio - C1_EXTRACTED_PF * 1e-12) / 2
    c1d = capacitor_for(needed, table[lowest])
    c1 = 2 * c1d.farad(tt) + C1_EXTRACTED_PF * 1e-12
    progress_line(f"C1d {c1d.count} x {c1d.side:g} um square on the MIM: {c1d.farad(tt) * 1e12:.3f} pF at tt, "
                  f"C1 {c1 * 1e12:.3f} pF and C2 {c2_fixed * 1e12:.3f} pF in the half circuit")

    # Shape the time constants
    scales = {}
    for name in CORNERS:
        corner = table[name]
        resistance = corner["resistor"]["ohm_per_square"] / tt["resistor"]["ohm_per_square"]
        capacitance1 = (2 * c1d.farad(corner) + C1_EXTRACTED_PF * 1e-12) / c1
        scales[name] = (resistance, capacitance1, 1.0)
    aim = targets.hd9_dbc - HD9_MARGIN_DB
    shape = shape_ladder(c1, c2_fixed, scales, allocation, aim)
    progress_line(f"ladder: R2 C2 / R1 C1 = {shape['ratio']:.3f}, R1 C1 {shape['tau1'] * 1e9:.1f} ns, "
                  f"R2 C2 {shape['tau2'] * 1e9:.1f} ns for HD9 of {aim:g} dBc at the low-RC corner")

    # Draw at the table's width
    # Only the width the corner table measured has a known end resistance at each corner.
    width = kit_table["run"]["resistor_width_um"]
    r1 = resistor_for(shape["tau1"] / c1, width, tt)
    r2 = resistor_for(shape["tau2"] / c2_fixed, width, tt)
    empty = Capacitor(0.0, 0)
    return Filter(r1=r1, r2=r2, c1d=c1d, c1s=empty, c2d=empty, c2s=empty), shape


# Bias the unit sources

@dataclasses.dataclass
class Bias:
    width: float
    units: int
    resistor: Resistor
    currents: dict
    vgs: dict
    unit_currents: dict
    amplitudes: dict
    amplitude_margin_db: float = 0.0
    headroom_v: float = 0.0
    loop: dict = None
    switch: tuple = None

    @property
    def loop_margin_v(self):
        return min(self.loop.values())

    @property
    def ratio(self):
        return 1 / self.units


def solve_bias(run, table, width, resistor):
    # Solve I = VGS(I) / R
    found = {}
    currents = np.array(run["bias_currents_ua"]) * 1e-6
    for name in CORNERS:
        corner = table[name]
        ohm = resistor.ohm(corner)

        def excess(current):
            return bias_vgs(run, corner, width, current) / ohm - current

        if excess(currents[0]) * excess(currents[-1]) > 0:
            return None
        found[name] = brentq(excess, currents[0], currents[-1], xtol=1e-15)
    return found


def bias_candidate(kit_table, output_filter, allocation, width, units, amplitude_window):
    run, table = kit_table["run"], kit_table["corner"]
    per_ampere = {name: amplitude_per_ampere(output_filter.ladder(table[name]), allocation) for name in CORNERS}
    low, high = amplitude_window
    centre = math.sqrt(low * high)

    # Centre the amplitude window
    unit_current = centre / per_ampere["tt"]
    for _ in range(8):
        bias_current = units * unit_current
        vgs = bias_vgs(run, table["tt"], width, bias_current)
        if vgs is None:
            return None
        resistor = resistor_for(vgs / bias_current, run["resistor_width_um"], table["tt"])
        currents = solve_bias(run, table, width, resistor)
        if currents is None:
            return None
        amplitudes = {name: per_ampere[name] * currents[name] / units for name in SPEC_CORNERS}
        shift = centre / math.sqrt(min(amplitudes.values()) * max(amplitudes.values()))
        unit_current *= shift
        if abs(shift - 1) < 1e-7:
            break

    # Keep the drawn resistor's currents
    amplitudes = {name: per_ampere[name] * currents[name] / units for name in CORNERS}
    margin = min(20 * math.log10(min(amplitudes[name] for name in SPEC_CORNERS) / low),
                 20 * math.log10(high / max(amplitudes[name] for name in SPEC_CORNERS)))
    return Bias(width=width, units=units, resistor=resistor, currents=currents,
                vgs={name: bias_vgs(run, table[name], width, currents[name]) for name in CORNERS},
                unit_currents={name: currents[name] / units for name in CORNERS}, amplitudes=amplitudes,
                amplitude_margin_db=margin)


def bias_score(bias):
    # Rank headroom, then amplitude
    # Among biases with headroom the widest amplitude margin wins, below it the most headroom.
    headroom = min(bias.headroom_v, bias.loop_margin_v)
    if headroom >= HEADROOM_MARGIN_V:
        return (0, -round(bias.amplitude_margin_db, 2), round(bias.currents["tt"] * 1e9), bias.width, bias.units)
    return (1, -round(headroom, 4), round(bias.currents["tt"] * 1e9), bias.width, bias.units)


def loop_margins(kit_table, laws, bias):
    # The loop stacks the bias VGS, a follower VGS and a saturated PMOS under the supply.
    found = {}
    for name in CORNERS:
        follower = float(laws[name].vgs(FOLLOWER_WIDTH_UM, BIAS_LENGTH_UM, bias.currents[name]))
        found[name] = kit_table["corner"][name]["vdd"] - bias.vgs[name] - follower - PMOS_SATURATION_V
    return found


def pick_bias(candidates):
    candidates = [candidate for candidate in candidates if candidate is not None]
    if not candidates:
        raise SizingError("no bias device of the corner table keeps its current inside the table at every corner")
    return min(candidates, key=bias_score)


def choose_bias(kit_table, output_filter, allocation, amplitude_window, laws, curves):
    candidates = []
    for width in kit_table["run"]["bias_widths_um"]:
        for units in MIRROR_UNITS:
            bias = bias_candidate(kit_table, output_filter, allocation, width, units, amplitude_window)
            if bias is None:
                continue

            # Find its best switch
            options = {switch: switch_headroom(output_filter, allocation, bias.unit_currents, kit_table, laws, curves,
                                               switch) for switch in SWITCH_CANDIDATES}
            bias.switch = pick_switch(options)
            bias.headroom_v = worst_margin(options[bias.switch])
            bias.loop = loop_margins(kit_table, laws, bias)
            candidates.append(bias)
    return pick_bias(candidates)


# Screen the mismatch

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
    def __init__(self, allocation, ladders, edge_sigmas_ps, targets):
        self.allocation, self.ladders, self.targets = allocation, ladders, targets
        self.draws = []
        for edge_sigma in edge_sigmas_ps:
            errors = yield_model.draw_errors(allocation, SAMPLES, SEED, 1.0, edge_sigma, 0.0)
            self.draws.append((errors.mv_pct, square_sets(errors, len(allocation))))

    def failures(self, unit_sigma):
        found = []
        for mv_pct, squares in self.draws:
            found += mismatch_failures(screen(self.allocation, self.ladders, unit_sigma * mv_pct, squares),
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


def tolerated_edge_sigma(allocation, ladders, unit_sigma, budget_ps, targets):
    # Bisect upwards from the budget
    def fails(edge_sigma):
        errors = yield_model.draw_errors(allocation, SAMPLES, SEED, unit_sigma, edge_sigma, 0.0)
        return bool(mismatch_failures(screen(allocation, ladders, errors.mv_pct,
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


# Size the unit source

@dataclasses.dataclass
class Unit:
    width: float
    length: float
    gm_over_i: float
    sigma_pct: float
    area: float


def adder_size(allocation, unit_width, unit_length, switch_width, geometry):
    # Follow the layout's pitches
    rows, columns = placement.array_shape(sum(allocation))
    rows, columns = rows + 2 * DUMMY_RING, columns + 2 * DUMMY_RING
    pitch_x = np.maximum(unit_length + 1.0, 5.0)
    pitch_y = unit_width + 1.6
    width = (columns - 1) * pitch_x + unit_length + geometry["width_extra"] + 3.6
    switch_y = -6.3 - switch_width - geometry["height_extra"]
    height = (rows - 1) * pitch_y + unit_width + 1.2 - (switch_y - 2.6) + 1.6
    return width, height


def unit_score(unit):
    return (round(unit.area, 3), round(unit.sigma_pct, 6), unit.length, unit.width)


def pick_unit(candidates):
    if not candidates:
        raise SizingError("no unit source candidate to pick from")
    return min(candidates, key=unit_score)


def choose_unit(kit, law, allocation, unit_current, bench, sigma_limit, switch_width, geometry):
    # Follow yield_model.unit_sigma_pct
    lengths, widths = np.meshgrid(UNIT_LENGTHS, UNIT_WIDTHS, indexing="ij")
    gm_over_i = law.gm_over_i(widths, lengths, unit_current)
    root_area = np.sqrt(widths * lengths)
    sigma = 100 * np.hypot(gm_over_i * kit["nmos"]["a_vt_mv_um"] * 1e-3,
                           kit["nmos"]["a_beta_pct_um"] * 1e-2) / root_area / math.sqrt(2)
    width, height = adder_size(allocation, widths, lengths, switch_width, geometry)
    fitting = np.nonzero(sigma.ravel() <= sigma_limit)[0]
    fitting = fitting[np.argsort((width * height).ravel()[fitting], kind="stable")]

    # Confirm on the draws themselves
    # A percentile of fixed draws need not grow steadily with sigma.
    for start in range(0, len(fitting), UNIT_CHUNK):
        found = [Unit(float(widths.flat[index]), float(lengths.flat[index]), float(gm_over_i.flat[index]),
                      float(sigma.flat[index]), float(width.flat[index] * height.flat[index]))
                 for index in fitting[start:start + UNIT_CHUNK]]
        while found:
            best = pick_unit(found)
            best.sigma_pct = yield_model.unit_sigma_pct(kit, best.width, best.length, best.gm_over_i)
            if not bench.failures(best.sigma_pct):
                return best
            found.remove(best)
    return None


# Time the retiming flop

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


# Simulate the switches

def switch_deck(kit, cards, label, corner, candidates, supply):
    lines = [f"* cinch-tone size {kit['name']} switch candidates, {label}, {corner['temp']:g} C, VDD {supply:g} V"]
    lines += cards + [f".temp {corner['temp']:g}", f"vg dd 0 {supply:g}", "vs s 0 0"]

    # Pair both bulk ties
    index = 0
    for width, length in candidates:
        for bulk in ("0", "s"):
            lines.append(f"vd{index} dd d{index} 0")
            lines.append(f"x{index} d{index} dd s {bulk} {kit['nmos']} w={pelgrom.spice_size(kit, width)} "
                         f"l={pelgrom.spice_size(kit, length)}")
            index += 1
    saved = [f"i(vd{number})" for number in range(index)]
    return "\n".join(lines + corners.control_lines(saved, f"dc vs 0 {supply - 0.05:g} {SOURCE_STEP_V:g}")) + "\n"


@dataclasses.dataclass
class Curve:
    # Hold ln I against source
    sweep: np.ndarray
    log_current: np.ndarray

    def __post_init__(self):
        self.order = np.argsort(self.log_current)
        self.slope = np.gradient(self.log_current, self.sweep)

    def at_current(self, target):
        level = math.log(target)
        if not self.log_current[-1] < level < self.log_current[0]:
            return None, None
        voltage = float(np.interp(level, self.log_current[self.order], self.sweep[self.order]))
        return voltage, -float(np.interp(voltage, self.sweep, self.slope))


@dataclasses.dataclass
class SwitchCurves:
    # Hold swept switch curves
    sweeps: dict
    candidates: list
    folders: dict

    def __post_init__(self):
        self.curves = {}
        for name, (sweep, currents) in self.sweeps.items():
            for index, switch in enumerate(self.candidates):
                for column, bulk in ((2 * index, "ground"), (2 * index + 1, "source")):
                    self.curves[(name, switch, bulk)] = Curve(sweep, np.log(np.maximum(currents[:, column], 1e-30)))

    def point(self, name, switch, current):
        # Take gm/I without body effect
        # The source voltage needs the body effect, the saturation estimate must leave it out.
        source, _ = self.curves[(name, switch, "ground")].at_current(current)
        _, gm_over_i = self.curves[(name, switch, "source")].at_current(current)
        if source is None or gm_over_i is None:
            raise SizingError(f"switch W {switch[0]:g} um L {switch[1]:g} um at {name} does not carry "
                              f"{current * 1e6:.3f} uA inside the sweep of {self.folders[name]}")
        return source, gm_over_i


def simulate_switches(kit_name, kit_table, work, candidates=None):
    candidates = list(candidates or SWITCH_CANDIDATES)
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH; the switch operating points cannot be simulated")
    try:
        kit = corners.kit_setup(kit_name)
        specified = corners.read_corners_of_specification(kit)
    except (corners.CornersError, pelgrom.PelgromError) as error:
        raise SizingError(str(error)) from None

    # Write one deck a corner
    jobs = {}
    for name in CORNERS:
        cards, label = corners.model_cards(kit, specified[name])
        text = switch_deck(kit, cards, label, specified[name], candidates, kit_table["corner"][name]["vdd"])
        jobs[name] = pelgrom.deck_job(kit, pathlib.Path(work) / f"{name}_switch", text, len(candidates), None, True)

    # Run one thread a folder
    results = {}
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(len(jobs), os.cpu_count() or 1)))
    try:
        futures = {pool.submit(pelgrom.run_deck, job): name for name, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    except pelgrom.PelgromError as error:
        raise SizingError(str(error)) from None
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # Refuse logged errors
    for name, job in jobs.items():
        log = pathlib.Path(job["folder"]) / "ngspice.log"
        errors = [line for line in log.read_text(errors="replace").splitlines() if line.lstrip().startswith("Error")]
        if errors:
            raise SizingError(f"ngspice reported {errors[0].strip()!r} in {job['folder']}")
    return SwitchCurves(results, candidates, {name: job["folder"] for name, job in jobs.items()})


def switch_headroom(output_filter, allocation, unit_currents, kit_table, laws, curves, switch, unit=None):
    # The supply cancels from the switch margin, VGS - Vdsat - drop, so every corner counts.
    found = {}
    for name in CORNERS:
        corner = kit_table["corner"][name]
        current = unit_currents[name]
        node = corner["vdd"] - current * drop_per_ampere(output_filter, name, corner, tuple(allocation))
        source, gm_over_i = curves.point(name, switch, max(allocation) * current)
        saturation = max(2 / gm_over_i, 4 * laws[name].thermal)
        entry = {"node": node, "source": source, "switch_saturation": saturation,
                 "switch_margin": node - source - saturation}
        if unit is not None:
            entry["unit_saturation"] = float(laws[name].saturation_v(unit.width, unit.length, current))
            entry["unit_margin"] = source - entry["unit_saturation"]
        found[name] = entry
    return found


def worst_margin(headroom):
    return min(min(values["switch_margin"], values.get("unit_margin", math.inf)) for values in headroom.values())


def switch_score(candidate, headroom):
    return (-round(worst_margin(headroom), 4), candidate[1], candidate[0])


def pick_switch(options):
    # Prefer 2/0.5 with margin
    if PREFERRED_SWITCH in options and worst_margin(options[PREFERRED_SWITCH]) >= HEADROOM_MARGIN_V:
        return PREFERRED_SWITCH
    return min(options, key=lambda candidate: switch_score(candidate, options[candidate]))


# Estimate the area

def area_parts(kit_facts, allocation, unit, switch, output_filter, bias):
    adder = adder_size(allocation, unit.width, unit.length, switch[0], kit_facts["geometry"])
    nmos, pmos = kit_facts["nmos_min"], kit_facts["pmos_min"]
    transistor = ((nmos[0] + DEVICE_PAD_UM) * (nmos[1] + DEVICE_PAD_UM)
                  + (pmos[0] + DEVICE_PAD_UM) * (pmos[1] + DEVICE_PAD_UM)) / 2
    bias_devices = BIAS_TRANSISTORS * (bias.width + DEVICE_PAD_UM) * (BIAS_LENGTH_UM + DEVICE_PAD_UM)
    bias_devices += bias.units * (unit.width + DEVICE_PAD_UM) * (unit.length + DEVICE_PAD_UM)
    parts = {
        "steering adder": adder[0] * adder[1],
        "load resistors R1": 2 * output_filter.r1.area(),
        "series resistors R2": 2 * output_filter.r2.area(),
        "capacitors C1d": output_filter.c1d.area(),
        "bias resistor": bias.resistor.area(),
        "bias devices": bias_devices,
        "counter, flops, drivers": DIGITAL_TRANSISTORS * transistor,
    }
    parts["routing"] = (ROUTING_FACTOR - 1) * sum(parts.values())
    return parts


# Size the whole design

@dataclasses.dataclass
class Design:
    kit_name: str
    allocation: tuple
    targets: Targets
    output_filter: Filter = None
    shape: dict = None
    bias: Bias = None
    unit: Unit = None
    sigma_limit: float = 0.0
    switch: tuple = None
    edge_sigma_ps: float = 0.0
    edge_relative: float = 0.0
    tolerated_ps: float = 0.0
    load_sigma_pct: float = 0.0
    corners: dict = None
    yield_result: object = None
    screen: Screen = None
    area: dict = None
    headroom: dict = None
    failures: list = None


def corner_figures(sized, kit_table):
    table = kit_table["corner"]
    figures = {}
    for name in CORNERS:
        corner = table[name]
        ladder = sized.output_filter.ladder(corner)
        unit_current = sized.bias.unit_currents[name]
        total = sum(sized.allocation) * unit_current
        supply = total + BIAS_BRANCHES * sized.bias.currents[name] + SWITCHED_PF * 1e-12 * corner["vdd"] * CLOCK
        figures[name] = {"vdd": corner["vdd"], "temp": corner["temp"], "ladder": ladder,
                         "result": spectrum.predict(sized.allocation, unit_current, ladder),
                         "unit_current": unit_current, "total": total, "supply": supply}
    return figures


def judge(sized, targets, amplitude_window):
    # Collect missed targets
    failures = list(judge_ladder({name: values["ladder"] for name, values in sized.corners.items()},
                                 sized.allocation, targets))
    low, high = amplitude_window
    amplitudes = {name: values["result"].amplitude_vpp for name, values in sized.corners.items()}
    for name in SPEC_CORNERS:
        if not low < amplitudes[name] < high:
            failures.append(Failure("amplitude", f"the amplitude at {name} is {amplitudes[name]:.4f} Vpp, outside "
                                                 f"{low:g} to {high:g} Vpp"))
        spread = abs(20 * math.log10(amplitudes[name] / amplitudes["tt"]))
        if not spread <= targets.spread_db:
            failures.append(Failure("amplitude_spread", f"the amplitude at {name} lies {spread:.2f} dB from tt, "
                                                        f"beyond {targets.spread_db:g} dB"))
    supply = sized.corners["ff_cold"]["supply"] * 1e3
    if not supply <= targets.supply_ma:
        failures.append(Failure("supply", f"the supply current at ff_cold is {supply:.3f} mA, above "
                                          f"{targets.supply_ma:g} mA"))
    if not sized.load_sigma_pct <= targets.load_sigma_pct:
        failures.append(Failure("load_mismatch", f"sigma(dR/R) of the loads is {sized.load_sigma_pct:.3f}%, above "
                                                 f"{targets.load_sigma_pct:g}%"))
    failures += judge_headroom(sized.headroom)
    for name, margin in sized.bias.loop.items():
        if not margin >= HEADROOM_MARGIN_V:
            failures.append(Failure("bias_headroom", f"the bias loop at {name} leaves {margin:.3f} V, less than "
                                                     f"{HEADROOM_MARGIN_V:g} V"))
    area = sum(sized.area.values()) * 1e-6
    if not area <= targets.area_mm2:
        failures.append(Failure("area", f"the area estimate is {area:.4f} mm2, above the limit of "
                                        f"{targets.area_mm2:g} mm2"))
    return failures


def judge_headroom(headroom):
    failures = []
    for name, values in headroom.items():
        if not values["switch_margin"] >= HEADROOM_MARGIN_V:
            failures.append(Failure("switch_headroom", f"the switch at {name} stays {values['switch_margin']:.3f} V "
                                                       f"past the edge of saturation, less than "
                                                       f"{HEADROOM_MARGIN_V:g} V"))
        if not values["unit_margin"] >= HEADROOM_MARGIN_V:
            failures.append(Failure("unit_headroom", f"the unit source at {name} stays {values['unit_margin']:.3f} V "
                                                     f"past the edge of saturation, less than {HEADROOM_MARGIN_V:g} V"))
    return failures


def size_allocation(kit_name, kit, kit_table, laws, curves, allocation, targets, amplitude_window):
    kit_facts = KITS[kit_name]
    table = kit_table["corner"]
    sized = Design(kit_name=kit_name, allocation=tuple(allocation), targets=targets)
    label = weights.label(allocation)

    # Shape the ladder
    sized.output_filter, sized.shape = build_filter(kit_table, allocation, targets)
    ladders = {name: sized.output_filter.ladder(table[name]) for name in CORNERS}
    judged = (ladders[low_rc_corner(ladders)], ladders[LOW_SUPPLY])

    # Budget the flop edges
    vdd_low = table[LOW_SUPPLY]["vdd"]
    sized.edge_sigma_ps, sized.edge_relative = edge_sigma_estimate(kit, kit_facts, laws[LOW_SUPPLY], vdd_low)
    budget = TIMING_MARGIN * sized.edge_sigma_ps

    # Find the allowed unit sigma
    bench = MismatchBench(allocation, judged, (sized.edge_sigma_ps, budget), targets)
    sized.sigma_limit, failures = required_unit_sigma(bench)
    if failures:
        sized.failures = failures
        return sized
    progress(f"{label}: the mismatch targets allow a unit sigma(dI/I) of {sized.sigma_limit:.3f}% "
             f"with flop edges of {budget:.2f} ps ({TIMING_MARGIN:g} times the smallest flop's estimate)")

    # Choose the bias
    sized.bias = choose_bias(kit_table, sized.output_filter, allocation, amplitude_window, laws, curves)
    bias = sized.bias
    progress(f"{label}: bias NMOS W {bias.width:g} um L {BIAS_LENGTH_UM:g} um at {bias.currents['tt'] * 1e6:.3f} uA, "
             f"R_bias {bias.resistor.ohm(table['tt']):.0f} ohm, mirror 1:{bias.units}, unit current "
             f"{bias.unit_currents['tt'] * 1e6:.4f} uA at tt, {bias.amplitude_margin_db:.2f} dB inside the "
             f"amplitude limits, switch margin {bias.headroom_v:.3f} V")

    # Size the unit source
    sized.unit = choose_unit(kit, laws["tt"], allocation, bias.unit_currents["tt"], bench, sized.sigma_limit,
                               bias.switch[0], kit_facts["geometry"])
    if sized.unit is None:
        sized.failures = [Failure("mismatch", f"no unit source up to W {UNIT_WIDTHS[-1]:g} um L "
                                                f"{UNIT_LENGTHS[-1]:g} um reaches sigma(dI/I) "
                                                f"{sized.sigma_limit:.3f}%")]
        return sized
    unit = sized.unit
    progress(f"{label}: unit W {unit.width:g} um L {unit.length:g} um, gm/I {unit.gm_over_i:.2f} 1/V, "
             f"sigma(dI/I) {unit.sigma_pct:.3f}%")

    # Compare with tolerated timing
    sized.tolerated_ps = tolerated_edge_sigma(allocation, judged, unit.sigma_pct, budget, targets)
    if sized.tolerated_ps is None:
        sized.failures = [Failure("mismatch", f"the unit of sigma {unit.sigma_pct:.3f}% misses the mismatch targets "
                                                f"with flop edges of {budget:.2f} ps")]
        return sized
    progress(f"{label}: flop edges {sized.edge_sigma_ps:.2f} ps against {sized.tolerated_ps:.1f} ps tolerated")

    # Choose the switch
    options = {switch: switch_headroom(sized.output_filter, allocation, bias.unit_currents, kit_table, laws, curves,
                                       switch, unit) for switch in SWITCH_CANDIDATES}
    sized.switch = pick_switch(options)
    sized.headroom = options[sized.switch]

    # Predict corners and area
    sized.corners = corner_figures(sized, kit_table)
    sized.load_sigma_pct = yield_model.load_sigma_pct(kit, sized.output_filter.r1.width, sized.output_filter.r1.length)
    sized.area = area_parts(kit_facts, allocation, unit, sized.switch, sized.output_filter, bias)
    sized.failures = judge(sized, targets, amplitude_window)
    if sized.failures:
        return sized

    # Confirm with the yield model
    ladder_low = sized.corners[LOW_SUPPLY]["ladder"]
    sized.yield_result = yield_model.monte_carlo(list(allocation), sized.corners[LOW_SUPPLY]["unit_current"],
                                                   ladder_low, unit.sigma_pct, sized.edge_sigma_ps,
                                                   sized.load_sigma_pct, SAMPLES, SEED, targets.thd_max_db,
                                                   targets.sfdr_min_dbc)
    errors = sized.yield_result.errors
    sized.screen = screen(allocation, judged, errors.mv_pct, square_sets(errors, len(allocation)))
    difference = float(np.max(np.abs(sized.screen.thd_db() - sized.yield_result.thd_db)))
    if difference > 1e-6:
        raise SizingError(f"the screening and the yield model differ by {difference:.3g} dB in THD")
    sized.failures = mismatch_failures(sized.screen, targets)
    if not sized.failures:
        progress(f"{label}: yield confirmed by the yield model on {SAMPLES} samples, seed {SEED}")
    return sized


# Read the inputs

def read_specification(kit_name):
    path = ROOT / "signoff" / f"tonegen_{kit_name}.limits.toml"
    table = design.read_toml(path, "specification", SizingError)
    rows = {row.get("name"): row for row in table.get("spec", [])}
    try:
        specification = {"thd_max_db": float(rows["thd"]["max"]),
                         "amplitude": (float(rows["amplitude"]["min"]), float(rows["amplitude"]["max"])),
                         "supply_max_ma": float(rows["supply_current"]["max"]),
                         "area_max_um2": float(rows["area"]["max"]),
                         "yield_min": float(rows["sfdr_yield"]["min"]),
                         "yield_sfdr_dbc": float(rows["sfdr_yield"]["at"]["sfdr_min_dbc"]),
                         "yield_vdd": float(rows["sfdr_yield"]["at"]["vdd"])}
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"{path} lacks one of the rows thd, amplitude, supply_current, area, sfdr_yield") from None
    return specification


def load_inputs(kit_name):
    if kit_name not in KITS:
        raise SizingError(f"unknown kit {kit_name!r}; the kits are {', '.join(KITS)}")
    try:
        kit = yield_model.read_kit(kit_name)
        kit_table = corners.load(kit_name)
    except (yield_model.YieldError, corners.CornersError) as error:
        raise SizingError(str(error)) from None

    # Fit laws and bias rows
    laws = {name: fit_law(kit_table["run"], kit_table["corner"][name]) for name in CORNERS}
    for name in CORNERS:
        kit_table["corner"][name]["bias"]["rows"] = fit_rows(kit_table["run"], kit_table["corner"][name])
    worst = max(law.worst_mv for law in laws.values())
    if worst > 15.0:
        raise SizingError(f"the device law misses the corner table by {worst:.1f} mV")
    return kit, kit_table, laws


def fibonacci_splits():
    solved = weights.solve(10, [3, 5, 7])
    return [weights.allocate(solved, units).groups for units in FIBONACCI_UNITS]


def binding_failure(tried):
    # Take the closest split
    ranked = sorted(tried, key=lambda entry: (len(entry.failures), sum(entry.allocation)))
    return ranked[0]


def size(kit_name, targets=None, work=None):
    targets = targets or Targets()
    kit, kit_table, laws = load_inputs(kit_name)
    specification = read_specification(kit_name)
    window = specification["amplitude"]
    progress(f"{KITS[kit_name]['title']}: corner table and Pelgrom fit read; the device law fits VGS within "
             f"{max(law.worst_mv for law in laws.values()):.1f} mV")

    # Simulate switches once
    work = pathlib.Path(work) if work else ROOT / "build" / "sizing" / kit_name
    curves = simulate_switches(kit_name, kit_table, work)
    progress(f"{len(curves.candidates)} switch sizes simulated at {len(CORNERS)} corners in {work}")

    # Try splits from the smallest
    tried = []
    for allocation in fibonacci_splits():
        progress(f"trying {weights.label(allocation)} ({sum(allocation)} units)")
        found = size_allocation(kit_name, kit, kit_table, laws, curves, allocation, targets, window)
        if not found.failures:
            return found, kit_table, specification
        progress(f"{weights.label(allocation)} misses: {found.failures[0].text}")
        tried.append(found)
    closest = binding_failure(tried)
    first = closest.failures[0]
    raise SizingError(f"no Fibonacci split meets the design targets; the binding constraint is {first.target}: "
                      f"{first.text} (split {weights.label(closest.allocation)})")


# Print the report

def print_table(header, rows):
    pelgrom.print_table(header, rows)


def report(sized, kit_table, specification, targets):
    table = kit_table["corner"]
    output_filter, bias, unit = sized.output_filter, sized.bias, sized.unit
    tt = table["tt"]

    # Print the sizes
    progress("sizes")
    rows = [["allocation", weights.label(sized.allocation), f"{sum(sized.allocation)} units"],
            ["unit source", f"W {unit.width:g} um L {unit.length:g} um nf {UNIT_NF}",
             f"{bias.unit_currents['tt'] * 1e6:.4f} uA at tt, gm/I {unit.gm_over_i:.2f} 1/V, "
             f"sigma(dI/I) {unit.sigma_pct:.3f}% (limit {sized.sigma_limit:.3f}%)"],
            ["switch", f"W {sized.switch[0]:g} um L {sized.switch[1]:g} um", ""],
            ["bias NMOS", f"W {bias.width:g} um L {BIAS_LENGTH_UM:g} um",
             f"{bias.currents['tt'] * 1e6:.3f} uA at tt ({bias.currents['tt'] / bias.width * 1e6:.2f} uA/um, "
             f"crossover {crossover_text(kit_table['run'], table, bias.width)}), VGS {bias.vgs['tt']:.3f} V, "
             f"mirror ratio 1/{bias.units}"],
            ["bias follower", f"W {FOLLOWER_WIDTH_UM:g} um L {BIAS_LENGTH_UM:g} um", "in the loop above the bias NMOS"],
            ["R_bias", f"{bias.resistor.ohm(tt):.0f} ohm", resistor_text(bias.resistor)],
            ["R1", f"{output_filter.r1.ohm(tt):.1f} ohm",
             resistor_text(output_filter.r1) + f", sigma(dR/R) {sized.load_sigma_pct:.3f}%"],
            ["R2", f"{output_filter.r2.ohm(tt):.0f} ohm", resistor_text(output_filter.r2)],
            ["C1d", f"{output_filter.c1d.farad(tt) * 1e12:.3f} pF", capacitor_text(output_filter.c1d)],
            ["C1s, C2s, C2d", " / ".join(f"{part.farad(tt) * 1e12:g}" for part in
                                         (output_filter.c1s, output_filter.c2s, output_filter.c2d)) + " pF",
             f"the {LOAD_PF:g} pF load forms C2"],
            ["extracted allowance", f"C1 {C1_EXTRACTED_PF:g} pF, C2 {C2_EXTRACTED_PF:g} pF", ""],
            ["flop", flop_text(sized),
             f"edge sigma {sized.edge_sigma_ps:.2f} ps from {TIMING_STAGES} stages of "
             f"{kit_facts_of(sized)['stage_delay_ps']:g} ps at sigma(dI/I) {100 * sized.edge_relative:.2f}%, "
             f"tolerated {sized.tolerated_ps:.1f} ps"]]
    print_table(["part", "size", "note"], rows)

    # Print corners beside limits
    progress("corners")
    rows = []
    for name in CORNERS:
        values = sized.corners[name]
        result = values["result"]
        rows.append([name, f"{values['vdd']:g}", f"{values['temp']:g}", f"{result.hd(9):.2f}", f"{result.thd_db:.2f}",
                     f"{result.amplitude_vpp:.4f}", f"{values['supply'] * 1e3:.4f}"])
    low_corner = low_rc_corner({name: values["ladder"] for name, values in sized.corners.items()})
    rows.append(["target", "", "", f"<= {targets.hd9_dbc:g} at {low_corner}", "",
                 f"+/-{targets.spread_db:g} dB of tt", f"<= {targets.supply_ma:g} at ff_cold"])
    low, high = specification["amplitude"]
    rows.append(["specification", "", "", "", f"<= {specification['thd_max_db']:g}", f"{low:g} to {high:g}",
                 f"<= {specification['supply_max_ma']:g}"])
    print_table(["corner", "vdd V", "temp C", "HD9 dBc", "THD dB", "amplitude Vpp", "supply mA"], rows)

    # Print the headroom
    progress("headroom")
    rows = [[name, f"{values['node']:.3f}", f"{values['source']:.3f}", f"{values['switch_saturation']:.3f}",
             f"{values['switch_margin']:.3f}", f"{values['unit_saturation']:.3f}", f"{values['unit_margin']:.3f}"]
            for name, values in sized.headroom.items()]
    for row, name in zip(rows, sized.headroom):
        row.append(f"{bias.loop[name]:.3f}")
    print_table(["corner", "lowest load node V", "switch source V", "switch Vdsat V", "switch margin V",
                 "unit Vdsat V", "unit margin V", "bias loop margin V"], rows)

    # Print the yield
    progress(f"yield at {LOW_SUPPLY}, VDD {specification['yield_vdd']:g} V, {SAMPLES} samples, seed {SEED}")
    result = sized.yield_result
    shares = result.shares()
    specification_share = result.shares(sfdr_min_dbc=specification["yield_sfdr_dbc"])["sfdr"]
    rows = [[f"THD <= {targets.thd_max_db:g} dB and SFDR >= {targets.sfdr_min_dbc:g} dBc",
             f"{shares['both'].passed}/{shares['both'].samples}", f"{100 * shares['both'].share:.2f}",
             f"{100 * shares['both'].low:.2f} to {100 * shares['both'].high:.2f}", f">= {100 * targets.yield_share:g}"],
            [f"SFDR >= {specification['yield_sfdr_dbc']:g} dBc",
             f"{specification_share.passed}/{specification_share.samples}", f"{100 * specification_share.share:.2f}",
             f"{100 * specification_share.low:.2f} to {100 * specification_share.high:.2f}",
             f">= {100 * specification['yield_min']:g} (specification)"]]
    print_table(["criterion", "passed", "yield %", f"{100 * LEVEL:g}% interval %", "limit %"], rows)
    rows = [[f"HD{n}", f"{sized.screen.percentile(n):.2f}", f"{float(np.percentile(result.hd(n), PERCENTILE)):.2f}",
             f"<= {targets.mismatch_dbc if n % 2 else targets.even_dbc:g}"] for n in range(2, 9)]
    low_corner = low_rc_corner({name: values["ladder"] for name, values in sized.corners.items()})
    print_table(["harmonic", f"{low_corner}, {PERCENTILE}% of samples, dBc",
                 f"{LOW_SUPPLY}, {PERCENTILE}% of samples, dBc", "target"], rows)

    # Print the area
    progress("area")
    rows = [[name, f"{value:.0f}"] for name, value in sized.area.items()]
    total = sum(sized.area.values())
    rows.append(["total", f"{total:.0f}"])
    rows.append(["target", f"<= {targets.area_mm2 * 1e6:.0f}"])
    rows.append(["specification", f"<= {specification['area_max_um2']:.0f}"])
    print_table(["part", "um2"], rows)


def resistor_text(resistor):
    return (f"W {resistor.width:g} um, {resistor.segments} x {resistor.segment:g} um "
            f"({resistor.length:.2f} um)")


def capacitor_text(capacitor):
    return f"{capacitor.count} x {capacitor.side:g} x {capacitor.side:g} um"


def kit_facts_of(sized):
    return KITS[sized.kit_name]


def flop_sizes(sized):
    return kit_facts_of(sized)["nmos_min"], kit_facts_of(sized)["pmos_min"]


def flop_text(sized):
    nmos, pmos = flop_sizes(sized)
    return f"NMOS {nmos[0]:g}/{nmos[1]:g} um, PMOS {pmos[0]:g}/{pmos[1]:g} um"


# Write the design file

def number(value, digits=6):
    return f"{value:.{digits}g}"


def design_text(sized, kit_table, command, specification, targets):
    table = kit_table["corner"]
    tt = table["tt"]
    output_filter, bias, unit = sized.output_filter, sized.bias, sized.unit
    nmos, pmos = flop_sizes(sized)
    result = sized.yield_result
    shares = result.shares()
    specification_share = result.shares(sfdr_min_dbc=specification["yield_sfdr_dbc"])["sfdr"]
    low_corner = low_rc_corner({name: values["ladder"] for name, values in sized.corners.items()})
    lines = [f"# Written by {command}", f'kit = "{KITS[sized.kit_name]["design_kit"]}"', "",
             "[run]", f'command = "{command}"', f'corners = "{kit_table["run"]["command"]}"',
             f"samples = {SAMPLES}", f"seed = {SEED}",
             f"hd9_target_dbc = {number(targets.hd9_dbc)}", f"area_target_mm2 = {number(targets.area_mm2)}",
             "", "[adder]",
             f"allocation = [{', '.join(str(count) for count in sized.allocation)}]",
             f"unit_w_um = {unit.width:g}", f"unit_l_um = {unit.length:g}", f"unit_nf = {UNIT_NF}",
             f"unit_current_ua = {number(bias.unit_currents['tt'] * 1e6)}",
             f"unit_gm_over_i_per_v = {number(unit.gm_over_i, 4)}",
             f"unit_sigma_pct = {number(unit.sigma_pct, 4)}",
             f"unit_sigma_limit_pct = {number(sized.sigma_limit, 4)}",
             f"switch_w_um = {sized.switch[0]:g}", f"switch_l_um = {sized.switch[1]:g}",
             f"dummy_ring = {DUMMY_RING}",
             "", "[bias]",
             f"device_w_um = {bias.width:g}", f"device_l_um = {BIAS_LENGTH_UM:g}",
             f"current_ua = {number(bias.currents['tt'] * 1e6)}", f"vgs_v = {number(bias.vgs['tt'], 4)}",
             f"mirror_ratio = {number(bias.ratio)}", f"reference_units = {bias.units}",
             f'crossover = "{crossover_text(kit_table["run"], table, bias.width)}"',
             f"follower_w_um = {FOLLOWER_WIDTH_UM:g}", f"follower_l_um = {BIAS_LENGTH_UM:g}",
             f"r_bias_ohm = {number(bias.resistor.ohm(tt))}", f"r_bias_w_um = {bias.resistor.width:g}",
             f"r_bias_segment_l_um = {bias.resistor.segment:g}", f"r_bias_segments = {bias.resistor.segments}",
             "", "[filter]",
             f"r1_ohm = {number(output_filter.r1.ohm(tt))}", f"r2_ohm = {number(output_filter.r2.ohm(tt))}",
             f"c1s_pf = {number(output_filter.c1s.farad(tt) * 1e12)}",
             f"c1d_pf = {number(output_filter.c1d.farad(tt) * 1e12)}",
             f"c2s_pf = {number(output_filter.c2s.farad(tt) * 1e12)}",
             f"c2d_pf = {number(output_filter.c2d.farad(tt) * 1e12)}",
             f"cl_pf = {number(LOAD_PF)}", f"c1_extracted_pf = {number(C1_EXTRACTED_PF)}",
             f"c2_extracted_pf = {number(C2_EXTRACTED_PF)}",
             f"r1_w_um = {output_filter.r1.width:g}", f"r1_l_um = {number(output_filter.r1.length)}",
             f"r1_segment_l_um = {output_filter.r1.segment:g}", f"r1_segments = {output_filter.r1.segments}",
             f"r2_w_um = {output_filter.r2.width:g}", f"r2_l_um = {number(output_filter.r2.length)}",
             f"r2_segment_l_um = {output_filter.r2.segment:g}", f"r2_segments = {output_filter.r2.segments}",
             f"c1d_side_um = {output_filter.c1d.side:g}", f"c1d_count = {output_filter.c1d.count}",
             f"load_sigma_pct = {number(sized.load_sigma_pct, 4)}",
             "", "[flop]",
             f"nmos_w_um = {nmos[0]:g}", f"nmos_l_um = {nmos[1]:g}", f"pmos_w_um = {pmos[0]:g}",
             f"pmos_l_um = {pmos[1]:g}", f"edge_sigma_ps = {number(sized.edge_sigma_ps, 4)}",
             f"tolerated_edge_sigma_ps = {number(sized.tolerated_ps, 4)}",
             "", "[prediction]", f'low_rc_corner = "{low_corner}"',
             f"yield_share = {number(shares['both'].share, 4)}",
             f"yield_interval = [{number(shares['both'].low, 4)}, {number(shares['both'].high, 4)}]",
             f"spec_yield_share = {number(specification_share.share, 4)}",
             f"spec_yield_interval = [{number(specification_share.low, 4)}, {number(specification_share.high, 4)}]",
             f"area_um2 = {number(sum(sized.area.values()), 5)}"]
    for harmonic in (3, 5, 7):
        lines.append(f"hd{harmonic}_p{PERCENTILE}_dbc = {number(sized.screen.percentile(harmonic), 4)}")
    for name in CORNERS:
        values = sized.corners[name]
        headroom = sized.headroom[name]
        lines += ["", f"[prediction.{name}]", f"vdd = {values['vdd']:g}", f"temp = {values['temp']:g}",
                  f"hd9_dbc = {number(values['result'].hd(9), 4)}", f"thd_db = {number(values['result'].thd_db, 4)}",
                  f"amplitude_vpp = {number(values['result'].amplitude_vpp, 4)}",
                  f"supply_ma = {number(values['supply'] * 1e3, 4)}",
                  f"unit_current_ua = {number(values['unit_current'] * 1e6, 5)}",
                  f"bias_current_ua = {number(bias.currents[name] * 1e6, 5)}",
                  f"lowest_node_v = {number(headroom['node'], 4)}",
                  f"switch_margin_v = {number(headroom['switch_margin'], 3)}",
                  f"unit_margin_v = {number(headroom['unit_margin'], 3)}",
                  f"bias_loop_margin_v = {number(bias.loop[name], 3)}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cinch-tone size",
                                     description="size the unit sources, bias, retiming flops and RC ladder of the "
                                                 "tone generator against the design targets")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--area-mm2", type=float, default=AREA_TARGET_MM2,
                        help=f"area target in mm2 (default {AREA_TARGET_MM2:g})")
    parser.add_argument("--output", help="design file to write (default design/<kit>.toml)")
    parser.add_argument("--work", help="ngspice run folders (default build/sizing/<kit>)")
    args = parser.parse_args(argv)
    command = f"cinch-tone size --kit {args.kit}"
    if args.area_mm2 != AREA_TARGET_MM2:
        command += f" --area-mm2 {args.area_mm2:g}"
    started = time.monotonic()
    try:
        if not math.isfinite(args.area_mm2) or args.area_mm2 <= 0:
            raise SizingError(f"the area target {args.area_mm2!r} mm2 is not a positive number")
        targets = Targets(area_mm2=args.area_mm2)
        found, kit_table, specification = size(args.kit, targets, args.work)
        report(found, kit_table, specification, targets)

        # Write the design file
        output = pathlib.Path(args.output) if args.output else ROOT / "design" / f"{args.kit}.toml"
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(design_text(found, kit_table, command, specification, targets))
        progress(f"wrote {output}")
    except (SizingError, OSError) as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 1
    progress(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
