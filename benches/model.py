"""The model's command bench: block simulations of the circuit at one corner,
the fit of the model's parameters, and the model against a transistor AC run."""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import swale  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECKS = ("open_loop", "transconductance")
LOAD_F = 5e-12
VALUE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"error|timestep too small|aborted|failed", re.IGNORECASE)


class ModelError(Exception):
    pass


def run_deck(name, folder):
    """Copy a deck into the run folder with the kit's path filled in, and run it."""
    with open(os.path.join(ROOT, "benches", "model", f"{name}.sp")) as handle:
        text = handle.read().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    # ngspice's notes on stderr can land inside a line of stdout, so the two are kept apart
    log, notes = os.path.join(folder, f"{name}.log"), os.path.join(folder, f"{name}.err")
    with open(log, "w") as output, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=errors)
    with open(log) as output, open(notes) as errors:
        text, error_text = output.read(), errors.read()
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode} on {name}; see {log}")
    bad = [line for line in (text + error_text).splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if bad:
        raise ModelError(f"{name}: {bad[0].strip()}")
    return text


def echoed(text, names):
    """The values that a deck echoed as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"'{line.strip()}' holds no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the deck printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise ModelError(f"{name} is {found[name]}")
    return found


def read_transconductance(path):
    """Frequency, |Gm| and phase in degrees from the wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    header = lines[0].split()
    if len(header) != 3 or header[0] != "frequency":
        raise ModelError(f"{path}: unexpected header {lines[0]!r}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            frequency, real, imaginary = (float(field) for field in line.split())
        except ValueError:
            raise ModelError(f"{path}: unreadable line {line!r}") from None
        rows.append((frequency, math.hypot(real, imaginary), math.degrees(math.atan2(imaginary, real))))
    if len(rows) < 10:
        raise ModelError(f"{path} holds {len(rows)} points")
    return rows


def at(rows, frequency, column):
    """Log-frequency interpolation of one column."""
    for (f0, *low), (f1, *high) in zip(rows, rows[1:]):
        if f0 <= frequency <= f1:
            share = math.log(frequency / f0) / math.log(f1 / f0)
            return low[column] + share * (high[column] - low[column])
    raise ModelError(f"{frequency:g} Hz lies outside the sweep")


def fit(open_loop, rows):
    """The model's parameters at this corner."""
    gm = at(rows, 10, 0)
    if abs(at(rows, 10, 1)) > 1:
        raise ModelError(f"Gm has a phase of {at(rows, 10, 1):.2f} deg at 10 Hz, not a positive conductance")
    c_total = open_loop["c_total_f"]
    first_guess = gm / (2 * math.pi * c_total)
    f2 = swale.pole_from_phase(first_guess, at(rows, first_guess, 1))
    # the pole is refitted at the crossover that it gives
    crossover = swale.unity_gain_frequency(gm, open_loop["ro_ohm"], c_total, f2)
    f2 = swale.pole_from_phase(crossover, at(rows, crossover, 1))
    return {"gm": gm, "ro": open_loop["ro_ohm"], "c_out": c_total - LOAD_F, "f2": f2}


def report(parameters, open_loop, temp_c):
    gm, ro, f2 = parameters["gm"], parameters["ro"], parameters["f2"]
    c_total = parameters["c_out"] + LOAD_F
    ugbw = swale.unity_gain_frequency(gm, ro, c_total, f2)
    error = 100 * (ugbw - open_loop["transistor_ugbw_hz"]) / open_loop["transistor_ugbw_hz"]
    noise_current = swale.load_current_noise(open_loop["en_v"], gm, temp_c)
    step = abs(open_loop["hold_code129_v"] - open_loop["hold_code128_v"])
    return {
        "gm_us": gm * 1e6,
        "ro_gohm": ro * 1e-9,
        "c_out_pf": parameters["c_out"] * 1e12,
        "f2_mhz": f2 * 1e-6,
        "gain_db": swale.dc_gain_db(gm, ro),
        "ugbw_mhz": ugbw * 1e-6,
        "pm_deg": swale.phase_margin_deg(gm, ro, c_total, f2),
        "transistor_ugbw_mhz": open_loop["transistor_ugbw_hz"] * 1e-6,
        "ugbw_error_pct": abs(error),
        "ugbw_error_signed_pct": error,
        "en_nv": swale.input_noise(gm, temp_c, noise_current) * 1e9,
        "ring_noise_nv": swale.ring_noise(gm, temp_c) * 1e9,
        "load_noise_pa": noise_current * 1e12,
        "step_uv": step * 1e6,
        "residual_max_uv": swale.residual_bound(step) * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    arguments = parser.parse_args()
    if not arguments.folder or arguments.temp is None:
        parser.error("give --folder and --temp, or run under signoff")
    try:
        open_loop = echoed(run_deck("open_loop", arguments.folder),
                           ["transistor_ugbw_hz", "ro_ohm", "c_total_f", "en_v", "hold_code128_v", "hold_code129_v"])
        run_deck("transconductance", arguments.folder)
        rows = read_transconductance(os.path.join(arguments.folder, "transconductance.txt"))
        figures = report(fit(open_loop, rows), open_loop, arguments.temp)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
