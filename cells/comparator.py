#!/usr/bin/env python3
"""Writes cells/comparator.sch: a StrongARM latch with an hv PMOS input pair,
sense inverters and a NAND latch that holds the decision."""
import sys

sizes = dict(
    inv_wn="1u", inv_wp="1u", inv_l="1u",
    tail_w="1u", tail_l="4u",
    in_w="10u", in_l="1u",
    xp_w="2u", xp_l="1u",
    xn_w="2u", xn_l="1u",
    rst_w="1u", rst_l="0.45u",
    sense_wn="1u", sense_wp="2u", sense_l="0.45u",
    nand_wn="2u", nand_wp="1u", nand_l="0.45u",
    out_wn="1u", out_wp="2u", out_l="0.45u",
)
s = sizes

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {written by cells/comparator.py} -900 -760 0 0 0.25 0.25 {}"]
label_count = [0]

def lab(x, y, net, right):
    label_count[0] += 1
    rot = "2 0" if right else "0 0"
    lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{label_count[0]} lab={net}}}")

def mos(kind, name, x, y, w, l, d, g, src, b, note=None):
    sym = f"sg13g2_pr/sg13_hv_{kind}.sym"
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model=sg13_hv_{kind} spiceprefix=X}}")
    if kind == "nmos":
        lab(x + 20, y - 30, d, True); lab(x + 20, y + 30, src, True)
    else:
        lab(x + 20, y - 30, src, True); lab(x + 20, y + 30, d, True)
    lab(x - 20, y, g, False)
    lab(x + 20, y, b, True)
    if note:
        lines.append(f"T {{{note}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")

# ports, in subcircuit order
for i, (sym, net) in enumerate([("ipin", "inp"), ("ipin", "inn"), ("ipin", "strobe"),
                                 ("opin", "decision"), ("iopin", "avdd"), ("iopin", "avss")]):
    lines.append(f"C {{{sym}.sym}} -900 {-600 + 60 * i} 0 0 {{name=p{i + 1} lab={net}}}")

# strobe inverter
mos("pmos", "MSP", -500, -400, s["inv_wp"], s["inv_l"], "strobe_b", "strobe", "avdd", "avdd")
mos("nmos", "MSN", -500, -200, s["inv_wn"], s["inv_l"], "strobe_b", "strobe", "avss", "avss",
    "strobe inverter: long l cuts crossbar charge")

# strongarm latch
mos("pmos", "MT", 100, -600, s["tail_w"], s["tail_l"], "tail", "strobe_b", "avdd", "avdd",
    "tail: long l limits evaluation current")
mos("pmos", "MIP", 0, -400, s["in_w"], s["in_l"], "dp", "inp", "tail", "avdd")
mos("pmos", "MIN", 200, -400, s["in_w"], s["in_l"], "dn", "inn", "tail", "avdd",
    "input pair: 10 um2 each for offset")
mos("pmos", "MXP", 0, -200, s["xp_w"], s["xp_l"], "no", "yes", "dp", "avdd")
mos("pmos", "MXN", 200, -200, s["xp_w"], s["xp_l"], "yes", "no", "dn", "avdd")
mos("nmos", "MLN", 0, 0, s["xn_w"], s["xn_l"], "no", "yes", "avss", "avss")
mos("nmos", "MLY", 200, 0, s["xn_w"], s["xn_l"], "yes", "no", "avss", "avss",
    "latch pairs: l=1u for matching")
mos("nmos", "MRP", 500, -400, s["rst_w"], s["rst_l"], "dp", "strobe_b", "avss", "avss")
mos("nmos", "MRN", 700, -400, s["rst_w"], s["rst_l"], "dn", "strobe_b", "avss", "avss",
    "reset: minimum size")
mos("nmos", "MRO", 500, 0, s["rst_w"], s["rst_l"], "no", "strobe_b", "avss", "avss")
mos("nmos", "MRY", 700, 0, s["rst_w"], s["rst_l"], "yes", "strobe_b", "avss", "avss")

# latch output inverters, so that the sr latch state never loads yes and no
mos("pmos", "MYP", 1000, -400, s["sense_wp"], s["sense_l"], "set_n", "yes", "avdd", "avdd")
mos("nmos", "MYN", 1000, -200, s["sense_wn"], s["sense_l"], "set_n", "yes", "avss", "avss")
mos("pmos", "MCP", 1200, -400, s["sense_wp"], s["sense_l"], "clear_n", "no", "avdd", "avdd")
mos("nmos", "MCN", 1200, -200, s["sense_wn"], s["sense_l"], "clear_n", "no", "avss", "avss",
    "sense inverters: trip above shared rise")

# output sr latch, nand pair
mos("pmos", "MPA1", 1500, -600, s["nand_wp"], s["nand_l"], "q", "set_n", "avdd", "avdd")
mos("pmos", "MPA2", 1700, -600, s["nand_wp"], s["nand_l"], "q", "qb", "avdd", "avdd")
mos("nmos", "MNA1", 1500, -400, s["nand_wn"], s["nand_l"], "q", "set_n", "nand_a", "avss")
mos("nmos", "MNA2", 1500, -200, s["nand_wn"], s["nand_l"], "nand_a", "qb", "avss", "avss")
mos("pmos", "MPB1", 1900, -600, s["nand_wp"], s["nand_l"], "qb", "clear_n", "avdd", "avdd")
mos("pmos", "MPB2", 2100, -600, s["nand_wp"], s["nand_l"], "qb", "q", "avdd", "avdd")
mos("nmos", "MNB1", 1900, -400, s["nand_wn"], s["nand_l"], "qb", "clear_n", "nand_b", "avss")
mos("nmos", "MNB2", 1900, -200, s["nand_wn"], s["nand_l"], "nand_b", "q", "avss", "avss")
lines.append("T {sr latch: minimum size, holds through reset} 1440 -700 0 0 0.2 0.2 {}")

# output buffer
mos("pmos", "MOP", 2300, -400, s["out_wp"], s["out_l"], "decision", "qb", "avdd", "avdd")
mos("nmos", "MON", 2300, -200, s["out_wn"], s["out_l"], "decision", "qb", "avss", "avss",
    "output buffer to level_down")

path = sys.argv[1] if len(sys.argv) > 1 else "cells/comparator.sch"
with open(path, "w") as handle:
    handle.write("\n".join(lines) + "\n")
