# Crossings

The three corners of sign-off (tt, slow_cold, fast_hot) fix process, supply and temperature together. The specification's ranges also allow the crossings below, at which each block's short benches were run once, outside CI, by `make crossings`. The corners are defined in `benches/crossings.toml`, which includes the project's configuration, so every row of `signoff/swale_quad.toml` is judged at each crossing, and the comparator's block bench is added with two rows of its own. The core (ota_core) was simulated extracted and every other block on its schematic. The rows that sample mismatch (offset_trimmed, calibration_cycles, offset_pretrim, mos_share, offset_drift) were left out, and the calibration rows ran with no mismatch.

| Crossing | MOS | res, cap, hbt | avdd | Temperature | dvdd |
|---|---|---|---|---|---|
| sf_cold, sf_hot | sf | typical | 3.3 V | -40 C, 125 C | 1.2 V |
| fs_cold, fs_hot | fs | typical | 3.3 V | -40 C, 125 C | 1.2 V |
| slow_cold_high | ss | wcs | 3.6 V | -40 C | 1.08 V |
| fast_hot_low | ff | bcs | 3.0 V | 125 C | 1.32 V |
| fast_mos_slow_passives | ff | wcs | 3.6 V | 125 C | 1.32 V |
| slow_mos_fast_passives | ss | bcs | 3.0 V | -40 C | 1.08 V |

The level shifters were run again at sf_cold, sf_hot, fs_cold and fs_hot with avdd at 3.0 and 3.6 V against dvdd at 1.08 and 1.32 V.

## Findings

The first run of `make crossings` (on the schematic, before the core was drawn) missed one row that binds: overdrive_vbc read 0.725 V against 0.3 V at slow_mos_fast_passives, because each folding source carried less than the whole tail at 0.5 V of input. The folding sources and sinks were resized (design note "Ring saturated at 0.5 V input in the cold"), and the case is kept as a row of the core's configuration, core_overdrive_vbc at that crossing, which reads 0.679 V on the old sizes and -0.017 V on the new.

The run recorded below, made after the fix with the drawn core, meets every row but one. supply_current reads up to 37.3 uA at the hot crossings against 33 uA. The specification sets that row at 3.3 V, 27 C and typical process only, where it holds (the CI run in the README), and the current rises with temperature because every bias is PTAT, so nothing was changed for it.

## Results

The tables below are signoff's own tables (spec/table.md) as `make crossings` wrote them at commit 063655c, copied unchanged. "Worst" and "Where" give the worst crossing of each row, and "Least" and "Greatest" the spread over all crossings and `at` points.

Command: `signoff sim -j 8 benches/crossings.toml ac cmloop noise startup ready dac level overdrive comparator cal --corner sf_cold,sf_hot,fs_cold,fs_hot,slow_cold_high,fast_hot_low,fast_mos_slow_passives,slow_mos_fast_passives --samples 0 --out build/crossings/blocks`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential DC gain, 5 pF on each output | at least 70 | 90.867 | dB | sf_hot | 90.867 | 95.317 | met on the schematic |
| Unity-gain bandwidth, 5 pF on each output | at least 1 | 2.6877 | MHz | fast_mos_slow_passives | 2.6877 | 3.3532 | met on the schematic |
| Phase margin of the differential loop | at least 55 | 85.127 | deg | slow_mos_fast_passives | 85.127 | 85.613 | met on the schematic |
| Phase margin of the CMFB loop | at least 50 | 62.442 | deg | slow_cold_high | 62.442 | 68.383 | met on the schematic |
| Reference current after the supply ramp | at least 0.3 | 1.7642 | uA | slow_cold_high ramp_us=1 | 1.7642 | 3.675 | met on the schematic |
| Reference settling after the supply passes 90% | at most 20 | 0.7787 | us | slow_cold_high ramp_us=1 | 0 | 0.7787 | met on the schematic |
| Input offset after calibration, whole circuit, typical models | at most 400 | 3.4655 | uV | fast_hot_low | 0.96926 | 3.4655 | met on the schematic |
| Input noise density at 10 kHz, from .noise | at most 50 | 28.406 | nV/rtHz | fast_mos_slow_passives | 18.624 | 28.406 | met on the schematic |
| Supply current, idle after calibration | at most 33 | 37.291 | uA | fast_hot_low | 18.417 | 37.291 | missed on the schematic |
| Largest npn13G2 Vce from the first decision to the end of the calibration run | at most 1.2 | 0.88406 | V | slow_cold_high | 0.68806 | 0.88406 | met on the schematic |
| Largest npn13G2 base-collector forward bias from the first decision on | at most 0.3 | -0.00015209 | V | slow_mos_fast_passives | -0.0047272 | -0.00015209 | met on the schematic |
| Largest npn13G2 Vce through a calibration run whose avdd ramps over 100 us | at most 1.5 | 0.88426 | V | slow_cold_high ramp_us=100 rst_us=5 | 0.68839 | 0.88426 | met on the schematic |
| Largest npn13G2 Vce over the last 20 us of the start-up run | at most 1.2 | 0.85848 | V | slow_cold_high ramp_us=100 | 0.66405 | 0.85848 | met on the schematic |
| Largest npn13G2 base-collector forward bias over the last 20 us of the start-up run | at most 0.3 | -0.00015209 | V | slow_mos_fast_passives ramp_us=1 | -0.0047272 | -0.00015209 | met on the schematic |
| Largest npn13G2 Vce through the supply ramp | at most 1.5 | 0.892 | V | slow_mos_fast_passives ramp_us=10 | 0.66407 | 0.892 | met on the schematic |
| Largest npn13G2 base-collector forward bias through the supply ramp | at most 0.3 | 0.17958 | V | fs_hot ramp_us=1000 | 0.069758 | 0.17958 | met on the schematic |
| Largest npn13G2 Vce with the input swept over plus and minus 0.5 V | at most 1.5 | 1.0913 | V | slow_cold_high | 0.99147 | 1.0913 | met on the schematic |
| Largest npn13G2 base-collector forward bias over the same sweep | at most 0.3 | -0.013506 | V | slow_mos_fast_passives | -0.074453 | -0.013506 | met on the schematic |
| Largest thick-oxide MOS drain-source voltage at the operating point (design review R7) | no limit | 3.3 | V | sf_cold | 3 | 3.6 | measured on the schematic (stretch) |
| Reference current after 10 us and 1 ms supply ramps | at least 0.3 | 1.7642 | uA | slow_cold_high ramp_us=10 | 1.7642 | 3.675 | met on the schematic |
| Reference settling after 10 us and 1 ms supply ramps | at most 20 | 1.0093 | us | slow_cold_high ramp_us=10 | 0 | 1.0093 | met on the schematic |
| Reference current after the ramp, fast_hot at 3.0 V | at least 0.3 | 1.7642 | uA | slow_cold_high ramp_us=1 vdd=3.0 | 1.7642 | 3.675 | met on the schematic |
| Reference settling after the supply passes 90%, fast_hot at 3.0 V | at most 20 | 1.0019 | us | slow_cold_high ramp_us=10 vdd=3.0 | 0 | 1.0019 | met on the schematic |
| Largest npn13G2 Vce over the last 20 us, fast_hot at 3.0 V | at most 1.2 | 0.85379 | V | slow_mos_fast_passives ramp_us=100 vdd=3.0 | 0.66236 | 0.85379 | met on the schematic |
| Largest npn13G2 base-collector forward bias over the last 20 us, fast_hot at 3.0 V | at most 0.3 | 5.0131e-05 | V | slow_cold_high ramp_us=1 vdd=3.0 | -0.0025613 | 5.0131e-05 | met on the schematic |
| Largest npn13G2 Vce through the ramp, fast_hot at 3.0 V | at most 1.5 | 0.892 | V | slow_mos_fast_passives ramp_us=10 vdd=3.0 | 0.66238 | 0.892 | met on the schematic |
| Largest npn13G2 base-collector forward bias through the ramp, fast_hot at 3.0 V | at most 0.3 | 0.17958 | V | fs_hot ramp_us=1000 vdd=3.0 | 0.069793 | 0.17958 | met on the schematic |
| Start-up injector current after settling, share of the reference current, fast_hot at 3.0 V | at most 1 | 0.00010545 | % | fast_hot_low ramp_us=1 vdd=3.0 | 2.1317e-11 | 0.00010545 | met on the schematic |
| Offset after a calibration whose reset is released at 5 us while avdd ramps over 10 us | at most 400 | 3.4734 | uV | fast_hot_low ramp_us=10 rst_us=5 | 0.97205 | 3.4734 | met on the schematic |
| Output common mode against vref, magnitude, at the operating point | at most 10 | 0.53806 | mV | sf_hot | 0.073563 | 0.53806 | met on the schematic |
| Output common mode at the end of each output reset, lowest | at least 1.1 | 1.1902 | V | fs_hot | 1.1902 | 1.2001 | met on the schematic |
| Output common mode at the end of each output reset, highest | at most 1.3 | 1.201 | V | sf_cold | 1.2004 | 1.201 | met on the schematic |
| Supply at which ready rises, on a 2 ms ramp (design review C7) | at most 2.95 | 2.8093 | V | fast_hot_low | 2.7803 | 2.8093 | met on the schematic |
| Supply at which ready falls, on a 2 ms ramp down | no limit | 2.6807 | V | sf_cold | 2.6742 | 2.7105 | measured on the schematic (stretch) |
| level_up delay, slower edge, 50 fF load, at both ends of the avdd range (design review R6) | at most 100 | 6.744 | ns | sf_hot vdd=3.0 | 3.9328 | 6.744 | met on the schematic |
| level_up output swing against avdd | at least 95 | 100 | % | sf_cold vdd=3.0 | 100 | 100 | met on the schematic |
| level_down delay, slower edge, 5 fF load | at most 100 | 1.0274 | ns | slow_cold_high vdd=3.6 | 0.43208 | 1.0274 | met on the schematic |
| Trim code of the nominal calibration, away from both ends of the range | at least 8, at most 55 | 32 | code | sf_cold | 32 | 32 | met on the schematic |
| Start-up injector current after settling, as a share of the reference current | at most 1 | 0.00010545 | % | fast_hot_low ramp_us=1 | 2.7259e-11 | 0.00010545 | met on the schematic |
| Offset after a calibration whose reset is released at 5 us while avdd ramps over 100 us | at most 400 | 3.4734 | uV | fast_hot_low ramp_us=100 rst_us=5 | 0.96948 | 3.4734 | met on the schematic |
| Differential current of trim_dac at code 32 with round off, magnitude, in DAC units | at most 0.1 | 0.0015141 | units | slow_cold_high | 0.00030574 | 0.0015141 | met on the schematic |
| Rounding step of trim_dac at code 32, in DAC units | at least 0.9, at most 1.1 | 0.99971 | units | slow_cold_high | 0.99971 | 1.0002 | met on the schematic |
| Comparator decisions wrong at 1 V and 1 mV, both signs and three common modes | at most 0 | 0 | count | sf_cold | 0 | 0 | met on the schematic |
| Decisions that change between the end of the strobe and the next strobe | at most 0 | 0 | count | sf_cold | 0 | 0 | met on the schematic |

Command: `signoff sim -j 8 benches/crossings.toml level --corner sf_cold,sf_hot,fs_cold,fs_hot --at vdd=3.0,3.6 --at vddd=1.08,1.32 --out build/crossings/level`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| level_up delay, slower edge, 50 fF load, at both ends of the avdd range (design review R6) | at most 100 | 7.0494 | ns | sf_hot vdd=3.0 vddd=1.08 | 3.6795 | 7.0494 | met on the schematic |
| level_up output swing against avdd | at least 95 | 100 | % | sf_cold vdd=3.0 vddd=1.08 | 100 | 100 | met on the schematic |
| level_down delay, slower edge, 5 fF load | at most 100 | 0.8169 | ns | fs_cold vdd=3.6 vddd=1.08 | 0.39644 | 0.8169 | met on the schematic |
