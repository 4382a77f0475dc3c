# Design targets of the generator
import dataclasses

from cinch_tone.design import SizingError
from cinch_tone.sizing import yield_model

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
PERCENTILE = 99

# Set margins inside the targets
HD9_MARGIN_DB = 0.05
HEADROOM_MARGIN_V = 0.05
TIMING_MARGIN = 3.0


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
