"""Figures of the start-up bench, from the trace that its deck writes."""

import sys

import traces
from traces import TraceError

BAND = 0.01
SUPPLY_SHARE = 0.9
HOLD_S = 5e-6
HOLD_BAND = 0.002
OPERATION_S = 20e-6


def last_outside(trace, name, final, start):
    last = None
    for time, value in zip(trace.time, trace[name]):
        if time >= start and abs(value - final) > BAND * abs(final):
            last = time
    return last




def figures(trace):
    final_supply = trace["avdd"][-1]
    crossings = trace.crossings("avdd", SUPPLY_SHARE * final_supply)
    if not crossings:
        raise TraceError("the supply never reaches 90 %")
    t_supply = crossings[0]

    final = trace["iref"][-1]
    if final <= 0:
        raise TraceError("the reference carries no current at the end")
    tail = [value for time, value in zip(trace.time, trace["iref"])
            if time >= trace.time[-1] - HOLD_S]
    if max(abs(value - final) for value in tail) > HOLD_BAND * final:
        raise TraceError("the reference current is still moving at the end")
    last = last_outside(trace, "iref", final, t_supply)
    settle = 0.0 if last is None else last - t_supply
    # the amplifier settles after the reference, so junctions are judged on the last 20 us
    t_operation = trace.time[-1] - OPERATION_S
    if t_operation < t_supply + settle:
        raise TraceError("the run ends less than 20 us after the reference settles")

    return {
        "iref_ua": final * 1e6,
        "settle_us": settle * 1e6,
        "inject_pct": 100 * abs(trace["inject"][-1]) / final,
        "vce_max_v": trace.peak("vce_", t_operation),
        "vbc_max_v": trace.peak("vbc_", t_operation),
        "vce_ramp_max_v": trace.peak("vce_", trace.time[0]),
        "vbc_ramp_max_v": trace.peak("vbc_", trace.time[0]),
    }


def main(argv=None):
    return traces.main(figures, "startup_trace.txt", "startup", argv)


if __name__ == "__main__":
    sys.exit(main())
