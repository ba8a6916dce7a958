"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import argparse
import math
import os
import sys


class TraceError(Exception):
    pass


class Trace:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns.get("time")
        if self.time is None:
            raise TraceError("no time column")
        if len(self.time) < 2:
            raise TraceError("fewer than two time points")
        if any(b < a for a, b in zip(self.time, self.time[1:])):
            raise TraceError("time is not monotonic")

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise TraceError(f"no column {name}") from None

    def names(self, prefix):
        return sorted(name for name in self.columns if name.startswith(prefix))

    def peak(self, prefix, start):
        """Largest value of every column whose name starts with prefix, from start on."""
        names = self.names(prefix)
        if not names:
            raise TraceError(f"no {prefix}* columns")
        values = [value for name in names
                  for time, value in zip(self.time, self[name]) if time >= start]
        if not values:
            raise TraceError(f"no samples after {start:g} s")
        return max(values)

    def at(self, name, when):
        """Linear interpolation of a column at one time."""
        time, values = self.time, self[name]
        if not time[0] <= when <= time[-1]:
            raise TraceError(f"{when:g} s lies outside the trace")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        if span == 0:
            return values[low]
        share = (when - time[low]) / span
        return values[low] + share * (values[high] - values[low])

    def window(self, name, start, stop):
        """Samples of a column from start to stop, both ends interpolated."""
        if stop <= start:
            raise TraceError("empty window")
        inside = [(t, v) for t, v in zip(self.time, self[name]) if start < t < stop]
        return ([(start, self.at(name, start))] + inside + [(stop, self.at(name, stop))])

    def crossings(self, name, level, rising=True, start=None, stop=None):
        """Times at which a column crosses level, found by interpolation."""
        found = []
        time, values = self.time, self[name]
        for index in range(1, len(time)):
            if start is not None and time[index] < start:
                continue
            if stop is not None and time[index - 1] > stop:
                break
            before, after = values[index - 1], values[index]
            crossed = before < level <= after if rising else before > level >= after
            if crossed:
                share = (level - before) / (after - before)
                found.append(time[index - 1] + share * (time[index] - time[index - 1]))
        return found


def read(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise TraceError(f"{path} holds no data")

    # the first column is the scale, time or a swept source
    header = ["time"] + [name.lower() for name in lines[0][1:]]
    if len(set(header)) != len(header):
        raise TraceError(f"{path} repeats a column name")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TraceError(f"{path} line {number}: {len(fields)} fields, {len(header)} names")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise TraceError(f"{path} line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise TraceError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    return Trace(columns)


def slope(samples):
    """Least-squares slope of (time, value) pairs."""
    count = len(samples)
    if count < 2:
        raise TraceError("a slope needs two samples")
    mean_t = sum(t for t, _ in samples) / count
    mean_v = sum(v for _, v in samples) / count
    spread = sum((t - mean_t) ** 2 for t, _ in samples)
    if spread == 0:
        raise TraceError("a slope needs two distinct times")
    return sum((t - mean_t) * (v - mean_v) for t, v in samples) / spread


def mean(samples):
    """Time average of (time, value) pairs, by the trapezoid rule."""
    if len(samples) < 2:
        raise TraceError("a mean needs two samples")
    span = samples[-1][0] - samples[0][0]
    if span <= 0:
        raise TraceError("a mean needs a time span")
    area = sum(0.5 * (v0 + v1) * (t1 - t0)
               for (t0, v0), (t1, v1) in zip(samples, samples[1:]))
    return area / span


def report(figures):
    """Prints figures as sign-off reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(figures, file_name, label, argv=None):
    """Command line of a post script: reads the trace in the run folder, prints figures."""
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), file_name))
    arguments = parser.parse_args(argv)
    try:
        report(figures(read(arguments.trace)))
    except TraceError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0
