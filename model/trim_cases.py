# ----------------------------------------------------------------------
# trim_cases.py -- flag tables of the model for the logic bench
# ----------------------------------------------------------------------
import dataclasses

from model import records, search

CORNERS = records.CORNERS

# Parts with R far outside the kit's corners, gm following 1/R as the
# bias makes it, so that the search must end at either end of the range.
BEYOND = (("res_far_high", 1.6), ("res_far_low", 0.6))


class CaseError(Exception):
    pass


def case(name, core, loads):
    """The best code is the highest code whose flag is raised, 0 when none is.

    That is the code closest to the tester's phase target from below. The
    code of the model's f0 nearest 1.6 MHz can differ from it by a code or
    two where the core's lag differs from the typical part's.
    """
    table = search.flags(core, loads)
    if any(later > earlier for earlier, later in zip(table, table[1:])):
        raise CaseError(f"{name}: the model's flags do not fall once with the code")
    raised = [code for code, flag in enumerate(table) if flag]
    return name, table, max(raised, default=0)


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
