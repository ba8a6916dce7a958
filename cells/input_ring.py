#!/usr/bin/env python3
"""Writes cells/input_ring.sch from the ring plan below.

The schematic places each unit where the layout will, on the 5 x 5 grid,
so the plan is read once here and again by the layout and stress scripts.
"""
import sys

# inner ring, clockwise from north: (name, column, row, side, turn in degrees)
UNITS = [
    ("N", 0, 1, "A", 0),
    ("NE", 1, 1, "A", 90),
    ("E", 1, 0, "B", 0),
    ("SE", 1, -1, "B", 90),
    ("S", 0, -1, "A", 0),
    ("SW", -1, -1, "A", 90),
    ("W", -1, 0, "B", 0),
    ("NW", -1, 1, "B", 90),
]

SIDE_NETS = {"A": ("cp", "bp"), "B": ("cn", "bn")}
PORTS = [("ipin", "bp"), ("ipin", "bn"), ("iopin", "cp"), ("iopin", "cn"),
         ("iopin", "e"), ("iopin", "avss")]
PITCH = 260


def dummies():
    for row in range(2, -3, -1):
        for column in range(-2, 3):
            if max(abs(row), abs(column)) != 1:
                yield column, row


def unit(lines, name, x, y, nets, note):
    collector, base, emitter = nets
    lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 "
                 f"{{name=Q{name} model=npn13G2 spiceprefix=X Nx=1}}")
    for dx, dy, net, flip in ((20, -30, collector, 1), (-20, 0, base, 0),
                              (20, 30, emitter, 1), (20, 0, "avss", 1)):
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                     f"{{name=l{name}_{dx}_{dy} lab={net}}}")
    lines.append(f"T {{{note}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")


def main(path):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{written by cells/input_ring.py from its ring plan}} -700 -820 0 0 0.25 0.25 {{}}",
             f"T {{side A: N NE S SW, side B: E SE W NW; units turn 0 90 0 90 going round}} "
             f"-700 -790 0 0 0.25 0.25 {{}}",
             f"T {{one instance a unit, because the kit draws area mismatch per instance}} "
             f"-700 -760 0 0 0.25 0.25 {{}}"]

    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -900 {-600 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    for name, column, row, side, turn in UNITS:
        collector, base = SIDE_NETS[side]
        unit(lines, name, column * PITCH, -row * PITCH, (collector, base, "e"),
             f"{name} side {side} {turn} deg")

    for index, (column, row) in enumerate(dummies()):
        unit(lines, f"DUM{index}", column * PITCH, -row * PITCH, ("avss", "avss", "avss"),
             "dummy")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells/input_ring.sch")
