| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| decision time at 1 mV | at most 3 | 2.5 | ns | ss_cold | 0.7 | 2.5 | met |
| sampler SFDR | at least 66 | 70.5 | dB | ff_hot | 70.5 | 79 | met on the schematic |
| offset change, worst sample | at most 1 | 1.2 | mV | ff_hot sample 1 | 0.3 | 1.2 | missed |
| input noise | at most 0.3 | 0.36 | mV rms | ff_hot | 0.2 | 0.36 | missed (stretch) |
| MSB DNL | at most 0.3 | 0.16 | LSB | tt, sigma of 30 samples | 0.16 | 0.16 | met on the schematic |
| model SNDR | at least 56 |  | dB |  |  |  | not measured |
| fast-mode power | at most 0.6 | 0.41 | mW | tt | 0.41 | 0.41 | met on the schematic |
| logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
