# ----------------------------------------------------------------------
# trim_cases.py -- flag tables of the model for the logic bench
# ----------------------------------------------------------------------
import dataclasses

from model import records, search

CORNERS = records.CORNERS

# Parts with R far outside the kit's corners, gm following 1/R as the
# bias makes it, so that the search must end at either end of the range.
BEYOND = (("res_far_high", 1.6), ("res_far_low", 0.6))


def case(name, core, loads):
    table = search.flags(core, loads)
    return name, table, search.nearest_code(core, loads)


def cases():
    """(name, flag at every code, the model's best code) at the trim condition."""
    result = []
    for corner in CORNERS:
        core, loads = records.model_at(records.load(corner), "trim")
        result.append(case(corner, core, loads))
    core, loads = records.model_at(records.load("tt"), "trim")
    for name, scale in BEYOND:
        result.append(case(name, dataclasses.replace(core, r1=core.r1 * scale, gm=core.gm / scale), loads))
    return result
