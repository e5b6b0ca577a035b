# ----------------------------------------------------------------------------
# wave.py  --  ngspice wrdata and log readers
# ----------------------------------------------------------------------------

import bisect
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BadInput(Exception):
    """A file that a measurement needs is missing, cut off or garbled."""


class Trace:
    def __init__(self, time, values):
        if len(time) < 2 or len(time) != len(values):
            raise BadInput("a trace needs two or more points, as many times as values")
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise BadInput("trace times do not rise")
        self.time, self.values = time, values

    def at(self, when):
        """Linear interpolation; a time outside the trace is an error."""
        if not self.time[0] <= when <= self.time[-1]:
            raise BadInput(f"{when:.6g} s lies outside the trace, {self.time[0]:.6g} to {self.time[-1]:.6g} s")
        place = bisect.bisect_left(self.time, when)
        if self.time[place] == when:
            return self.values[place]
        t0, t1 = self.time[place - 1], self.time[place]
        v0, v1 = self.values[place - 1], self.values[place]
        return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def read_wrdata(path, names):
    """{name: Trace} from a wrdata file whose columns are time, value pairs in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    columns = [[] for _ in range(2 * len(names))]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BadInput(f"{path}:{number}: expected {len(columns)} numbers, got: {line.strip()[:80]}")
        for column, word in zip(columns, words):
            column.append(float(word))
    if not columns[0]:
        raise BadInput(f"{path} holds no data")
    # wrdata prints nine digits, so points closer than that share a time;
    # the later of them is kept, and a time that falls is still an error
    keep = [row for row in range(len(columns[0]))
            if row + 1 == len(columns[0]) or columns[0][row + 1] != columns[0][row]]
    traces = {}
    for index, name in enumerate(names):
        time, values = columns[2 * index], columns[2 * index + 1]
        if time != columns[0]:
            raise BadInput(f"{path}: {name} is on another time axis")
        traces[name] = Trace([time[row] for row in keep], [values[row] for row in keep])
    return traces


def read_log_values(path, names):
    """{name: value} of 'name = number' lines; each name must appear with a finite number."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BadInput(f"{path} gives no value for {', '.join(missing)}")
    return found


def analysis_seconds(path):
    """ngspice's total analysis time of the run, from its log."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    times = re.findall(rf"Total analysis time \(seconds\) = ({NUMBER})", text)
    if not times:
        raise BadInput(f"{path} reports no analysis time")
    return float(times[-1])


def post_step(bench, figures, argv=None):
    """Print figures(folder) as 'name = value' for the run folder given or in SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{bench}: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except BadInput as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
