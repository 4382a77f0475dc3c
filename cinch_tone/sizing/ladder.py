# Output ladder parts and shape
import dataclasses
import functools
import math

import numpy as np
from scipy.optimize import brentq

from cinch_tone.kits.corners import CORNER_NAMES
from cinch_tone.model import spectrum
from cinch_tone.sizing.targets import HD9_MARGIN_DB, Failure, SizingError, progress

PERIOD = spectrum.PERIOD
HARMONICS = spectrum.HARMONICS

# Set ladder parts
LOAD_PF = 1.0
C1_EXTRACTED_PF = 0.25
C2_EXTRACTED_PF = 0.10
SEGMENT_MAX_UM = 50.0
CAPACITOR_SIDE_MAX_UM = 30.0
CAPACITOR_STEP_UM = 0.05
LENGTH_STEP_UM = 0.01
RATIO_GRID = np.geomspace(0.25, 4.0, 41)

# Set drawn allowances
RESISTOR_GAP_UM = 1.5
RESISTOR_HEADS_UM = 4.0
CAPACITOR_GAP_UM = 2.0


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

    def body(self, corner):
        # Take one segment's body capacitance, measured at the table's width
        values = corner["body"]
        return 1e-15 * (values["ff_per_um"] * self.segment + values["end_ff"])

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


@dataclasses.dataclass
class Filter:
    r1: Resistor
    r2: Resistor
    c1d: Capacitor
    c1s: Capacitor
    c2d: Capacitor
    c2s: Capacitor

    def ladder(self, corner, extracted=True):
        # Leave out the wiring allowances for the schematic, which has no wiring
        scale = 1e-12 if extracted else 0.0
        return spectrum.Ladder(r1=self.r1.ohm(corner), r2=self.r2.ohm(corner), c1s=self.c1s.farad(corner),
                               c1d=self.c1d.farad(corner), c2s=self.c2s.farad(corner), c2d=self.c2d.farad(corner),
                               cl=LOAD_PF * 1e-12, c1_extracted=C1_EXTRACTED_PF * scale,
                               c2_extracted=C2_EXTRACTED_PF * scale, r1_segments=self.r1.segments,
                               r2_segments=self.r2.segments, r1_body=self.r1.body(corner), r2_body=self.r2.body(corner))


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
    node = -ladder.internal(frequencies) * current
    times = np.arange(500) * PERIOD / 500
    phases = np.exp(2j * np.pi * np.outer(times, np.arange(1, HARMONICS + 1)) / PERIOD)
    difference = node[0].real + 2 * np.real(phases @ node[1:])
    return sum(counts) * unit_current * ladder.r1 / 2, difference


def node_drop(ladder, allocation, unit_current):
    common, difference = node_waveform(ladder, allocation, unit_current)
    return common + float(np.max(np.abs(difference))) / 2


@functools.lru_cache(maxsize=256)
def cached_drop(ladder_values, allocation):
    return node_drop(spectrum.Ladder(**dict(ladder_values)), allocation, 1.0)


def drop_per_ampere(output_filter, name, corner, allocation):
    # The drop is linear in the unit current, so one waveform a corner serves every bias.
    ladder = output_filter.ladder(corner)
    return cached_drop(tuple(sorted(dataclasses.asdict(ladder).items())), allocation)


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
    lowest = min(CORNER_NAMES, key=lambda name: table[name]["capacitor"]["ff_per_um2"])
    needed = (c2_fixed / targets.section_ratio - C1_EXTRACTED_PF * 1e-12) / 2
    c1d = capacitor_for(needed, table[lowest])
    c1 = 2 * c1d.farad(tt) + C1_EXTRACTED_PF * 1e-12
    progress_line(f"C1d {c1d.count} x {c1d.side:g} um square on the MIM: {c1d.farad(tt) * 1e12:.3f} pF at tt, "
                  f"C1 {c1 * 1e12:.3f} pF and C2 {c2_fixed * 1e12:.3f} pF in the half circuit")

    # Shape the time constants
    scales = {}
    for name in CORNER_NAMES:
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
