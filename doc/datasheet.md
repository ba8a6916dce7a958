# SWALE-QUAD datasheet

SWALE-QUAD is a fully differential operational transconductance amplifier on
IHP SG13G2 for the bridge front end of a pressure sensor in a molded package.
Its input pair is eight npn13G2 units in an orthogonal centroid ring, so that
the piezojunction shift that mold stress puts on the units cancels between
the two sides. A folded cascode in thick-oxide MOS gives the gain, a
continuous-time CMFB holds the outputs at the 1.2 V reference, and a PTAT
reference biases every block. At every power-up the calibration logic shorts
the inputs and sets an 8-bit current trim into the folding nodes by a binary
search on a latched comparator. The offset left after calibration lies within
half a trim step, and the code holds until the next reset.

The IP is the SPICE top level `swale_quad` (`top/swale_quad.spice`) with its
xschem leaf cells, the drawn OTA core `ota_core`, and the SystemVerilog
calibration logic `swale_cal` (`rtl/swale_cal.sv`).

## Block diagram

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| avss | supply | 0 V | analog ground and substrate, the one ground of the IP |
| dvdd | supply | 1.08 to 1.32 V | calibration logic, standard-cell buffers and the low side of the level shifters |
| inp, inn | input | avdd/2 | bridge outputs, differential input within plus and minus 0.5 V |
| vref | input | 1.2 V | output common-mode target and the ready detector's reference |
| outp, outn | output | common mode at vref | differential outputs, for 5 pF each |
| clk | input | dvdd | 500 kHz calibration clock |
| rst_n | input | dvdd | reset, low active; asserts at once and is released through two flops on clk |
| done | output | dvdd | calibration finished, the code is held |
| limit | output | dvdd | the search ended on code 0 or 255, so the offset may lie outside the trim range |
| trim[7:0] | output | dvdd | the held code, for test |

Between `swale_quad` and `swale_cal` the signals trim[7:0], round, short,
reset and strobe go from the logic to the analog, and decision and ready come
back. In a system the two are placed side by side with these nets joined.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Input common mode | | avdd/2 | | V |
| Differential input | -0.5 | | 0.5 | V |
| vref | | 1.2 | | V |
| Load on each output | | 5 | | pF |
| Clock frequency | | 500 | | kHz |
| avdd ramp at power-up | 1 | | 1000 | us |

The differential input range is set by the npn13G2 emitter-base junction,
which breaks down at 1.0 V minimum (plan review R11). rst_n may rise at any
time, before the clock starts as well, and the calibration waits for ready in
any case.

## Electrical characteristics

Every figure below comes from the CI run at commit 682d84c, `signoff run` on
every configuration in `signoff/` in a fresh clone. Each is simulated on the
whole circuit with every analog leaf (ota_core, ptat_reference, trim_dac,
comparator, cal_switches, level_up, level_down) extracted from its layout by
Magic (capacitance only); only the kit's standard-cell buffers and the
estimated wire loads between the blocks are SPICE. Min and max are taken over
the corners tt (3.3 V, 27 C), slow_cold (ss, wcs, 3.0 V, -40 C) and fast_hot
(ff, bcs, 3.6 V, 125 C), and over the 20 mismatch seeds of each corner where
the row has them. Typ is tt.

| Parameter | Min | Typ | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|
| Differential DC gain | 81.2 | 83.1 | 84.5 | dB | at least 70 | ac |
| Unity-gain bandwidth, 5 pF each output | 2.69 | 2.97 | 3.25 | MHz | at least 1 | ac |
| Phase margin, differential loop | 80.2 | 80.4 | 80.5 | deg | at least 55 | ac |
| Phase margin, CMFB loop | 58.3 | 61.3 | 66.2 | deg | at least 50 | cmloop |
| Output common mode against vref | 1.31 | 1.39 | 1.57 | mV | at most 10 | ac |
| Input noise at 10 kHz | 21.2 | 23.2 | 25.8 | nV/rtHz | at most 50 | noise (.noise) |
| Offset after calibration, every corner and seed | 2.42 | 2.41 | 87.4 | uV | at most 400, and at most 130 for the 8-bit trim | cal |
| Trim step at the input | 101 | 130 | 175 | uV | | model bench |
| Calibration length from rst_n, supply up | | 188 | | cycles | at most 200 | cal |
| Offset shift at -40 C and 125 C after a 27 C trim, 5 seeds | | | 106.6 | uV | stretch, at most 300 | drift |
| Supply current, idle after calibration | 18.2 | 27.9 | 44.5 | uA | at most 33 at tt | cal |
| Reference current after a supply ramp | 1.76 | 2.49 | 3.66 | uA | at least 0.3 | startup |
| Reference settling after avdd passes 90 % | | | 45.3 | us | at most 20; unmet on 1 ms ramps, see Caveats | startup |
| avdd at which ready rises, 2 ms ramp | 2.81 | 2.81 | 2.83 | V | at most 2.95 | ready |
| avdd at which ready falls, 2 ms ramp | 2.66 | 2.67 | 2.69 | V | | ready |
| trim_dac step from code 127 to 128, in mean steps | 0.86 | | 1.17 | steps | 0.5 to 1.5 | dac, 20 seeds a corner |
| Stress offset of the drawn ring, Pi_D = -14e-11 /Pa, 125 C | | 0.0 | | uV | at most 5 | stress, model of the drawn GDS |
| Stress offset with one ring unit mis-turned | | 114.6 | | uV | printed | stress, model of the drawn GDS |
| Model against transistors on unity-gain bandwidth | | 0.22 | 0.23 | % | at most 10 | model bench |

The offset before calibration is the first trial's reading with its rounding
unit taken out, and the trim range at the input is the shorter side of the
DAC's span, codes 128 to 255, 127 of the steps fitted over the seed's own eight
trials. With the 8-bit trim the range covers the offset before trim to
between 8.6 and 8.8 times its 20-seed sigma at every corner (design review D1
and D4). `make plots` prints the table below from the cal folders of the same
CI run (sample sigma, smallest range of the 20 seeds over that sigma):

| Corner | Sigma of the offset before trim, 20 seeds | Largest offset before trim | Trim range at the input, smallest of 20 seeds | Range in sigmas | Offset after calibration, median and largest |
|---|---|---|---|---|---|
| slow_cold | 1.41 mV | 3.50 mV | 12.10 mV | 8.6 | 25.0 and 53.8 uV |
| tt | 1.83 mV | 4.44 mV | 15.85 mV | 8.7 | 40.4 and 63.5 uV |
| fast_hot | 2.45 mV | 5.85 mV | 21.68 mV | 8.8 | 48.1 and 87.4 uV |

The offset after calibration is the input-referred offset measured by ratio
after done, the output slope at zero input against the slope with a 1 mV
bridge step, so that the transconductance and the load cancel. The noise is
the input-referred density from `.noise` with the logic held at code 128,
round off, and no clock. ngspice has no periodic noise analysis, so the noise of the
clocked circuit is an estimate from `.noise`.

![Loop gain at the three corners](plots/loop_gain.png)

![Input noise at the three corners](plots/input_noise.png)

## Calibration

Calibration starts by itself once rst_n is high and the reference reports
ready. The logic shorts both bases to inn, resets the outputs and turns on a
rounding unit of half a step, then searches the code MSB first. For each bit
the trial bit is set, the outputs are reset for 2 cycles, they integrate the
residual offset on the 5 pF loads for 16 cycles, and the comparator is
strobed once. A bit is kept when outp ends above outn. At done the rounding
unit turns off, the short is released and the code holds until rst_n falls.

| Phase | Cycles | State |
|---|---|---|
| reset | while rst_n is low, and 2 more for the synchroniser | inputs shorted, outputs reset, rounding unit on, code 128 |
| wait | 32 after ready, which has a two-flop synchroniser of its own | as in reset; the wait starts again whenever ready falls before done |
| each bit, MSB first | 2 + 16 + 1 | trial bit set, outputs reset, 16 cycles of integration, one strobe |
| done | until rst_n falls | rounding unit off, short released, done high, limit set on code 0 or 255 |

With the supply already up when rst_n rises, done comes after 188 cycles
(376 us at 500 kHz). When rst_n rises during a supply ramp, the search
starts 32 cycles after ready. On a 100 us ramp with rst_n high at 5 us, done
came 229 cycles after rst_n at tt and 234 at slow_cold, about 45 of them spent
waiting for the supply (CI run at 682d84c). The wait is
twice the plan's, because a 10 us ramp showed the common-mode loop still
recovering at the first output reset (design note "Output common mode after a
fast supply ramp"). A code bit steers its unit into fp when set, and code 128
with the rounding unit off is balanced by a fixed unit into fn, so the held
levels include zero. The rounding unit makes the search end on the nearest
code.

![A calibration at tt](plots/calibration.png)

![Offsets before and after calibration](plots/offsets.png)

## Model

`model/swale.py` describes the amplifier by its equations, with parameters
fitted at each corner from block simulations of the circuit in the model's
own command bench (`benches/model.py`). The transconductance Gm is read into
shorted outputs, the output resistance Ro and capacitance from opposite test
currents into the outputs, the non-dominant pole f2 from the phase of Gm at
the crossover, and the trim step from the input that cancels one code step.

A(f) = Gm / (1 + j f/f2) x Ro / (1 + j 2 pi f Ro C), with C = Co + CL

en^2 = 4 k T / Gm + in^2 / Gm^2

Vres = Vos - s (n - 128), with n = clip(128 + round(Vos / s), 0, 255)

| Parameter | slow_cold | tt | fast_hot | Unit |
|---|---|---|---|---|
| Gm | 87.2 | 96.0 | 105.3 | uS |
| Ro | 0.19 | 0.15 | 0.11 | GOhm |
| Co, beside the 5 pF load | 0.092 | 0.090 | 0.089 | pF |
| f2 | 16.2 | 17.8 | 19.0 | MHz |
| DC gain, model | 84.5 | 83.1 | 81.2 | dB |
| Unity-gain bandwidth, model | 2.688 | 2.960 | 3.247 | MHz |
| Unity-gain bandwidth, transistors | 2.694 | 2.966 | 3.252 | MHz |
| Ring shot noise at the input, 4kT/Gm | 12.2 | 13.1 | 14.4 | nV/rtHz |
| Trim step s at the input | 101 | 130 | 175 | uV |
| Residual bound s/2 | 50 | 65 | 88 | uV |

The figures come from the model bench of the same CI run (signoff run,
model, at each corner), with every analog leaf extracted. Against the 6-bit
circuit of commit 9c807c1, Ro is about a third as large, because the 8-bit
DAC's 1.6 uA flows at every code (design review D8), and f2 is about half as
high, because of the extracted DAC's tail wiring on fp and fn. The model's
noise term in is fitted to the transistor noise at each corner, so the model
gives the split of the noise between the ring and the rest of the circuit
(about a third of the power is the ring's), not an independent figure.

## Package stress

The stress reader (`model/stress.py`) opens the drawn ring's GDS with
KLayout's database, finds each npn13G2 instance, takes its position and the
long axis of its emitter window from the layout, and traces its base and
collector through Metal1 to Metal4 to the labelled nets, so the side of each
unit comes from the metal and not from the plan. It applies dIs/Is = Pi_D
(sigma_xx - sigma_yy) in each unit's own axes, with sigma_xx falling
quadratically from -140 MPa at the die centre to -80 MPa at the edge of a
2 mm die, sigma_yy = 0.6 sigma_xx, and the ring 600 um from the die centre in
eight directions. The offset is Vt ln(IsA / IsB) at 125 C.

The reader takes the ring as it is placed in the drawn core: it reads the
ring cell's units and traces from build/gds/ota_core.gds and moves and turns
them with the ring instance's transformation, so a ring placed turned or
mirrored in the core is read as it will be made. The figures come from the
stress bench of the CI run at 682d84c (signoff run, stress, which reads
build/gds/ota_core.gds).

| Case | Offset | Unit |
|---|---|---|
| Drawn ring, Pi_D = -14e-11 /Pa, worst of eight directions | 0.0 | uV |
| Drawn ring, Pi_D = -10e-11 /Pa | 0.0 | uV |
| One unit mis-turned, worst unit and direction (unit W, ring at 0 degrees from the die centre) | 114.6 | uV |

The four units of each side sit on the corners and edges of the ring with two
of each orientation, so a uniform field and a linear gradient cancel within
each side, and a field that is quadratic in the distance from any point gives
both sides the same sum. The field of the specification is of that form, so
the drawn ring reads zero to the printed precision. One unit turned the wrong
way leaves 114.6 uV, about two thirds of a trim step at 125 C, which LVS and
DRC cannot see.

## Layout

Every analog leaf is drawn in Magic by a short script of its own from the
kit's device generators and npn13G2 cell, and the OTA core, ota_core, places
and wires the input ring, the folded cascode and the CMFB. Every drawn cell
passes the kit's KLayout DRC deck with zero errors and matches its schematic
in Magic and netgen, and every row of swale_quad simulates it extracted (CI
run at 682d84c, `signoff run` on each configuration in `signoff/`). The top level
is SPICE with estimated wire loads between the blocks. Sizes are the bounding
boxes of the GDS from `make layout` in that run, read with KLayout.

| Block | Size | Matching |
|---|---|---|
| ota_core | 249.6 x 169.6 um | the ring left of the folded cascode, the CMFB above it |
| input_ring | 54.4 x 62.4 um | 5 x 5 grid of the kit's npn13G2 cell on a 10 um pitch, sides A A B B A A B B from north, units turned 0 and 90 degrees in turn, 17 dummies |
| folded_cascode | 116.0 x 80.6 um | folding sources and sinks in common-centroid arrays with dummies |
| cmfb | 111.0 x 53.4 um | common-centroid input quad, resistors as equal strips between dummies |
| ptat_reference | 191.5 x 145.3 um | npn13G2 1:8 as a 3 x 3 common centroid with Q1 in the middle, mirrors common-centroid between dummies |
| trim_dac | 205.5 x 245.2 um | the 257 units in one array of 1u/100u fingers, each bit's units in point-symmetric pairs about the array's centre, dummy rows at both ends |
| comparator | 18.3 x 55.4 um | input pair as a cross-quad, mirrored about one axis with the latch halves |
| cal_switches | 18.0 x 20.7 um | the two base paths as mirror images |
| level_up, level_down | 19.3 x 17.3 um, 5.9 x 11.7 um | cross-coupled halves mirrored about their axis |

![ota_core layout](plots/ota_core_layout.png)

![The other drawn leaves, from left: cal_switches, comparator, level_down, level_up, ptat_reference, trim_dac](plots/leaves_layout.png)

The calibration logic goes through the kit's OpenROAD flow (`flow/run.sh`) to
a 141.1 x 144.9 um block of 196 cells besides fill (164 after synthesis)
with no routing violation, in the same CI run. With a 5 %
derate, the worst setup slack is 199.6 ns and the worst hold slack 0.126 ns
over the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. The
flow's own KLayout deck, run once outside CI on the block of the 6-bit logic
at 9c807c1 (the flow's make drc), reported 15 findings, all die-level density
rules of metal, top metal, active and poly, whose fill belongs to the chip's
assembly; it was not rerun on the 8-bit logic. Those findings are not in the
violation count, and the kit's full DRC deck was not run on the logic.

## Caveats

- Each ring unit carries about 0.63 uA, near Vbe = 0.65 V at 27 C and 0.50 V
  at 125 C. That is the low end of the npn13G2 model's fitted range, so the
  ring's figures above 27 C are extrapolated (plan review R10).
- The largest thick-oxide MOS drain-source voltage at fast_hot is 3.6 V, the
  full supply. The kit rates the thick oxide for a 3.3 V supply with a BVdss
  of at least 5.3 V (plan review R7).
- The input noise is an estimate from `.noise` on the static circuit. ngspice
  has no periodic noise analysis and its devices are silent in transient.
- Supply current exceeds 33 uA at fast_hot (40.8 uA with no mismatch, 44.5 uA
  the largest of its 20 seeds; cal bench, CI run at 682d84c). The specification sets that limit at tt only,
  where it is 27.9 uA. The 8-bit DAC's 257 units carry 1.6 uA at every code.
- The reference current leaves its 1 % band for about 30 ns when ready
  switches, with ptat_reference extracted, so on 1 ms ramps the settling
  figure reads 40.9 us at slow_cold and 45.3 us at fast_hot with a 3.0 V
  supply, against 20 us. Three attempts on the reference's wiring are
  recorded (design note "Reference current glitch at ready's edge,
  extracted"), and both rows stay unmet in `signoff/pending`. The current is
  within 0.1 % of its final value before that edge.
- A calibration transient takes 260 s of CPU on one thread with every
  leaf extracted (its deck at tt from the CI run at 682d84c, rerun two at a
  time), against the 30 s planned, and the 68 of a CI run set its length
  (design note "Calibration run time"). This is a cost of verification, not of the IP.
- Antenna and density rules of ota_core and of the other drawn leaves were
  not checked.
