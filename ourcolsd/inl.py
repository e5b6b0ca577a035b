# ----------------------------------------------------------------------------
# inl.py  --  INL from code transitions on clustered DC inputs
# ----------------------------------------------------------------------------

import math


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def _cluster(points):
    """Inputs and counts of a cluster sorted by input, and its step."""
    if len(points) < 2:
        raise ValueError("a cluster needs at least two points")
    inputs = [_finite(level, "input") for level, _ in points]
    counts = []
    for _, count in points:
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"count must be an integer, not {count!r}")
        counts.append(count)
    order = sorted(range(len(points)), key=lambda index: inputs[index])
    inputs = [inputs[index] for index in order]
    counts = [counts[index] for index in order]

    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if step <= 0:
        raise ValueError("a cluster's inputs must differ")
    for left, right in zip(inputs, inputs[1:]):
        if abs(right - left - step) > 1e-3 * step:
            raise ValueError(f"a cluster's grid is not uniform near {left:.6g}")
    return inputs, counts, step


def cluster_transitions(points):
    """{code k: input level where the count first reaches k} within one cluster.

    points are (input, count) pairs on a uniform grid of step h. The level
    of code k is the cluster's start, plus h for each point that counts
    below k, less h/2: the midpoint of the step for a monotonic staircase,
    and the code-density estimate where the count dithers. Only codes that
    the cluster brackets (its first count below k, its last at k or above)
    are returned.
    """
    inputs, counts, step = _cluster(points)
    transitions = {}
    for code in range(counts[0] + 1, counts[-1] + 1):
        below = sum(1 for count in counts if count < code)
        transitions[code] = inputs[0] + step * below - step / 2
    return transitions


def flat_clusters(clusters):
    """(count, first input, last input) of each cluster whose count never moves.

    Such a code is wider than the cluster, so its own transition lies below
    the first input and the next code's above the last, less and more half
    a step.
    """
    flats = []
    for points in clusters:
        inputs, counts, step = _cluster(points)
        if len(set(counts)) == 1:
            flats.append((counts[0], inputs[0] - step / 2, inputs[-1] + step / 2))
    return flats


def transitions(clusters):
    """Code transitions over all clusters; a code seen in two clusters is an error."""
    found = {}
    for points in clusters:
        for code, level in cluster_transitions(points).items():
            if code in found:
                raise ValueError(f"code {code} has transitions in two clusters")
            found[code] = level
    return found


def _line(pairs):
    """Least-squares code = slope level + intercept."""
    count = len(pairs)
    mean_level = sum(level for level, _ in pairs) / count
    mean_code = sum(code for _, code in pairs) / count
    spread = sum((level - mean_level) ** 2 for level, _ in pairs)
    if spread == 0:
        raise ValueError("transitions at one level give no line")
    slope = sum((level - mean_level) * (code - mean_code) for level, code in pairs) / spread
    return slope, mean_code - slope * mean_level


def worst(values):
    """The value of largest magnitude, sign kept; the first of equal ones."""
    if not values:
        raise ValueError("no values")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def _line_through(pairs, line):
    """(slope, intercept) of the endpoint or the least-squares line."""
    if line == "endpoint":
        (first_level, first_code), (last_level, last_code) = pairs[0], pairs[-1]
        slope = (last_code - first_code) / (last_level - first_level)
        return slope, first_code - slope * first_level
    if line == "best":
        return _line(pairs)
    raise ValueError(f"line must be endpoint or best, not {line!r}")


def curve(found, line="endpoint"):
    """[(code, transition, INL in LSB)] in the order of the transitions."""
    if len(found) < 3:
        raise ValueError(f"{len(found)} transitions; at least 3 are needed")
    pairs = sorted((_finite(level, "transition"), code) for code, level in found.items())
    codes = [code for _, code in pairs]
    if codes != sorted(codes):
        raise ValueError("transitions are not in the order of their codes")
    slope, intercept = _line_through(pairs, line)
    return [(code, level, code - (slope * level + intercept)) for level, code in pairs], slope, intercept


def inl(found, line="endpoint", flats=()):
    """(worst INL in LSB, its code, LSB in input units) from {code: level}.

    INL(k) = k - (slope T(k) + intercept): positive where the converter
    reads high. The line runs through the first and last transitions
    (endpoint) or is the least-squares fit to all of them (best). A flat
    cluster (count, low, high) bounds its code's INL from below and the
    next code's from above, and a bound that lies away from zero counts as
    that code's INL.
    """
    points, slope, intercept = curve(found, line)
    codes = [code for code, _, _ in points]
    errors = [error for _, _, error in points]
    for count, low, high in flats:
        below = count - (slope * _finite(low, "flat input") + intercept)
        above = count + 1 - (slope * _finite(high, "flat input") + intercept)
        if below > 0:
            errors.append(below)
            codes.append(count)
        if above < 0:
            errors.append(above)
            codes.append(count + 1)
    value = worst(errors)
    return value, codes[errors.index(value)], 1 / slope


def read_counts(path, expected):
    """[(input, count, residue)] from the logic bench's file, one line an input."""
    rows = []
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            fields = text.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: three fields expected: {text.strip()!r}")
            try:
                level, count, residue = float(fields[0]), int(fields[1]), float(fields[2])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            rows.append((_finite(level, "input"), count, _finite(residue, "residue")))
    if len(rows) != expected:
        raise ValueError(f"{path}: {len(rows)} counts for {expected} inputs")
    return rows
