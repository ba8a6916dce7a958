"""Spot input noise and its main contributors, from the noise1 plot that the
noise bench writes as an ASCII raw file."""

import argparse
import os
import math
import sys

CONSISTENCY = 0.05
LISTED = 6


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        last = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    if points != 1:
        raise NoiseError(f"{path} holds {points} points, one expected")
    names = [line.strip("\t").split("\t")[1] for line in lines[first:last]]
    fields = " ".join(lines[last + 1:]).split()
    if len(names) != count or len(fields) != count + 1:
        raise NoiseError(f"{path}: {count} variables, {len(names)} names, {len(fields) - 1} values")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    for name, value in zip(names, values):
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} is {value}")
    return dict(zip(names, values)) if len(set(names)) == len(names) else _summed(names, values)


def _summed(names, values):
    """Noise sources that share a name add as powers."""
    merged = {}
    for name, value in zip(names, values):
        merged[name] = math.hypot(merged.get(name, 0.0), value)
    return merged


def device(name):
    """onoise_n.xdut.xfold.xmns1.nsg13_hv_nmos_idid -> xdut.xfold.xmns1"""
    parts = name[len("onoise_"):].split(".")
    return ".".join(parts[1:-1]) or parts[0]


def figures(values):
    for key in ("inoise_spectrum", "onoise_spectrum"):
        if key not in values:
            raise NoiseError(f"no {key}")
    input_density = values["inoise_spectrum"]
    output_density = values["onoise_spectrum"]
    if input_density <= 0 or output_density <= 0:
        raise NoiseError("the noise is zero")
    gain = output_density / input_density

    sources = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = set(sources)
    powers = {}
    for name in sources:
        # a device's own total is listed beside its parts, which start with its name
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in totals for index in cuts):
            continue
        key = device(name)
        powers[key] = powers.get(key, 0.0) + (values[name] / gain) ** 2
    total = math.sqrt(sum(powers.values()))
    if abs(total - input_density) > CONSISTENCY * input_density:
        raise NoiseError(f"the contributors add to {total:.4g}, the total is {input_density:.4g}")

    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)
    return input_density, ranked


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_parts.raw"))
    arguments = parser.parse_args(argv)
    try:
        density, ranked = figures(read_raw(arguments.raw))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"en_nv = {density * 1e9:.6g}")
    for name, power in ranked[:LISTED]:
        share = 100 * power / density ** 2
        print(f"contributor {name}: {math.sqrt(power) * 1e9:.3g} nV/rtHz, {share:.1f} % of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
