# ----------------------------------------------------------------------
# trim_cases.py -- flag tables of the trim search bench
# ----------------------------------------------------------------------
# Synthetic threshold tables stand in here until the filter model's own
# tables take their place, with the same cases() interface.

CODES = 128

THRESHOLDS = [
    ("tt",       49),
    ("ss_cold",  12),
    ("ff_hot",   107),
    ("low_end",  None),
    ("high_end", 127),
]


def threshold_flags(threshold):
    """Flag 1 up to the threshold code, 0 above it; None gives 0 everywhere."""
    if threshold is None:
        return [0] * CODES
    return [1 if code <= threshold else 0 for code in range(CODES)]


def cases():
    return [(name, threshold_flags(threshold), 0 if threshold is None else threshold)
            for name, threshold in THRESHOLDS]
