# Converter cases

The converter cases run the whole converter at transistor level, as the DC-level benches do, under conditions that the locked rows do not cover. They take several minutes each, so they stay outside CI. Run them with:

```
make converter-cases
```

`benches/converter_cases.py` writes a configuration to `build/converter_cases/` that includes `signoff/telemetry_sar.toml` and adds one command bench per case. It then runs each case in turn with `signoff sim`, so every case gets the kit models, corner settings and cell netlists that sign-off uses, and its own run folder under `build/signoff/telemetry_sar_cases.sim.CASE/`. Each case builds its deck from `benches/converter.inc`, runs in fast mode with one ngspice thread, and pairs every word with the level held at its sampling edge. The script prints one result line per case and a summary table. A case that runs but misses its expectation is reported as a miss, and the script exits non-zero only when a case could not run.

To run some of the cases, pass their names, for example `python3 benches/converter_cases.py --only reset_ss_hot reset_ff_hot`.

## Cases

| Case | Corner | Stimulus | Figures judged | Expected |
|---|---|---|---|---|
| `midscale_tt` | tt | VINP = VINN = 0.45 V, 9 words | `bad_words`, words other than 511 or 512 | 0 |
| `common_mode_042_tt` | tt | the 16 levels of `dc_levels_fast`, input common mode 0.42 V | `code_error_lsb` after an endpoint fit | at most 3 LSB |
| `common_mode_048_tt` | tt | the 16 levels of `dc_levels_fast`, input common mode 0.48 V | `code_error_lsb` after an endpoint fit | at most 3 LSB |
| `reset_ss_hot` | ss_hot | RST_N low from t = 0 and released at 30 ns, boost nodes at 0 V, +0.83714 V differential, first 4 words judged | `first_code_error_lsb`, `settled_spread_lsb`, `settled_code_offset_lsb` | at most 1, 1 and 3 LSB |
| `reset_ff_hot` | ff_hot | as `reset_ss_hot` | as `reset_ss_hot` | as `reset_ss_hot` |
| `mismatch_tt` | tt | the 16 levels of `dc_levels_fast` with the kit's mismatch, seeds 1 to 3 | `code_error_lsb` of each seed | at most 3 LSB |
| `mismatch_ss_cold` | ss_cold | as `mismatch_tt` | as `mismatch_tt` | as `mismatch_tt` |
| `mismatch_ff_hot` | ff_hot | as `mismatch_tt` | as `mismatch_tt` | as `mismatch_tt` |

Zero differential input lies on the transition between 511 and 512, so either code is correct and anything else points to a decision that was taken on the wrong side or never resolved. The common-mode cases move both inputs by 30 mV, which shifts the common mode at every decision and tests the comparator across the low end of its range.

The mismatch cases draw the kit's MOS and cap_cmim mismatch on every device of the converter, the array's units included, with fixed seeds. The generated configuration gives each of them a row with samples, because signoff draws mismatch only for such a row.

The reset cases check that the first word after reset is converted from a properly sampled input, although both boost capacitors start empty and reset is released after only 30 ns. The first word is compared with the median of the three words that follow it. Those settled words must agree within 1 LSB, and they must lie within 3 LSB of the ideal codes for a full scale between 1.746 and 1.8 Vpp (987.7 to 1002.4 at +0.83714 V), so that a converter that is wrong in every frame cannot pass.

## Results

Every figure below comes from one run of `make converter-cases`, which took 25.3 minutes of wall time, on the circuits of the commit that drew the comparator. The comparator and both switches are their C-only extractions, and the array, the drivers and the top-level wiring are schematics with junction areas and estimated wire loads.

| Case | Corner | Figure | Expected | Result |
|---|---|---|---|---|
| `midscale_tt` | tt | `bad_words` = 0 | 0 | pass |
| `common_mode_042_tt` | tt | `code_error_lsb` = 0.798, codes 24 to 1000, full scale 1.757 Vpp | at most 3 LSB | pass |
| `common_mode_048_tt` | tt | `code_error_lsb` = 1.067, codes 24 to 1000, full scale 1.757 Vpp | at most 3 LSB | pass |
| `reset_ss_hot` | ss_hot | `first_code_error_lsb` = 0, `settled_spread_lsb` = 0, `settled_code_offset_lsb` = 0 | at most 1, 1 and 3 LSB | pass |
| `reset_ff_hot` | ff_hot | `first_code_error_lsb` = 0, `settled_spread_lsb` = 0, `settled_code_offset_lsb` = 0 | at most 1, 1 and 3 LSB | pass |
| `mismatch_tt` | tt, seeds 1, 2, 3 | `code_error_lsb` = 0.469, 0.669, 0.601 | at most 3 LSB | pass |
| `mismatch_ss_cold` | ss_cold, seeds 1, 2, 3 | `code_error_lsb` = 0.934, 0.731, 0.934 | at most 3 LSB | pass |
| `mismatch_ff_hot` | ff_hot, seeds 1, 2, 3 | `code_error_lsb` = 0.866, 0.802, 0.866 | at most 3 LSB | pass |

The cases were run at the corners listed and nowhere else.
