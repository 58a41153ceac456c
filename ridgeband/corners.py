"""The worst result over corners.

For a figure held to a minimum limit (sense 'min', e.g. gain >= 15 dB) the worst corner is the one
with the smallest value; for a maximum limit (sense 'max', e.g. NF <= 11 dB) the largest. Ties go to
the corner name that sorts first, so the answer does not depend on the order of the input.
"""

import math


def worst(results, sense):
    """Return (corner, value) of the worst result in results (a dict corner -> number).

    Raises ValueError on an empty dict, a NaN or non-numeric value, or a sense other than 'min'/'max'.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', got {sense!r}")
    if not results:
        raise ValueError("no corner results")
    items = []
    for corner, value in results.items():
        try:
            v = float(value)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"corner {corner!r}: value {value!r} is not a number") from exc
        if math.isnan(v):
            raise ValueError(f"corner {corner!r}: value is NaN")
        items.append((str(corner), corner, v))
    # sort key: worst first, then corner name, so that ties are decided by name alone
    sign = 1.0 if sense == "min" else -1.0
    _, corner, v = min(items, key=lambda item: (sign * item[2], item[0]))
    return corner, v
