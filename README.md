# SWALE-QUAD

SWALE-QUAD is a microwatt fully differential OTA on IHP SG13G2 for the bridge
front end of an automotive pressure sensor in a molded package. Its input pair
is eight npn13G2 units, four a side, placed as an orthogonal centroid ring so
that package stress cancels. The pair drives a folded cascode in thick-oxide
MOS, a continuous-time CMFB holds the outputs at the 1.2 V reference, and a
self-biased PTAT reference biases every block. At every power-up the
calibration logic shorts the inputs and sets an 8-bit trim DAC into the folding
nodes by a binary search on a latched comparator, and the code then holds
until reset. The main figure is the input offset after calibration.

```
            avdd 3.0..3.6 V                                      dvdd 1.08..1.32 V
 inp ──┐                                                           ┌──────────────────┐
 inn ──┤ cal_switches ── input_ring ── folded_cascode ─┬─ outp ──┐ │ swale_cal (SV)   │
       │  (short)        8 x npn13G2   collector        ├─ outn ──┤ │ binary search    │
       │                 + dummies     cascodes, fp/fn  │  5 pF   │ └──┬────────────▲──┘
       │                                  ▲      ▲      │  each   │    │ trim,      │ decision,
       │                         trim_dac ┘      └ cmfb ◄─ vref   │    │ round,     │ ready
       │                      (8 bit + round)                     │    │ short,     │
 clk, rst_n ─► swale_cal                              comparator ◄┘    │ reset,     │
                                  ▲                                    │ strobe     │
                                  └──── level_up ◄─ sg13g2_buf_1 ◄─────┘            │
 ptat_reference ─► bias currents to every block, ready ─► level_down ───────────────┤
                                                    comparator ─► level_down ───────┘
```

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone with an
empty HOME (`signoff run -j 8` on every configuration in `signoff/`, commit
682d84c). Every analog leaf is drawn: each row of swale_quad simulates ota_core,
ptat_reference, trim_dac, comparator, cal_switches, level_up and level_down as
Magic extracts them from their layouts (capacitance only), and only the kit's
sg13g2_buf_1 buffers and the estimated wire loads between the blocks are
SPICE. signoff's own table says "met on the schematic" on every row of
swale_quad because of the configuration's kind, but the netlist that it
simulated for each of those seven cells, `build/signoff/swale_quad/netlists/CELL.spice`,
begins "extracted by Magic". Each figure is the worst over the corners tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 125 C),
and over 20 mismatch seeds where the row has them. The datasheet,
`doc/datasheet.md`, gives minimum, typical and maximum.

| Row | Limit | Worst | Where | Figure from |
|---|---|---|---|---|
| Differential DC gain | at least 70 dB | 81.2 dB (81.2 to 84.5) | fast_hot | ac |
| Unity-gain bandwidth | at least 1 MHz | 2.69 MHz (2.69 to 3.25) | slow_cold | ac |
| Phase margin, differential loop | at least 55 deg | 80.2 deg | fast_hot | ac |
| Phase margin, CMFB loop | at least 50 deg | 58.3 deg | slow_cold | cmloop |
| Output common mode against vref | at most 10 mV | 1.57 mV | fast_hot | ac |
| Input noise at 10 kHz | at most 50 nV/rtHz | 25.8 nV/rtHz | fast_hot | noise |
| Offset after calibration, typical, no mismatch | at most 400 uV | 2.41 uV | tt | cal |
| Offset after calibration, 20 seeds at every corner (locked row, and the 8-bit row) | at most 400 uV, at most 130 uV | 87.4 uV | fast_hot seed 12 | cal |
| Calibration length | at most 200 cycles | 188 cycles | every run | cal |
| Offset before calibration, 20 seeds (stretch) | printed | 4.44 mV largest | tt | cal |
| Trim range at the input, codes 128 to 255 in the fitted step, 20 seeds | at least 11900, 15300 and 20400 uV | 12097, 15854 and 21678 uV | slow_cold seed 6, tt seed 6, fast_hot seed 2 | cal |
| Supply current, idle after calibration | at most 33 uA | 27.9 uA | tt | cal |
| Offset after calibration, avdd ramping over 100 us, rst_n at 5 us | at most 400 uV | 2.41 uV | tt | cal |
| Offset after calibration, avdd ramping over 10 us, rst_n at 5 us | at most 400 uV | 4.97 uV | fast_hot | cal |
| Offset after calibration, 1 us ramp, rst_n high at 0.5 us, before the first clock edge | at most 400 uV | 4.98 uV | fast_hot | cal |
| Output common mode at the end of each reset, from the operating point and after a 10 us ramp | 1.1 to 1.3 V | 1.183 to 1.222 V | fast_hot, slow_cold | cal |
| Trim code, nominal tt | 32 to 223 | 128 | tt | cal |
| Offset shift at -40 C and 125 C after a 27 C trim, 5 seeds (stretch) | at most 300 uV | 106.6 uV | tt seed 5, 125 C | drift |
| MOS share of the offset before trim, sigma of 20 seeds (stretch) | at most 300 uV | 292 uV | tt | mos_share |
| Reference current after ramps of 1 us to 1 ms | at least 0.3 uA | 1.76 uA | slow_cold | startup |
| Reference settling after avdd passes 90 %, ramps of 1 us and 100 us | at most 20 us | 10.1 us | slow_cold, 100 us ramp | startup |
| Reference settling after avdd passes 90 %, ramps of 10 us and 1 ms | at most 20 us | **40.9 us, unmet** (signoff/pending) | slow_cold, 1 ms ramp | startup |
| Reference settling at avdd 3.0 V, fast_hot, ramps of 1 us to 1 ms | at most 20 us | **45.3 us, unmet** (signoff/pending) | 1 ms ramp | startup |
| Start-up injector current after settling | at most 1 % of the reference | 0.00015 % | fast_hot, 1 us ramp | startup |
| npn13G2 Vce in operation (cal and startup) | at most 1.2 V | 0.87 V | slow_cold | cal, startup |
| npn13G2 Vce through the ramps (cal 100 us, startup 1 us to 1 ms) | at most 1.5 V | 0.87 V | slow_cold, 1 us ramp | cal, startup |
| npn13G2 base-collector forward bias in operation | at most 0.3 V | 0.00004 V | slow_cold | cal, startup |
| npn13G2 base-collector forward bias through the ramps (and fast_hot at 3.0 V) | at most 0.3 V | 0.139 V | fast_hot, 1 ms ramp | startup |
| npn13G2 Vce and Vbc at plus and minus 0.5 V input | 1.5 V, 0.3 V | 1.09 V, -0.021 V | tt, slow_cold | overdrive |
| Supply at which ready rises, 2 ms ramp | at most 2.95 V | 2.83 V (falls at 2.66 to 2.69 V) | fast_hot | ready |
| trim_dac at code 128 with round off, and the rounding step | 0.1 unit, 0.9 to 1.1 units | 0.0030 unit, 0.9995 to 1.0003 | slow_cold | dac |
| trim_dac step from code 127 to 128, 20 seeds | 0.5 to 1.5 steps | 0.86 to 1.17 | slow_cold, seed 14 | dac |
| level_up and level_down delay at avdd 3.0 and 3.6 V | at most 100 ns | 7.2 ns, 1.3 ns | slow_cold | level |
| Largest thick-oxide MOS Vds at the operating point (printed) | the kit rates 3.3 V supplies, BVdss at least 5.3 V | 3.6 V | fast_hot | ac |
| Stress offset of the drawn ring, Pi_D = -14e-11 /Pa, 125 C | at most 5 uV | 0.0 uV | worst of eight directions | stress, model of the drawn GDS |
| Stress offset with one ring unit mis-turned (stretch) | printed | 114.6 uV | unit W | stress, model of the drawn GDS |
| Model against transistors on UGBW | at most 10 % | 0.23 % | slow_cold | model |
| Logic bench, 5202 searches | 0 failures | 0 | | logic, Icarus |
| Reset test | 0 unknown outputs | 0 | | reset, Icarus |
| Logic flow: violations, setup and hold slack with a 5 % derate | 0, at least 0 ns | 0, 199.6 ns, 0.126 ns | slow and fast | flow, OpenROAD |
| Unity-gain bandwidth of the core alone | at least 1 MHz | 3.01 MHz | fast_hot | core, ota_core's configuration |
| Ring junctions at plus and minus 0.5 V, core alone, with slow MOS and fast passives | 0.3 V, 1.5 V | -0.017 V, 1.09 V | slow_mos_fast_passives, slow_cold | core_overdrive, ota_core's configuration |
| Reference current after a 10 us ramp, ptat_reference alone | at least 1 uA | 1.76 uA | slow_cold | its own configuration |
| trim_dac balance at code 128, alone | at most 0.1 unit | 0.0030 unit | slow_cold | its own configuration |
| Comparator decisions at plus and minus 0.1 mV, alone | 0 wrong | 0 | every corner | its own configuration |
| Input short's on-resistance, cal_switches alone | at most 20 kOhm | 1.62 kOhm | slow_cold | its own configuration |
| level_up and level_down delay, each alone | at most 100 ns | 6.8 ns, 1.3 ns | slow_cold | their own configurations |
| DRC, LVS of ota_core and the six other drawn leaves | zero errors, match | zero errors, match | | signoff, kit's KLayout deck, Magic and netgen |
| Planted faults | each caught | 4 of 4 | | signoff faults check |

That CI run took 80 minutes (4789 s) on this machine's eight cores and 556
minutes of CPU. It ended SIGNOFF PASS for ota_core, ptat_reference, trim_dac, comparator,
cal_switches, level_up and level_down, and SIGNOFF OPEN for swale_quad, whose
only failed rows are the two reference-settling rows above: with
ptat_reference extracted, a 30 ns glitch of the reference current when ready
switches sets the settling figure of the 1 ms ramps (design note "Reference
current glitch at ready's edge, extracted"), missed after three recorded
attempts and listed in `signoff/pending`. The CI time is above the 30 minutes
aimed for: the 68 calibration transients took 364 s each on average in that
run, eight at a time, and 260 s of CPU at tt rerun two at a time (design note
"Calibration run time").

Against the previous CI run (commit 9c807c1: 6-bit trim, ota_core the only
extracted cell) the 8-bit DAC's full current, 1.6 uA into the folding nodes,
lowers the gain from 92.2 to 81.2 dB worst (design review D8), and the
extracted DAC's tail wiring on fp and fn lowers the non-dominant pole from
about 38 to 18 MHz at tt, so the differential margin falls from 85.4 to
80.2 degrees and the UGBW from 2.74 to 2.69 MHz worst (design note
"trim_dac layout: dummies in the gate ladder, small pads").

Rows not met are listed in `signoff/pending`, which CI prints.

## Using it

The project needs the `signoff` command, the project's sign-off tool, besides
ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`, by default `/opt/orfs/flow`), GNU make,
Python 3 with KLayout's Python module, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. The
simulation post scripts and the model use Python's standard library, the
layout scripts and the stress reader KLayout's module, and the datasheet's
plots matplotlib (`python3 -m pip install matplotlib`).

| Command | Does |
|---|---|
| `make calibrate` | builds everything and runs the one static calibration transient at tt, from the operating point with no supply ramp; it prints the offset before trim (`pretrim_uv`) and after it (`offset_uv`). With every leaf extracted the transient alone took 264 s of CPU here (signoff sim, cal, tt, at 37e2428), about 5 minutes on one core |
| `make test` | builds everything and runs the tests of the project's own measurements, the model and the stress reader |
| `make layout` | runs the Magic scripts in `layout/` and writes `build/gds/ota_core.gds` and a GDS of every other drawn leaf |
| `make rules` | prints two of the kit's rules measured on every drawn cell (LU.b distance, space beside wide lines); the kit's DRC run by signoff is the gate |
| `make flow` | takes the calibration logic through the kit's OpenROAD flow and prints its violations and slack |
| `make plots` | redraws the layout pictures (the core, and a sheet of the other drawn leaves), and the datasheet's curves from the last `signoff run` of swale_quad |
| `make crossings` | runs the short benches at the crossing corners of `benches/crossings.toml`, outside CI; the results are in `doc/crossings.md` |
| `bash .ci/run` | the CI job: builds from source, runs `make test` and `make rules`, prints the open items and runs `signoff run` on each configuration in `signoff/` |

## Pins

| Pin | Level | Use |
|---|---|---|
| avdd, avss | 3.0 to 3.6 V, 0 V | analog supply; avss is the one ground and the substrate |
| dvdd | 1.08 to 1.32 V | calibration logic and the kit's standard cells |
| inp, inn | avdd/2 | bridge outputs, within plus and minus 0.5 V of each other |
| vref | 1.2 V | output common-mode target, also the ready detector's reference |
| clk, rst_n | dvdd | 500 kHz clock and power-on reset |
| outp, outn | avdd | outputs, 5 pF each |
| done, limit, trim[7:0] | dvdd | calibration finished, search ended on code 0 or 255, and the code held |

## Calibration

| Phase | Cycles | Action |
|---|---|---|
| reset | while rst_n is low, and 2 more for the reset synchroniser | inputs shorted, outputs reset, rounding unit on, code 128 |
| wait | 32 after a synchronised ready | as in reset; the wait starts again whenever ready falls before done |
| each bit, MSB first | 2 + 16 + 1 | trial bit set with the outputs reset, 16 cycles of integration, one strobe; the bit is kept when outp ends above outn |
| done | until rst_n falls | rounding unit off, short released, done high, limit set on code 0 or 255 |

A code bit steers its current into fp when set, which lowers outp against
outn, so an output still above after integration means the trial code falls
short and the bit is kept. A fixed unit into fn balances code 128 with the
rounding unit off, so the held levels include zero. The rounding unit adds
one more unit into fn during the search, half a step, so that the search ends
on the nearest code. rst_n asserts every flop at once and is released through
two flops on clk, so it may rise before the clock starts. With the supply up
at reset the search takes 188 cycles from rst_n, two for the reset
synchroniser and two for the ready synchroniser. The wait after ready is 32
cycles because a 10 us ramp showed the common-mode loop still recovering at
the first output reset after a 16-cycle wait.

## Blocks

| Cell | Source | Content |
|---|---|---|
| input_ring | `cells/input_ring.py` writes the schematic | eight npn13G2 units in the ring plan, 17 dummies of the 5 x 5 grid |
| folded_cascode | `cells/folded_cascode.sch` | tail, NMOS collector cascodes biased one Vbe replica above e, PMOS folding sources and cascodes, cascoded NMOS sinks with a fixed part on nb and a share under cmc, and a start-up hold that ties each side's collectors to its bases until the tail bias is up and the bases are above about 0.9 V |
| cmfb | `cells/cmfb.sch` | two degenerated differential-difference pairs into an NMOS mirror, whose difference current integrates on cmc with a series RC zero |
| ota_core | `cells/ota_core.sch` | input_ring, folded_cascode and cmfb, with the CMFB's sense inputs as pins of their own; drawn in `layout/` |
| ptat_reference | `cells/ptat_reference.py` writes the schematic | 1:8 delta-Vbe core with NMOS collector cascodes, start-up injector, three PTAT current sinks, ready detector |
| trim_dac | `cells/trim_dac.py` writes the schematic | 257 PMOS units of 6.25 nA at 27 C (1u/100u, strong inversion): 255 binary-weighted and steered by PMOS pairs, the rounding unit and a fixed unit into fn, mirrored from a 2 uA master |
| comparator | `cells/comparator.py` writes the schematic | StrongARM latch with PMOS inputs, sense inverters and a NAND latch |
| cal_switches | `cells/cal_switches.sch` | input short (both bases on inn) and output reset |
| level_up, level_down | `cells/level_up.sch`, `cells/level_down.sch` | dvdd to avdd and back, thick-oxide MOS |

The top level, `top/swale_quad.spice`, places the cells, the kit's standard
cell buffers between the logic and level_up, and estimated wire loads between
blocks. It closes the common-mode loop by joining the core's sense pins to
the outputs in `swale_quad`, around `swale_quad_open`, so that a bench can open
the loop there. The logic is `rtl/swale_cal.sv`; every top-level transient
runs it in Icarus through ngspice's d_cosim.

## Layout

The OTA core, `ota_core` (`cells/ota_core.sch`), holds input_ring,
folded_cascode and cmfb and is drawn in Magic from the kit's npn13G2 cell and
the kit's device generators. Each block has a short script in `layout/`, and
`layout/ota_core.tcl` places the three and wires them on Metal3 and Metal4.
Every other analog leaf is drawn the same way by a script of its own. Every
row of `signoff/swale_quad.toml` simulates each drawn cell extracted, and each
has an analog configuration of its own, `signoff/NAME.toml`, with its DRC,
LVS and one row on the block alone. The top level stays SPICE with estimated
wire loads between the blocks. Each size below is the bounding box of the
block's GDS from `make layout` in the CI run at 682d84c, read with KLayout.

| Block | Size | Matching |
|---|---|---|
| input_ring | 54.4 x 62.4 um | 5 x 5 grid on a 10 um pitch, sides A A B B A A B B from north, units turned 0 and 90 degrees in turn, 17 dummies, bases and collectors on buses that are turned copies of one another |
| folded_cascode | 116.0 x 80.6 um | folding sources and sinks in common-centroid arrays mirrored about the axis between the two signal halves, cascode pairs stacked across it, dummies at the row ends |
| cmfb | 111.0 x 53.4 um | the four input devices in a common-centroid quad of split halves with dummies, tails and mirror with dummies, resistors as equal strips between dummy strips, the MIM over the resistor field |
| ota_core | 250 x 170 um | the ring left of the folded cascode with its cn and the fold's cn on one row, the cmfb above the fold with the cmc pads aligned |
| ptat_reference | 191.5 x 145.3 um | npn13G2 1:8 as a 3 x 3 common centroid of the kit's cell on a 10 um pitch, Q1 in the centre, substrate ties in every channel; MP1 and MP2 a 2 x 4 common centroid of five-finger units, MP1C and MP2C A B B A of ten-finger units, each row between dummies, every mirror finger as wide as in the schematic; resistors as straight strips between dummy strips, the MIM capacitors over the npn array |
| comparator | 18.3 x 55.4 um | input pair as a cross-quad of four 5u/1u halves with dummies, mirrored about the cell's axis with the cross-coupled latch, the reset switches and the sense inverters; dp lengthened by 0.23 um to even its extracted capacitance with dn |
| cal_switches | 18.0 x 20.7 um | the inp switch and the inn switch mirrored about an axis with the bp to bn short centred on it, so the two base paths are mirror images (3.87 and 3.86 fF of wiring on bp and bn, summed from the extracted netlist of the CI run at 682d84c) |
| level_up | 19.3 x 17.3 um | the cross-coupled halves mirrored about the axis between their drains, the dvdd input inverter in a well of its own |
| level_down | 5.9 x 11.7 um | two dvdd inverters in one well |
| trim_dac | 205.5 x 245.2 um | the 257 units in one array of 131 rows of two 1u/100u fingers sharing a source, in five bands between n taps, each bit's units in pairs that are point-symmetric about the array's centre, dummy rows at both ends; the master's 31 fingers below, at one corner |

![ota_core layout](doc/plots/ota_core_layout.png)

![The other drawn leaves](doc/plots/leaves_layout.png)

## Benches

| Bench | Prints |
|---|---|
| `benches/ac.sp` | differential gain, unity-gain bandwidth and phase margin in unity feedback, output common-mode error, largest thick-oxide Vds |
| `benches/cmloop.sp` | common-mode loop crossover and phase margin, with a series injection at the core's sense pins |
| `benches/startup.sp` | reference current and settling after ramps of 1 us to 1 ms, injector share, npn13G2 Vce and Vbc |
| `benches/ready.sp` | the supply at which ready rises and falls on 2 ms ramps, reference and level_down alone |
| `benches/noise.sp` | input noise at 10 kHz and its six largest contributors |
| `benches/dac.sp` | trim_dac alone: the unit current, the differential current at code 128 with round off, the rounding step in units, and the step from code 127 to 128 in mean steps |
| `benches/level.sp` | level_up and level_down delays and level_up's swing |
| `benches/cal.sp` | the whole circuit through calibration: offset after and before trim, the DAC unit at the input, cycles, code, idle current, output common mode at the end of each reset, npn13G2 junctions |
| `benches/mos_share.sp` | the offset before trim with every npn13G2 at its nominal area |
| `benches/drift.sp` | trim by operating points at 27 C, then the offset shift at -40 C and 125 C |
| `benches/overdrive.sp` | npn13G2 junctions with the input swept over plus and minus 0.5 V |
| `benches/core.sp` | ota_core alone in unity feedback with 5 pF on each output |
| `benches/model.py` | the model's block simulations (transconductance into shorted outputs, output impedance, noise, trim step), its fit and its error against a transistor AC run of its own |
| `benches/stress.py` | the package-stress offset of the drawn ring from its GDS, and the same ring with one unit mis-turned |
| `benches/logic/run.sh logic` | the self-checking bench of the calibration logic around a model of the analog, in Icarus |
| `benches/logic/run.sh reset` | the reset test, which counts unknown outputs, in Icarus |
| `flow/run.sh` | the calibration logic through the kit's OpenROAD flow: violations, and setup and hold slack at the slow and fast corners with a 5 % derate |

The offset after trim is measured by ratio: the output slope at zero input
against the slope with a 1 mV bridge step, so that gm and the load cancel and
a dead or railed amplifier gives no figure. The step follows done by 10 us
and the run ends 12 us later. Each trial of the search is read the same way,
a straight-line fit over the eight trials against their DAC levels gives the
unit at the input, and the offset before trim is the first trial's reading
with its rounding unit taken out. The noise figure is from .noise and does
not include the bridge's own resistance; ngspice has no periodic noise
analysis, so the noise of the clocked circuit is an estimate from .noise.
`benches/post` holds the scripts that turn the benches' traces into figures,
and `tests` their tests. The block benches of the drawn leaves are in
`benches/blocks`, and the DAC alone is read by `benches/dac.sp`.

## Model

`model/swale.py` holds the amplifier's equations: the open-loop response
Gm Ro with the output pole and one non-dominant pole, the unity-gain
frequency in closed form, the input noise as the ring's shot noise plus the
rest of the circuit's noise current over Gm, and the code and residual that
the search leaves for a given offset. `benches/model.py` fits Gm, Ro, the
output capacitance, the non-dominant pole and the trim step at each corner
from block simulations of the circuit, and compares the model's unity-gain
bandwidth with a transistor AC run. `model/stress.py` reads the drawn ring's
GDS and gives its package-stress offset. Both have tests with known answers in
`tests/`.

## Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the
project, and each must fail a row that passes without it. The figures below
are from the faults check of the CI run at 682d84c.

| Fault | Slip | Caught by |
|---|---|---|
| fold_bias_one_finger | ptat_reference's fold bias mirror drawn with one finger of four, in its schematic and its layout | ugbw (0.69 to 0.83 MHz) |
| dac_fixed_unit_swapped | the gates of trim_dac's fixed-unit switches swapped in its layout | dac_balance (2.0 units) |
| misturned_ring_unit | one unit of the ring table turned the wrong way, which LVS still matches | stress_offset (114.5 uV) |
| cal_logic_no_trial_bit | the logic never sets the next trial bit | logic_bench (5076 failures) |

## Design notes

`doc/design_review.rst` holds the reviews of the plan and of the first
circuit, `doc/crossings.md` the crossing runs, and `doc/notes` a short note on
each design failure met so far, with its cause and fix.
