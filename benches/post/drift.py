"""Offset shift at -40 C and 125 C with the code held from a 27 C trim,
from the offsets that the drift deck prints to its log."""

import argparse
import os
import re
import sys

NAMES = ("drift_offset_27_uv", "drift_offset_cold_uv", "drift_offset_hot_uv")


class DriftError(Exception):
    pass


def offsets(text):
    found = {}
    for name in NAMES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise DriftError(f"{len(values)} lines of {name}, one expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise DriftError(f"{name} is '{values[0]}'") from None
    return found


def figures(found):
    base = found["drift_offset_27_uv"]
    cold = found["drift_offset_cold_uv"] - base
    hot = found["drift_offset_hot_uv"] - base
    return {"shift_uv": max(abs(cold), abs(hot)), "shift_cold_uv": cold, "shift_hot_uv": hot}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.log) as handle:
            result = figures(offsets(handle.read()))
    except OSError as error:
        print(f"drift: cannot read {arguments.log}: {error.strerror}", file=sys.stderr)
        return 1
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
