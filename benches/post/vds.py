"""Largest drain-source voltage of the thick-oxide MOS at the operating point,
from the table that ngspice's `show n : vds` writes."""

import argparse
import math
import os
import sys

from traces import report

# the kit's thin-oxide standard cells sit between dvdd and avss; ngspice cuts
# device names to 20 characters, which keeps this prefix
THIN_OXIDE_PREFIX = "n.xdut.xbody.xbuf_"


class TableError(Exception):
    pass


def read_table(path):
    """Device names and their Vds, block by block."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    devices = {}
    names = None
    for fields in lines:
        if fields[0] == "device":
            names = fields[1:]
        elif fields[0] == "vds":
            if names is None or len(names) != len(fields) - 1:
                raise TableError(f"{path}: a vds row does not match its device row")
            for name, field in zip(names, fields[1:]):
                # resistors and varactors are 'n' devices too, and have no vds
                if set(field) == {"?"}:
                    continue
                try:
                    value = float(field)
                except ValueError:
                    raise TableError(f"{path}: '{field}' is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {name} has vds {field}")
                devices.setdefault(name, []).append(value)
            names = None
    if not devices:
        raise TableError(f"{path} lists no devices")
    return devices


def figures(devices):
    thick = [abs(value) for name, values in devices.items()
             if not name.startswith(THIN_OXIDE_PREFIX) for value in values]
    if not thick:
        raise TableError("no thick-oxide device in the table")
    return {"hv_vds_max_v": max(thick), "hv_devices": len(thick)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "vds_table.txt"))
    arguments = parser.parse_args(argv)
    try:
        result = figures(read_table(arguments.table))
    except TableError as error:
        print(f"vds: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
