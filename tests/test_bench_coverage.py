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
    """(hierarchical collector, base, emitter) of every npn13G2 that is not a dummy."""
    with open(os.path.join(ROOT, "top", "swale_quad.spice")) as handle:
        top_ports, top_lines = subcircuits(handle.read())["swale_quad"]
    leaves = {}
    for path in glob.glob(os.path.join(ROOT, "build", "xschem", "*.spice")):
        with open(path) as handle:
            leaves.update(subcircuits(handle.read()))
    if not leaves:
        raise AssertionError("no netlists in build/xschem: run make first")

    units = set()
    for fields in top_lines:
        if not fields[0].lower().startswith("x") or fields[-1] not in leaves:
            continue
        ports, body = leaves[fields[-1]]
        nets = dict(zip(ports, fields[1:-1]))
        for device in body:
            if "npn13G2" not in device:
                continue
            terminals = device[1:4]
            if all(net == "avss" for net in terminals):
                continue

            def name(net, instance=fields[0]):
                if net in nets:
                    outer = nets[net]
                    return None if outer == "avss" else f"xdut.{outer}"
                return f"xdut.{instance}.{net}"

            units.add(tuple(name(net) for net in terminals))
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
                with self.subTest(deck=deck, collector=collector):
                    self.assertIn((collector, emitter), pairs.get("vce", set()))
                    if base != collector:
                        self.assertIn((base, collector), pairs.get("vbc", set()))


if __name__ == "__main__":
    unittest.main()
