"""Draws the datasheet's curves from the run folders of a signoff run of
swale_quad: the loop gain, the input noise spectrum, a calibration at tt and
the offsets before and after trim over every sample. It prints, per corner,
the datasheet's table of the offset before trim against the trim range."""

import argparse
import glob
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SIZE = (6.4, 3.6)


class PlotError(Exception):
    pass


def columns(path):
    """A wrdata file with one scale as a dict of named columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise PlotError(f"{path} holds {len(lines)} lines")
    names, rows = lines[0], lines[1:]
    try:
        values = [[float(field) for field in row] for row in rows]
    except ValueError:
        raise PlotError(f"{path} holds a value that is not a number") from None
    if any(len(row) != len(names) for row in values):
        raise PlotError(f"{path} has rows of unequal length")
    return {name: [row[index] for row in values] for index, name in enumerate(names)}


def printed(path, names):
    """Figures that a post script printed as 'name = number'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} printed no {', '.join(missing)}")
    return [float(found[name]) for name in names]


def bode(run, png):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.8))
    for corner in CORNERS:
        data = columns(os.path.join(run, "spec", "ac", corner, "ac_response.txt"))
        gain.semilogx(data["frequency"], data["gain_curve_db"], label=corner)
        phase.semilogx(data["frequency"], data["phase_curve_deg"], label=corner)
    gain.set_ylabel("gain (dB)")
    gain.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend()
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def noise(run, png):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = columns(os.path.join(run, "spec", "noise", corner, "noise_spectrum.txt"))
        axes.loglog(data["frequency"], [value * 1e9 for value in data["inoise_spectrum"]], label=corner)
    axes.axvline(10e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def calibration(run, png):
    data = columns(os.path.join(run, "spec", "cal", "tt", "cal_trace.txt"))
    time_us = [time * 1e6 for time in data["time"]]
    difference = [p - n for p, n in zip(data["outp"], data["outn"])]
    code = [sum((data[f"trim{bit}"][index] > 0.6) << bit for bit in range(8)) for index in range(len(time_us))]
    figure, (outputs, codes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.8))
    outputs.plot(time_us, difference, linewidth=0.6)
    outputs.set_ylabel("outp - outn (V)")
    codes.step(time_us, code, where="post", label="trim code")
    codes.plot(time_us, [160 * value / max(max(data["done"]), 1e-9) for value in data["done"]], label="done")
    codes.set_ylabel("code")
    codes.set_xlabel("time (us)")
    codes.legend(loc="lower right")
    for axes in (outputs, codes):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def offsets(run, png):
    before, after = [], []
    samples = {corner: [] for corner in CORNERS}
    for folder in sorted(glob.glob(os.path.join(run, "spec", "cal", "*_sample_*"))):
        corner = os.path.basename(folder).split("_sample_")[0]
        if corner not in CORNERS:
            continue
        pretrim, residual, range_uv = printed(
            os.path.join(folder, "post.log"), ["pretrim_signed_uv", "residual_uv", "range_uv"])
        before.append(pretrim)
        after.append(residual)
        samples[corner].append((pretrim, abs(residual), range_uv))
    if not before:
        raise PlotError(f"no calibration samples under {run}")
    for corner in ("slow_cold", "tt", "fast_hot"):
        rows = samples[corner]
        if len(rows) < 2:
            raise PlotError(f"{len(rows)} calibration samples at {corner}")
        sigma = statistics.stdev(row[0] for row in rows)
        shortest = min(row[2] for row in rows)
        print(f"{corner}: sigma before trim {sigma / 1000:.2f} mV, largest "
              f"{max(abs(row[0]) for row in rows) / 1000:.2f} mV, shortest half-range "
              f"{shortest / 1000:.2f} mV, {shortest / sigma:.1f} sigma, after trim median "
              f"{statistics.median(row[1] for row in rows):.1f} and largest "
              f"{max(row[1] for row in rows):.1f} uV over {len(rows)} seeds")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.hist([value / 1000 for value in before], bins=12)
    left.set_xlabel("before trim (mV)")
    left.set_ylabel("runs")
    right.hist(after, bins=12, color="tab:green")
    right.set_xlabel("after trim (uV)")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"{len(before)} calibration runs, every corner and seed", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    return len(before), max(abs(value) for value in after)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the output folder of signoff run signoff/swale_quad.toml")
    parser.add_argument("out", help="folder for the PNG files")
    arguments = parser.parse_args()
    try:
        bode(arguments.run, os.path.join(arguments.out, "loop_gain.png"))
        noise(arguments.run, os.path.join(arguments.out, "input_noise.png"))
        calibration(arguments.run, os.path.join(arguments.out, "calibration.png"))
        count, worst = offsets(arguments.run, os.path.join(arguments.out, "offsets.png"))
    except (PlotError, KeyError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{count} calibration runs, largest residual {worst:.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
