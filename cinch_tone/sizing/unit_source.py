# Unit current source
import dataclasses
import math

import numpy as np

from cinch_tone.cells import adder_layout
from cinch_tone.sizing import yield_model
from cinch_tone.sizing.targets import SizingError

UNIT_WIDTHS = np.round(np.arange(1.0, 6.0001, 0.05), 2)
UNIT_LENGTHS = np.round(np.arange(3.6, 12.0001, 0.05), 2)
UNIT_NF = 1
UNIT_CHUNK = 200
DUMMY_RING = 1


@dataclasses.dataclass
class Unit:
    width: float
    length: float
    gm_over_i: float
    sigma_pct: float
    area: float


def adder_size(kit_name, allocation, unit_width, unit_length, switch_width):
    return adder_layout.outline(kit_name, allocation, unit_width, unit_length, switch_width, DUMMY_RING)


def unit_score(unit):
    return (round(unit.area, 3), round(unit.sigma_pct, 6), unit.length, unit.width)


def pick_unit(candidates):
    if not candidates:
        raise SizingError("no unit source candidate to pick from")
    return min(candidates, key=unit_score)


def choose_unit(kit_name, kit, law, allocation, unit_current, bench, sigma_limit, switch_width):
    # Follow yield_model.unit_sigma_pct
    drawable = UNIT_LENGTHS[UNIT_LENGTHS >= adder_layout.unit_l_min(kit_name) - 1e-9]
    lengths, widths = np.meshgrid(drawable, UNIT_WIDTHS, indexing="ij")
    gm_over_i = law.gm_over_i(widths, lengths, unit_current)
    root_area = np.sqrt(widths * lengths)
    sigma = 100 * np.hypot(gm_over_i * kit["nmos"]["a_vt_mv_um"] * 1e-3,
                           kit["nmos"]["a_beta_pct_um"] * 1e-2) / root_area / math.sqrt(2)
    width, height = adder_size(kit_name, allocation, widths, lengths, switch_width)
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
