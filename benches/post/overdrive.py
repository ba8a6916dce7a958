"""Largest npn13G2 junction voltages over the input sweep of the overdrive bench."""

import sys

import traces
from traces import TraceError

SWEEP_V = 0.5


def figures(trace):
    if min(trace.time) > -SWEEP_V or max(trace.time) < SWEEP_V:
        raise TraceError(f"the sweep does not reach plus and minus {SWEEP_V} V")
    start = trace.time[0]
    return {"vce_max_v": trace.peak("vce_", start), "vbc_max_v": trace.peak("vbc_", start)}


def main(argv=None):
    return traces.main(figures, "overdrive_trace.txt", "overdrive", argv)


if __name__ == "__main__":
    sys.exit(main())
