"""Figures of the calibration bench, from the trace that its deck writes.

The offset is taken by ratio: the output slope at zero input (s0) against the
slope with a known bridge step (s1), so that gm and the load cancel:
offset = step * s0 / (s1 - s0). The same gm/C scales the slope of each trial
of the search into the input it saw. Trial k sees the offset less the DAC's
differential current, offset - unit * (2 code - 256 - round) in units, so a
straight-line fit over the eight trials gives the unit (half a code step at the
input) and the offset before trim is the first trial's reading with its known
rounding unit taken out. The trim range at the input is the shorter side of
the DAC's span, codes 128 to 255, in that unit.

Junctions are judged from the first decision on, once the wait after ready
has let the bias settle, and over the whole run for the ramp figure.
"""

import sys

import traces
from traces import TraceError, mean, slope

LINEAR_V = 1.0
SETTLE_S = 4e-6
STEP_SETTLE_S = 2e-6
MIN_WINDOW_S = 4e-6
PRETRIM_START_S = 0.5e-6
PRETRIM_STOP_S = 2.5e-6
RESETS = 8
BITS = 8
MIDSCALE_UNITS = 256
# code 128 to 255 is the shorter side of the range, 127 steps of two units
RANGE_UNITS = 254


def differential(trace):
    return [p - n for p, n in zip(trace["outp"], trace["outn"])]


def logic_edges(trace, name, rising, start=None):
    level = 0.5 * max(trace[name])
    if level <= 0:
        raise TraceError(f"{name} never rises")
    return trace.crossings(name, level, rising=rising, start=start)


def first_edge(trace, name, rising=True, start=None):
    edges = logic_edges(trace, name, rising, start)
    if not edges:
        raise TraceError(f"{name} has no {'rising' if rising else 'falling'} edge")
    return edges[0]


def window_slope(trace, start, stop):
    samples = trace.window("vdiff", start, stop)
    worst = max(abs(value) for _, value in samples)
    if worst > LINEAR_V:
        raise TraceError(f"the differential output reaches {worst:.3g} V in "
                         f"{start * 1e6:.1f} to {stop * 1e6:.1f} us, beyond the linear "
                         f"{LINEAR_V} V")
    return slope(samples)


def logic_high(trace):
    return 0.5 * max(trace["clk"])


def read_code(trace, when):
    return sum((trace.at(f"trim{bit}", when) > logic_high(trace)) << bit for bit in range(BITS))


def search_offset(trace, releases, gain_per_volt):
    """Offset before trim and the DAC unit at the input, from the trials' slopes."""
    levels, seen = [], []
    for release in releases:
        start, stop = release + PRETRIM_START_S, release + PRETRIM_STOP_S
        middle = 0.5 * (start + stop)
        rounding = trace.at("round", middle) > logic_high(trace)
        levels.append(2 * read_code(trace, middle) - MIDSCALE_UNITS - rounding)
        seen.append(window_slope(trace, start, stop) / gain_per_volt)
    count = len(levels)
    mean_level = sum(levels) / count
    mean_seen = sum(seen) / count
    spread = sum((level - mean_level) ** 2 for level in levels)
    if spread == 0:
        raise TraceError("the trials all carry the same DAC level")
    unit = -sum((level - mean_level) * (value - mean_seen)
                for level, value in zip(levels, seen)) / spread
    if unit <= 0:
        raise TraceError("the trials do not follow the DAC")
    return seen[0] + unit * levels[0], unit


def figures(trace):
    trace.columns["vdiff"] = differential(trace)

    t_reset_release = first_edge(trace, "rst_n")
    t_done = first_edge(trace, "done", start=t_reset_release)
    t_end = trace.time[-1]

    t_step = first_edge(trace, "vstep", start=t_done)

    zero_window = (t_done + SETTLE_S, t_step - 0.2e-6)
    step_window = (t_step + STEP_SETTLE_S, t_end)
    for start, stop in (zero_window, step_window):
        if stop - start < MIN_WINDOW_S:
            raise TraceError(f"a slope window of {(stop - start) * 1e6:.2f} us is too short")

    step = mean(trace.window("vstep", *step_window)) - mean(trace.window("vstep", *zero_window))
    s0 = window_slope(trace, *zero_window)
    s1 = window_slope(trace, *step_window)
    gain_per_volt = (s1 - s0) / step
    if gain_per_volt <= 0:
        raise TraceError("the output does not follow the bridge step")
    residual = s0 / gain_per_volt

    releases = logic_edges(trace, "reset", rising=False, start=t_reset_release)
    releases = [t for t in releases if t < t_done]
    if len(releases) != RESETS:
        raise TraceError(f"{len(releases)} output resets before done, {RESETS} expected")
    first = releases[0]
    pretrim, unit = search_offset(trace, releases, gain_per_volt)
    common = [0.5 * (trace.at("outp", t - 20e-9) + trace.at("outn", t - 20e-9)) for t in releases]

    clock = logic_edges(trace, "clk", rising=True, start=t_reset_release)
    cycles = sum(1 for t in clock if t <= t_done)

    code = read_code(trace, t_end)

    return {
        "offset_uv": abs(residual) * 1e6,
        "residual_uv": residual * 1e6,
        "pretrim_uv": abs(pretrim) * 1e6,
        "pretrim_signed_uv": pretrim * 1e6,
        "half_step_uv": unit * 1e6,
        "range_uv": RANGE_UNITS * unit * 1e6,
        "cycles": cycles,
        "code": code,
        "idd_ua": mean(trace.window("idd", *zero_window)) * 1e6,
        "cm_reset_min_v": min(common),
        "cm_reset_max_v": max(common),
        "vce_max_v": trace.peak("vce_", first),
        "vbc_max_v": trace.peak("vbc_", first),
        "vce_ramp_max_v": trace.peak("vce_", trace.time[0]),
    }


def main(argv=None):
    return traces.main(figures, "cal_trace.txt", "cal", argv)


if __name__ == "__main__":
    sys.exit(main())
