"""Trim-code figures of a segmented driver from its resistance at each code."""

import math


def _checked(ohms):
    ohms = [float(value) for value in ohms]
    if len(ohms) < 2:
        raise ValueError(f"a code sweep needs two codes or more, not {len(ohms)}")
    if not all(math.isfinite(value) and value > 0 for value in ohms):
        raise ValueError("every resistance of the sweep must be finite and positive")
    return ohms


def nearest_code(values, target):
    """Code whose value lies nearest the target (the lower code on a tie)."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values) or not math.isfinite(target):
        raise ValueError("values and target must be finite, and there must be at least one value")
    return min(range(len(values)), key=lambda code: (abs(values[code] - target), code))


def span_ratio(ohms):
    """Weakest over strongest resistance of the sweep."""
    ohms = _checked(ohms)
    return max(ohms) / min(ohms)


def step_pct(ohms, code):
    """Larger relative resistance step from a code to either neighbour, in percent of the code's own value."""
    ohms = _checked(ohms)
    if not 0 <= code < len(ohms):
        raise ValueError(f"code {code} is outside the sweep of {len(ohms)} codes")
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other < len(ohms)]
    return 100 * max(abs(ohms[other] - ohms[code]) / ohms[code] for other in neighbours)


def first_flip(decisions, start):
    """Code at which a stepped comparator first leaves the state start, or None for a time-out.

    The search starts at code 0 and a change counts only after a step, so a comparator that is not in start at
    code 0, or never changes, gives None. The logic stops at the first change, so later codes are not read.
    """
    decisions = list(decisions)
    if len(decisions) < 2 or any(value not in (0, 1) for value in decisions + [start]):
        raise ValueError("decisions must be two or more comparator outputs of 0 or 1")
    if decisions[0] != start:
        return None
    for code in range(1, len(decisions)):
        if decisions[code] != start:
            return code
    return None


def code_margin(codes, count):
    """Smallest distance of any code from either end of a range of count codes."""
    codes = [int(code) for code in codes]
    if not codes or count < 2 or any(not 0 <= code < count for code in codes):
        raise ValueError(f"codes {codes} must lie in 0 to {count - 1}")
    return min(min(code, count - 1 - code) for code in codes)
