# Device law of the bias NMOS
import dataclasses
import math

import numpy as np
from scipy.optimize import brentq, least_squares

from cinch_tone import kit as kits
from cinch_tone.kits import corners
from cinch_tone.kits.corners import CORNER_NAMES
from cinch_tone.sizing import yield_model
from cinch_tone.sizing.targets import SizingError

THERMAL = 1.380649e-23 / 1.602176634e-19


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


def load_inputs(kit_name):
    kits.check(kit_name, SizingError)
    try:
        kit = yield_model.read_kit(kit_name)
        kit_table = corners.load(kit_name)
    except (yield_model.YieldError, corners.CornersError) as error:
        raise SizingError(str(error)) from None

    # Fit laws and bias rows
    laws = {name: fit_law(kit_table["run"], kit_table["corner"][name]) for name in CORNER_NAMES}
    for name in CORNER_NAMES:
        kit_table["corner"][name]["bias"]["rows"] = fit_rows(kit_table["run"], kit_table["corner"][name])
    worst = max(law.worst_mv for law in laws.values())
    if worst > 15.0:
        raise SizingError(f"the device law misses the corner table by {worst:.1f} mV")
    return kit, kit_table, laws
