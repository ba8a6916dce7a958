Design review
=============

The plan was reviewed before circuit work, and a second set of cases was
worked out on it by reading the plan and the specification. The first whole
circuit was then reviewed by reading its netlists, benches and logic and by
rerunning its CI and a few calibration transients. Each finding is set below
against the circuit that is now built, with the run that covers it where one
exists. Severity follows the review: serious findings would have
missed a row of the specification, moderate ones would have weakened a margin
or a check.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sign-only search truncates. A seed at -0.215 mV and 125 C ends on
       code 31 with -0.30 mV, where code 32 holds +0.04 mV.
     - Serious
     - trim_dac has a rounding unit into fn, switched by round. The logic
       keeps it on during the search and turns it off at done, so the held
       code is the nearest one and the residual stays within half a step.
     - cal bench, signed residual_uv of every seed; the logic bench sweeps
       the offset in sixteenths of a step, both signs (row logic_bench)
   * - R2
     - With avdd ramping over 100 us and rst_n high at 5 us, the wait ends
       near 1.1 V and a dead amplifier decides the MSB.
     - Serious
     - ptat_reference has a ready detector, and the logic counts 32 cycles
       after a synchronised ready and goes back to the wait whenever ready
       falls before done. limit marks a search that ends on code 0 or 63.
       The plan's 16 cycles were doubled when a 10 us ramp showed the
       common-mode loop still recovering at the first output reset.
     - rows ramp_calibration at tt and slow_cold,
       reset_common_mode_fast_ramp_low and _high; logic bench
   * - R3
     - A plain delta-Vbe cell puts one collector at avdd minus two Vgs, 1.6
       to 2.4 V, above BVceo.
     - Serious
     - NMOS collector cascodes in the reference as in the folded cascode.
       Vce is held below 1.2 V in operation and 1.5 V through the ramp, and
       base-collector forward bias below 0.3 V.
     - rows cal_vce, cal_vbc, cal_vce_ramp, startup_vce, startup_vbc,
       startup_vce_ramp, startup_vbc_ramp
   * - R4
     - 61 calibration transients of 60 s each take 33 minutes on two cores.
     - Serious
     - The transient ends when its windows close, saves only what the
       measures read, and runs with the XSPICE truncation tolerance restored.
       A cal run took 41 s of CPU on the first schematic and takes 67 to
       68 s with the core extracted (decks of the CI run at 9c807c1, rerun
       alone), against the 30 s planned. Three
       attempts are recorded and the item stays pending as out of reach.
     - the cal decks of the CI run at tt and fast_hot seed 17, rerun alone
       under time
   * - R5
     - A stuck circuit passes cycles, supply current and a one-slope offset.
       An injector that never turns off passes a current minimum.
     - Serious
     - The offset is a ratio against a known bridge step and is refused when
       the output leaves its linear range. The cal bench prints the output
       common mode at the end of every reset and the code, and the start-up
       bench prints the injector current.
     - rows reset_common_mode_low, reset_common_mode_high, nominal_code,
       startup_injector; tests of the cal measurement
   * - R6
     - level_up at dvdd 1.08 V against a PMOS at avdd 3.6 V, sf, is 1.5 to 2
       times harder than slow_cold.
     - Moderate
     - The latch PMOS are long and narrow against 6 um pull-downs.
     - make crossings, level bench at sf and fs with dvdd 1.08 and 1.32 V
       against avdd 3.0 and 3.6 V; rows level_up_delay and level_up_swing
   * - R7
     - Single hv MOS see the full 3.6 V supply.
     - Moderate
     - None to the topology. The kit rates the thick oxide for a 3.3 V
       supply with BVdss of at least 5.3 V.
     - row hv_vds at fast_hot (3.6 V), stated in the datasheet
   * - R8
     - The 27 C code over-corrects the MOS share of the offset at 125 C.
     - Moderate
     - Folding sources and sinks carry 256 um2 each, which puts the MOS
       share near 0.22 mV sigma by calculation, with no simulation.
     - drift bench and mos_share bench (stretch rows)
   * - R9
     - The NMOS sinks give 15 nV/rtHz instead of 10.
     - Moderate
     - The noise budget carries 15.
     - noise bench, which lists the main contributors
   * - R10
     - The ring runs at the low end of the npn13G2 model's fitted range.
     - Moderate
     - None to the design. The datasheet states it.
     - datasheet
   * - R11
     - A differential input above about 1.6 V breaks the off side's
       emitter-base junction.
     - Moderate
     - The input range is plus and minus 0.5 V, and the input short ties
       both bases to inn during calibration.
     - overdrive bench

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A layout pole on cmc costs the CMFB loop 11 degrees while every row
       still reads the schematic core.
     - Serious
     - Every row of swale_quad, gain, both phase margins, noise and the
       calibration transients among them, runs with ota_core extracted.
     - the swale_quad configuration, whose ota_core has its layout
   * - 2
     - A wrong code leaving -3 mV reads -3000 uV and passes a maximum of 400.
     - Serious
     - offset_uv, pretrim_uv and shift_uv are magnitudes. The signed values
       are printed beside them as residual_uv, pretrim_signed_uv,
       shift_cold_uv and shift_hot_uv. The stress and model figures are
       magnitudes too, with the signed values beside them.
     - tests of the cal and drift measurements with negative known answers
   * - 3
     - On a 10 ms ramp a current-only ready rises near 2 V, and the search
       finishes before the analog works.
     - Serious
     - ready also needs a divided avdd above vref. The reference block bench
       at tt shows it rising at 2.83 V and falling at 2.67 V, and at 2.78 V
       on a 10 ms ramp.
     - ptat_reference block bench on a 10 ms ramp; row ramp_calibration
   * - 4
     - A routing slip swaps the sides of two units; LVS and DRC stay clean and
       a reader that assumes the planned sides reports 0 uV.
     - Serious
     - The stress reader must find each unit's side by tracing its drawn base
       or collector to the labelled net, and carry a case with two sides
       swapped.
     - stress bench, whose reader traces each unit's base and collector;
       tests with two units' sides swapped and with an untraceable unit
   * - 5
     - A wrong code rails the outputs, s0 reads zero and the ratio gives 0 uV.
     - Serious
     - The offset measurement fails unless the differential output stays
       within 1 V through both slope windows.
     - test of the cal measurement on a railed trace
   * - 6
     - At 0.5 V input the off side's cascode lifts its collector to 1.6 V.
     - Moderate
     - The collector cascode gates sit one Vbe replica above e. In the CI
       run the cal bench reads the largest npn13G2 Vce at 0.71 to 0.88 V over
       the corners, and the overdrive bench at most 1.09 V, at tt.
     - row overdrive_vce at every corner

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With round off, code 32 leaves one unit unbalanced, so a circuit with
       no offset holds half a step (126 uV at tt).
     - Serious
     - trim_dac has a fixed unit into fn, so code c gives 2c - 64 units with
       round off and 2c - 65 with round on.
     - rows function_typical, dac_balance and dac_round
   * - C2
     - The logic stays unknown when rst_n rises before the first clock edge.
     - Serious
     - Fixed. rst_n asserts every flop of the logic at once, and its release
       reaches them through two flops on clk. The cal bench's rst_n starts
       high and falls at 2 ns, so that Icarus sees the edge.
     - row reset_before_clock at fast_hot (1 us ramp, rst_n at 0.5 us, first
       clock edge at 1 us); reset test, row logic_reset
   * - C3
     - The ring's base-collector junctions forward-bias by 0.31 to 0.77 V on
       every supply ramp, and a 10 us ramp stopped the cal transient.
     - Serious
     - folded_cascode ties each side's collectors to its bases until its
       tail bias is up and either base is above about 0.9 V. The cal bench
       runs ramps under the tight XSPICE truncation tolerance.
     - startup rows at 1, 10, 100 and 1000 us at every corner and at
       fast_hot with 3.0 V; row ramp_calibration_fast_ramp
   * - C4
     - The CMFB sums its pairs into a diode on cmc, and the output common
       mode sits 19 to 28 mV below vref.
     - Serious
     - cmfb has an NMOS mirror that integrates the pairs' difference on cmc
       through a series RC zero, and the sinks are split into a fixed part
       on nb and a share on cmc.
     - rows cm_phase_margin and cm_error at every corner
   * - C5
     - The cmloop bench opens the loop at cmc, inside the drawn core.
     - Serious
     - ota_core brings the CMFB's sense pins out and the top level joins
       them to the outputs. The bench opens the loop there on the top level
       as it is. The old break read about 15 degrees too much margin.
     - row cm_phase_margin; design note on the break at cmc
   * - C6
     - CI runs two signoff jobs on an eight-core machine.
     - Moderate
     - .ci/run and make use one job per core.
     - CI wall and CPU time in the README
   * - C7
     - ready's threshold has no margin check against the 3.0 V corner.
     - Moderate
     - A block bench of the reference reads the supply at which ready rises
       and falls on 2 ms ramps.
     - row ready_rise at every corner (2.95 V at most), ready_fall printed;
       make crossings
   * - C8
     - The largest hv Vds and the MOS share of the offset are not printed,
       and a cal run takes 41 s of CPU against 30 s.
     - Moderate
     - The ac bench prints the largest thick-oxide Vds. A bench with every
       npn13G2 at its nominal area prints the MOS share. The run time is not
       repaired.
     - rows hv_vds (fast_hot) and mos_share (20 seeds at tt); cal run time
       pending as out of reach
   * - C9
     - No row sees the fixed unit or the rounding source.
     - Serious
     - A block bench of trim_dac reads both in units.
     - rows dac_balance and dac_round at every corner
   * - C10
     - The static benches and the pre-trim figure assume that code 32 with
       round on is balanced.
     - Moderate
     - ac, cmloop, noise and overdrive run at code 32 with round off. The
       cal measurement fits the DAC unit over the six trials and takes the
       first trial's rounding unit out of the pre-trim offset.
     - tests of the cal measurement with a known half step in the trace
   * - C11
     - The bridge step comes at a fixed time after rst_n, and two more cycles
       of reset synchroniser would leave a 0.8 us zero window.
     - Moderate
     - The step follows done by 10 us through a bench delay, and the run
       stops 12 us later.
     - the cal measurement, which refuses a window under 4 us
   * - C12
     - 60 calibration transients of 41 s take 21 minutes on two cores.
     - Moderate
     - None to the sampling, since the locked rows run 20 seeds at every
       corner. CI uses every core.
     - CI wall and CPU time in the README

Review of the drawn core, the model and the logic
-------------------------------------------------

The design after the drawn core, the model, the logic's flow and the
datasheet was reviewed by reading its netlists, layout scripts, stress reader,
model, benches and a fresh CI run, and the plan of the 8-bit trim and the
drawn leaves was worked through by reading, with no simulation. Each finding
below is set against the circuit that is now built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The 6-bit range is 32 steps of 201, 259 and 348 uV a side, 3.3 times
       the 20-seed sigma of the offset before trim (1.98, 2.54 and 3.40 mV),
       so about one part in a thousand ends at a range limit above 400 uV.
     - Serious
     - trim_dac has 8 bits of a 6.25 nA unit, half the old one, so the range
       is 128 steps a side. The logic searches 8 bits from code 128, and
       limit is set on code 0 and 255.
     - rows trim_range_slow_cold, trim_range_tt and trim_range_fast_hot (the
       shorter half of the range at the input, at least six times each
       corner's 6-bit sigma), offset_after_cal_8bit (130 uV over every corner
       and seed), pretrim_sigma (printed)
   * - D2
     - signoff's table says "met on the schematic" for rows that simulate
       ota_core extracted.
     - Moderate
     - The README's results section says which cells every row simulates
       extracted, and that the netlist of each in the run folder begins
       "extracted by Magic".
     - the README's results section
   * - D3
     - The stress reader reads input_ring.gds alone, so a ring placed turned
       or mirrored in ota_core would be read as drawn in its own cell, and a
       mis-turned unit's sign would be wrong.
     - Moderate
     - The reader takes the ring from ota_core.gds and moves and turns its
       units with the ring instance's transformation. The stress bench and
       its fault read build/gds/ota_core.gds.
     - tests of the reader with a ring placed turned by 90 degrees in a
       parent cell (the mis-turned offset changes sign), turned and
       mirrored placements, a ring placed twice, and the drawn core
   * - D4
     - The datasheet gives the offset before trim as min 2.3, typ 2.9 uV,
       which reads as microvolts of offset.
     - Moderate
     - The datasheet gives the 20-seed sigma and largest value of the offset
       before trim at each corner, beside the trim range at the input and
       that range in units of the sigma.
     - the table of the offset before trim in the datasheet's electrical
       characteristics, from the CI run it names
   * - D5
     - The kit cell's device text covers the ring in the layout picture.
     - Moderate
     - The plot script drops the texts of every cell below the drawn block.
     - doc/plots/ota_core_layout.png and doc/plots/leaves_layout.png
   * - D6
     - The 8-bit search, the drawn leaves and a separate chopped transient
       would take CI to about 37 minutes on 8 cores.
     - Moderate
     - The units of one bit are fingers of one device in the schematic. In
       the layout, rows of two unit fingers share a source, but Magic
       extracts one device per finger whatever the grouping, so the drawn
       DAC adds 371 devices to every calibration transient, whose CPU time
       rises from 126 s to 219 s at tt (signoff sim, cal, tt, without and
       with trim_dac's layout, at 0a8de7c). The chopped windows belong to
       the chopped mode, which is not built yet. .ci/run prints its wall
       time and the CPU time of the commands it ran (its first version
       printed a CPU time of zero, because it called times in a pipeline).
       CI took 80 minutes and 556 minutes of CPU on 8 cores (CI run at
       682d84c), not 30 minutes: the 68 calibration transients take 260 s
       of CPU each at tt. Three attempts on the deck (KLU, a clock with no
       analog node, slower clock ramps) are recorded in the design note
       "Calibration run time"; none is kept, and the CI time stays open in
       signoff/pending.
     - CI wall and CPU time in the README; row cal_runtime in
       signoff/pending
   * - D7
     - The step from code 127 to 128 moves all 255 units, so its error is
       16 times a unit's; weak-inversion units of 100 um2 give a 3-sigma
       mid-scale error near half a step.
     - Serious
     - The units run in strong inversion at 1u/100u (Vov 0.13 to 0.25 V).
       The unit's Vsd at fp is 0.33 V against a saturation voltage of
       0.14 V at slow_cold (ac bench at slow_cold, operating point).
     - row dac_midscale_step (0.5 to 1.5 steps, 20 seeds at every corner)
   * - D8
     - All 257 units flow at every code, 1.6 uA, which adds 0.4 uA a side to
       the sinks and the CMFB share.
     - Moderate
     - The budget counts 1.6 uA. The CMFB raises cmc by 0.1 V at tt to sink
       the extra current, and the differential gain falls by about 10 dB
       (ac bench at tt with half the DAC current: 93.1 dB, with all of it:
       83.1 dB), still above 70 dB. cm_phase_margin at slow_cold reads 58.3
       degrees with the 8-bit DAC (signoff sim, cmloop, at 12f0607), and
       58.3 degrees with every leaf extracted (CI run at 682d84c).
     - rows dc_gain, cm_phase_margin and cm_error at every corner
   * - D9
     - make calibrate runs four transients where the README promises one.
     - Moderate
     - The target runs the static transient alone (ramp_us 0, rst_us 20).
     - the README's command table
