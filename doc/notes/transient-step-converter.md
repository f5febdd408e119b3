# Transient step of the converter benches

The two DC-level decks (`dc_levels_fast`, `dc_levels_slow`) and the `power` bench simulate the whole converter with the SAR logic co-simulated. Each of them was written `.tran 20p STOP` without a maximum step. In that case ngspice caps the step at the smaller of the print step and a fiftieth of the span, so every run took at least one point per 20 ps, even in the quiet time between clock edges. All three now use `.tran 20p STOP 0 1n`. While a conversion is running, the truncation-error control sets the step. In quiet spans the step grows to 1 ns. The `power` bench uses the same 1 ns maximum in both modes.

The level cases of `make converter-cases` and the 16-level run of `model_agreement` take their transient line from `benches/dc_levels_fast.sp`, so they use the 1 ns maximum too. The midscale and reset cases keep their own `.tran 20p STOP` line.

## Criterion

A step was accepted for a bench only if it gave exactly the figures of the 20 ps runs at tt and at ff_hot:

- The DC-level decks must give the same 16 codes and the same `code_error_lsb`.
- The `power` bench must give `power.fast_mw` and `power.slow_mw` within 1 % of their 20 ps values. `analog_*_mw` and `logic_*_mw` are listed as well.

If a figure had moved, that bench would have kept 20 ps.

## Runs

The 20 ps figures of `dc_levels_fast` at tt and ff_hot, of `dc_levels_slow` at tt and of `power` at tt come from the CI run of commit 85ea201 (`make test`). CI runs `dc_levels_slow` and `power` at tt only, so their 20 ps runs at ff_hot were made separately, on commit 3f13cca with `signoff sim signoff/telemetry_sar.toml BENCH --corner ff_hot`. The runs with a larger step were made on commit 3f13cca with only the maximum step changed. Commit 3f13cca has the circuit, models and post scripts of 85ea201. Its `power` bench simulates the two modes side by side and writes the 20 ps line as `.tran 20p STOP 0 20p`, which is the same cap.

Every run simulates the extracted comparator and bootstrapped switches with the schematic capacitor array and bottom-plate drivers. The SAR logic is the Verilator model of `rtl/sar_logic.sv`, and the logic power comes from OpenSTA at the recorded activity.

The time points are the data rows that ngspice reports in each run's log. Wall times depend on the load, so they are given with the number of ngspice processes seen on the 8-core machine, sampled once a minute (the run's own processes included). The CI runs shared the machine with the other benches of the CI run, which were not counted.

### dc_levels_fast

| corner | maximum step | codes | code_error_lsb | time points | wall time | ngspice processes |
|---|---|---|---|---|---|---|
| tt | 20 ps | reference | 0.5988 | 99,994 | 559 s | CI run |
| tt | 250 ps | equal | 0.5988 | 41,803 | 252 s | 7 to 8 |
| tt | 1 ns | equal | 0.5988 | 40,678 | 273 s | 6 to 13 |
| ff_hot | 20 ps | reference | 0.8639 | 101,658 | 580 s | CI run |
| ff_hot | 1 ns | equal | 0.8639 | 40,771 | 220 s | 5 to 7 |

### dc_levels_slow

| corner | maximum step | codes | code_error_lsb | time points | wall time | ngspice processes |
|---|---|---|---|---|---|---|
| tt | 20 ps | reference | 0.5349 | 346,375 | 1347 s | CI run |
| tt | 1 ns | equal | 0.5349 | 56,892 | 310 s | 6 to 8 |
| ff_hot | 20 ps | reference | 0.9318 | 348,166 | 1135 s | 3 to 14 |
| ff_hot | 1 ns | equal | 0.9318 | 56,873 | 315 s | 4 to 12 |

### Reference codes

These are the codes of the 20 ps runs. Every run with a larger step gave the same 16 codes.

| level (V) | fast, tt | fast, ff_hot | slow, tt | slow, ff_hot |
|---|---|---|---|---|
| -0.83714 | 22 | 21 | 22 | 20 |
| -0.72552 | 87 | 86 | 87 | 86 |
| -0.61390 | 153 | 152 | 153 | 152 |
| -0.50228 | 218 | 217 | 218 | 217 |
| -0.39067 | 283 | 282 | 283 | 282 |
| -0.27905 | 348 | 348 | 348 | 348 |
| -0.16743 | 414 | 413 | 414 | 413 |
| -0.05581 | 479 | 479 | 479 | 479 |
| +0.05581 | 544 | 544 | 544 | 545 |
| +0.16743 | 610 | 610 | 609 | 610 |
| +0.27905 | 675 | 675 | 675 | 675 |
| +0.39067 | 740 | 741 | 740 | 741 |
| +0.50228 | 805 | 806 | 805 | 806 |
| +0.61390 | 871 | 872 | 871 | 872 |
| +0.72552 | 936 | 937 | 936 | 937 |
| +0.83714 | 1001 | 1003 | 1001 | 1003 |

### power

Figures are in mW. The changes are against the 20 ps run at the same corner. The time points and simulation times are given for the fast and slow mode in that order. The CI run simulated the two modes one after the other, and every other run simulated them side by side.

| corner | maximum step | analog_fast_mw | logic_fast_mw | fast_mw | analog_slow_mw | logic_slow_mw | slow_mw | time points | simulation time | wall time | ngspice processes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 ps | 0.051839 | 0.444 | 0.49584 | 0.017841 | 0.163 | 0.18084 | 45,217 / 88,938 | 280 s / 329 s | 613 s | CI run |
| tt | 250 ps fast, 1 ns slow | 0.051793 (-0.09 %) | 0.444 | 0.49579 (-0.010 %) | 0.017821 (-0.11 %) | 0.163 | 0.18082 (-0.011 %) | 18,440 / 14,612 | 134 s / 99 s | 140 s | 14 |
| tt | 1 ns | 0.051771 (-0.13 %) | 0.444 | 0.49577 (-0.014 %) | 0.017821 (-0.11 %) | 0.163 | 0.18082 (-0.011 %) | 17,865 / 14,612 | 101 s / 72 s | 106 s | 5 |
| ff_hot | 20 ps | 0.069827 | 0.444 | 0.51383 | 0.024939 | 0.163 | 0.18794 | 45,962 / 89,391 | 188 s / 285 s | 291 s | 4 to 7 |
| ff_hot | 1 ns | 0.069728 (-0.14 %) | 0.444 | 0.51373 (-0.019 %) | 0.024914 (-0.10 %) | 0.163 | 0.18791 (-0.016 %) | 17,737 / 14,574 | 96 s / 73 s | 101 s | 5 |

The logic power did not change, because the comparator decided the same bit at every clock edge.

## Choice of step

Every bench takes a maximum step of 1 ns. No figure moved at tt or ff_hot, so there are no misses, and no bench keeps 20 ps.

In slow mode the converter is idle three clock cycles in four. There the 1 ns step cuts the time points by 84 % in `dc_levels_slow` and in the slow mode of `power`. In fast mode the cut is about 60 %. For `dc_levels_fast` at tt, 1 ns gave 3 % fewer points than 250 ps, since most of the points fall inside the conversions, where the error control sets the step. One step for all three benches was therefore chosen over 250 ps for the fast-mode lines. No step above 1 ns was tried. At 1 ns the maximum step can limit at most one point per nanosecond (6,480 of the 56,892 points of `dc_levels_slow`), so a larger step could save little.

## Not run

- `dc_levels_fast` at ss_cold and ss_hot with the 1 ns step. They are left to the next CI run.
- The level cases of `make converter-cases` and `model_agreement` with the 1 ns step. In the CI run of 85ea201, the transistor codes of `model_agreement` at tt and ff_hot equal those of `dc_levels_fast` at 20 ps.
