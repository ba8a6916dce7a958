"""Every npn13G2 of the circuit is watched by the benches that judge its junctions."""

import glob
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECKS = ["benches/cal.sp", "benches/startup.sp"]


def subcircuits(text):
    cells = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        name, ports, body = match.groups()
        lines = re.sub(r"\n\+", " ", body).splitlines()
        cells[name] = (ports.split(), [line.split() for line in lines if line.strip()])
    return cells


def npn_units():
    """(collector, base, emitter) probe names of every npn13G2 that is not a dummy."""
    cells = {}
    for path in [os.path.join(ROOT, "top", "swale_quad.spice")] + glob.glob(
            os.path.join(ROOT, "build", "xschem", "*.spice")):
        with open(path) as handle:
            cells.update(subcircuits(handle.read()))
    if "ota_core" not in cells:
        raise AssertionError("no netlists in build/xschem: run make first")

    units = set()

    def walk(cell, path, outer):
        ports, body = cells[cell]
        nets = dict(zip(ports, outer))

        def name(net):
            if net in nets:
                return nets[net]
            return f"{path}.{net}"

        for device in body:
            if "npn13G2" in device:
                terminals = [name(net) for net in device[1:4]]
                if all(net is None for net in terminals):
                    continue
                units.add(tuple(terminals))
            elif device[0].lower().startswith("x") and device[-1] in cells:
                walk(device[-1], f"{path}.{device[0]}", [name(net) for net in device[1:-1]])

    # the ground of the benches needs no probe
    top_ports, _ = cells["swale_quad"]
    walk("swale_quad", "xdut", [None if port == "avss" else port for port in top_ports])
    return units


def watched(deck):
    with open(os.path.join(ROOT, deck)) as handle:
        text = handle.read()
    pairs = {}
    for kind, left, right in re.findall(r"^let (vce|vbc)_\w+ = ([\w.]+)(?: - ([\w.]+))?\s*$",
                                        text, re.M):
        pairs.setdefault(kind, set()).add((left, right or None))
    return pairs


class Coverage(unittest.TestCase):
    def test_units_found(self):
        self.assertGreaterEqual(len(npn_units()), 4)

    def test_every_unit_is_watched(self):
        units = npn_units()
        for deck in DECKS:
            pairs = watched(deck)
            for collector, base, emitter in units:
                # a diode-connected unit holds Vce at its Vbe and Vbc at zero
                if base == collector:
                    continue
                with self.subTest(deck=deck, collector=collector):
                    self.assertIn((collector, emitter), pairs.get("vce", set()))
                    self.assertIn((base, collector), pairs.get("vbc", set()))


if __name__ == "__main__":
    unittest.main()
