"""Synthetic bench traces with known answers, for the measurement tests."""

CLOCK_S = 2e-6
LOGIC_V = 1.2


def square(time, period, start=0.0):
    if time < start:
        return 0.0
    return LOGIC_V if ((time - start) % period) < period / 2 else 0.0


def search(pretrim_v, unit_v):
    """Trial codes and the held code of the search on an offset, rounding unit on."""
    codes, code = [], 0
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        codes.append(trial)
        if pretrim_v - unit_v * (2 * trial - 257) > 0:
            code = trial
    return codes, code


def cal_trace(offset_v=150e-6, pretrim_v=2.3e-3, unit_v=125e-6, gain_per_s=18.7e6, step_v=1e-3,
              vce=(0.81, 0.77), vbc=(-0.08, -0.12), rail_after_done=False, dt=50e-9):
    """A calibration run: the search on pretrim_v, done, then zero and step windows."""
    t_rst = 20e-6
    t_ready = 15e-6
    first_release = t_rst + 18 * CLOCK_S
    releases = [first_release + k * 19 * CLOCK_S for k in range(8)]
    t_done = releases[-1] + 17 * CLOCK_S
    t_step = t_done + 16e-6
    t_end = t_step + 12e-6
    trials, held = search(pretrim_v, unit_v)
    trial_starts = [first_release - 4e-6] + [r - 4e-6 for r in releases[1:]]

    columns = {name: [] for name in (
        "time", "outp", "outn", "vstep", "clk", "rst_n", "ready", "done", "reset", "round", "idd",
        "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6", "trim7", "vce_ring_a", "vce_ring_b",
        "vbc_ring_a", "vbc_ring_b")}
    count = int(round(t_end / dt))
    for index in range(count + 1):
        t = index * dt
        columns["time"].append(t)
        columns["clk"].append(square(t, CLOCK_S))
        columns["rst_n"].append(LOGIC_V if t >= t_rst else 0.0)
        columns["ready"].append(LOGIC_V if t >= t_ready else 0.0)
        columns["done"].append(LOGIC_V if t >= t_done else 0.0)
        columns["round"].append(LOGIC_V if t < t_done else 0.0)
        in_reset = t < first_release or any(r - 4e-6 <= t < r for r in releases[1:])
        columns["reset"].append(LOGIC_V if in_reset else 0.0)
        step = step_v if t >= t_step else 0.0
        columns["vstep"].append(step)

        trial = max([k for k, start in enumerate(trial_starts) if t >= start], default=None)
        if t >= t_done:
            code = held
        elif trial is None:
            code = 128
        else:
            code = trials[trial]

        if in_reset:
            vdiff = 0.0
        elif t < t_done:
            seen = pretrim_v - unit_v * (2 * code - 257)
            vdiff = max(-1.5, min(1.5, gain_per_s * seen * (t - releases[trial])))
        elif t < t_step:
            vdiff = 0.02 + gain_per_s * offset_v * (t - t_done)
        else:
            vdiff = (0.02 + gain_per_s * offset_v * (t_step - t_done)
                     + gain_per_s * (offset_v + step_v) * (t - t_step))
        if rail_after_done and t >= t_done:
            vdiff = 1.6
        columns["outp"].append(1.2 + vdiff / 2)
        columns["outn"].append(1.2 - vdiff / 2)
        columns["idd"].append(25e-6)
        for bit in range(8):
            columns[f"trim{bit}"].append(LOGIC_V if (code >> bit) & 1 else 0.0)
        peak = 1.0 if abs(t - 5e-6) < dt / 2 else 0.0
        columns["vce_ring_a"].append(vce[0] + 0.5 * peak)
        columns["vce_ring_b"].append(vce[1])
        columns["vbc_ring_a"].append(vbc[0])
        columns["vbc_ring_b"].append(vbc[1])
    return columns


def write(columns, path):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def startup_trace(iref=2.5e-6, ramp_s=1e-6, settle_s=6e-6, inject=10e-9, vce=(0.75, 0.7),
                  vbc=(-0.05, -0.1), ramp_peak=1.35, t_end=40e-6, dt=20e-9, vdd=3.3):
    """A supply ramp with a reference that settles exponentially, settle_s after 90 %."""
    import math
    t_supply = 0.9 * ramp_s
    # an exponential that leaves the 1 % band exactly settle_s after the 90 % point
    tau = settle_s / math.log(100.0)
    columns = {name: [] for name in ("time", "avdd", "iref", "inject", "vce_core_a", "vce_core_b",
                                     "vbc_core_a", "vbc_core_b")}
    count = int(round(t_end / dt))
    for index in range(count + 1):
        t = index * dt
        columns["time"].append(t)
        columns["avdd"].append(vdd * min(t / ramp_s, 1.0))
        if t < t_supply:
            current = 0.0
            injector = 1e-6
        else:
            current = iref * (1 - math.exp(-(t - t_supply) / tau))
            injector = inject
        columns["iref"].append(current)
        columns["inject"].append(injector)
        peak = ramp_peak - vce[0] if abs(t - 0.5 * ramp_s) < dt / 2 else 0.0
        columns["vce_core_a"].append(vce[0] + peak)
        columns["vce_core_b"].append(vce[1])
        columns["vbc_core_a"].append(vbc[0])
        columns["vbc_core_b"].append(vbc[1])
    return columns
