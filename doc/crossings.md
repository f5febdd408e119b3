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

Note that `ss_1v08_m40` differs from the sign-off corner ss_cold only in its typical passives. The comparator's tail bias is set by an rppd resistor, so its comparator figures now differ slightly from those of ss_cold.

## Results

Every figure comes from one run of `make crossings` on the circuits of the commit that drew the comparator's current-source tail, which took 34.2 minutes of wall time. The comparator and the switch are their extracted layouts and the array and the drivers are schematics, so signoff reports the sampler and array rows as met on the schematic.

| Crossing | Decision time | Offset change, sample 1 | Sampler SFDR | Largest switch terminal voltage (gate, drain) | MSB DNL sigma | Full scale from `dac_transitions` |
|---|---|---|---|---|---|---|
| `ss_1v08_m40` | 2.390 ns | 0.232 mV | 78.60 dB | 1.27 V, 1.49 V | 0.168 LSB | 1.7502 Vpp |
| `ff_1v08_85` | 1.244 ns | 0.305 mV | 76.29 dB | 1.29 V, 1.40 V | 0.165 LSB | 1.7493 Vpp |
| `ff_1v32_m40` | 0.991 ns | 0.354 mV | 72.08 dB | 1.49 V, 1.54 V | 0.170 LSB | 1.7513 Vpp |
| `ss_bcs_1v2_27` | 1.510 ns | 0.220 mV | 74.36 dB | 1.41 V, 1.52 V | 0.166 LSB | 1.7474 Vpp |
| `ff_wcs_1v2_27` | 1.156 ns | 0.305 mV | 74.19 dB | 1.41 V, 1.49 V | 0.166 LSB | 1.7548 Vpp |

The limits are the specification's: a decision time of at most 3 ns, an offset change of at most 1 mV, an SFDR of at least 66 dB and a DNL sigma of at most 0.3 LSB. The 1.65 V thin-oxide gate voltage bound is the process specification's.

Every block works at every crossing, and no figure misses its limit. The comparator decides at every common mode, the sampler keeps at least 72 dB, no switch device reaches 1.65 V, and the null measurement finds all three transitions. With the first comparator, whose tail was switched by the clock, the offset change of sample 1 was 0.96 to 1.14 mV and missed 1 mV at `ss_1v08_m40`, `ff_1v08_85` and `ff_1v32_m40`; with the current-source tail it is 0.22 to 0.35 mV. The decision time rose at the fast crossings (0.68 to 0.99 ns at `ff_1v32_m40`), because the tail's current is now set by its bias rather than by the clock's full swing, and fell at `ss_1v08_m40` (2.66 to 2.39 ns). The MSB DNL sigma rose from 0.157 LSB to 0.165 to 0.170 LSB. The comparator, whose extracted input load sits on the top plates in that bench, is the only block of the bench that changed since the last record; how it moves the sigma was not separated.
