# Corner crossings

The sign-off corners pair slow transistors with low supply and fast transistors with high supply. The crossings below cover the other combinations that the specification's ranges allow (1.08 to 1.32 V, -40 to 85 C, and the passives against the transistors), each with the shortest bench of every block. They run outside CI:

```
make crossings
```

`benches/crossings.py` writes a configuration into `build/crossings/` that includes `signoff/telemetry_sar.toml` and adds the five crossings as corners, then runs each bench at each crossing with `signoff sim`, two at a time. The comparator offset runs two mismatch samples, because `signoff sim` takes no single sample, and the table gives sample 1 (seed 1). `msb_dnl` runs the 30 samples of its own row. The script collects each bench's figures and signoff's own row lines, and it judges nothing itself.

| Crossing | Transistors | Passives | VDD | Temperature |
|---|---|---|---|---|
| `ss_1v08_m40` | ss | typical | 1.08 V | -40 C |
| `ff_1v08_85` | ff | typical | 1.08 V | 85 C |
| `ff_1v32_m40` | ff | typical | 1.32 V | -40 C |
| `ss_bcs_1v2_27` | ss | bcs | 1.2 V | 27 C |
| `ff_wcs_1v2_27` | ff | wcs | 1.2 V | 27 C |

Note that `ss_1v08_m40` differs from the sign-off corner ss_cold only in its typical passives, and its comparator figures equal those of ss_cold.

## Results

Every figure comes from one run of `make crossings` on the circuits of the commit that added this record, which took 26.1 minutes of wall time. The comparator and the switch are their extracted layouts and the array and the drivers are schematics, so signoff reports the sampler and array rows as met on the schematic.

| Crossing | Decision time | Offset change, sample 1 | Sampler SFDR | Largest switch terminal voltage (gate, drain) | MSB DNL sigma | Full scale from `dac_transitions` |
|---|---|---|---|---|---|---|
| `ss_1v08_m40` | 2.655 ns | **1.080 mV, missed** | 78.60 dB | 1.27 V, 1.49 V | 0.157 LSB | 1.7553 Vpp |
| `ff_1v08_85` | 1.133 ns | **1.141 mV, missed** | 76.29 dB | 1.29 V, 1.40 V | 0.157 LSB | 1.7521 Vpp |
| `ff_1v32_m40` | 0.683 ns | **1.007 mV, missed** | 72.08 dB | 1.49 V, 1.54 V | 0.157 LSB | 1.7601 Vpp |
| `ss_bcs_1v2_27` | 1.468 ns | 0.971 mV | 74.37 dB | 1.41 V, 1.52 V | 0.157 LSB | 1.7530 Vpp |
| `ff_wcs_1v2_27` | 0.888 ns | 0.958 mV | 74.18 dB | 1.41 V, 1.49 V | 0.157 LSB | 1.7602 Vpp |

The limits are the specification's: a decision time of at most 3 ns, an offset change of at most 1 mV, an SFDR of at least 66 dB and a DNL sigma of at most 0.3 LSB. The 1.65 V thin-oxide gate voltage bound is the process specification's.

Every block works at every crossing. The comparator decides at every common mode, the sampler keeps at least 72 dB, no switch device reaches 1.65 V, and the null measurement finds all three transitions. The one miss is the offset change of mismatch sample 1 on the extracted comparator, which exceeds 1 mV at three crossings as it does at ff_hot. It is the row `comparator_offset_drift` in `signoff/pending`, and its cause and the attempts to mend it are in the note on the comparator offset margin.
