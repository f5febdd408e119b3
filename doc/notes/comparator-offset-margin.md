# Comparator offset change over common mode

The comparator's offset must hold while the top plates fall from 0.5 V toward ground. The first comparator, with a tail switched by the clock's full swing, missed the 1 mV limit on its extraction (1.202 mV at ff_hot sample 1, 1.068 mV at ss_cold sample 1). Its tail was saturated only at the lowest common modes, so the pair's current, its gm/I and the preamp gain moved by 13 % (schematic) to 18 % (extraction) from 0.5 to 0.05 V, and the latch offset reached the input through that changing gain. The comparator now has a current-source tail with its own bias, and the extracted comparator's worst change over the 32 runs of the row is 0.549 mV.

## First comparator

`make offset-margin` runs `comparator_offset` over 30 samples on the schematic with the whole comparator's mismatch, and with `--terms` again with mismatch on the input pair alone and on the latch alone (every other MOS gets `mm_ok=0`). On the first comparator at ff_hot the pair set the offset itself (5.9 mV sigma, almost all from the kit's 2 nm length mismatch per instance) and the latch set its change (0.906 mV rms of 0.844 mV in all).

| Attempt on the first comparator | Rms change, ff_hot | Worst change | Decision time, ss_cold |
|---|---|---|---|
| first comparator | 0.844 mV | 2.136 mV | 2.395 ns |
| pair as eight 1.625 um fingers a side, latch devices 0.3 um long | 0.417 mV | 0.934 mV | 2.319 ns |
| the same with the tail 1 um long | 0.340 mV | 0.604 mV | 3.418 ns |
| latch inputs 4 um / 0.2 um, cross-coupled NMOS 0.75 um / 0.3 um (drawn) | 0.368 mV | 0.787 mV | 2.444 ns |
| the same with the tail 0.55 um long, cross-coupled NMOS 1 um / 0.4 um | 0.366 mV | 0.830 mV | 2.597 ns |

Six more attempts on the drawn cell's extraction (latch PMOS width, cross-coupled NMOS size, tail length) reached 1.056 mV on ff_hot sample 1 at best. A longer tail flattens the gain but starves the pair at 0.5 V, 1.08 V and -40 C, so the topology had to change.

## Two remedies

Both remedies were tried on the schematic and judged on 30 samples at ff_hot and at ss_cold (design target: rms change at most 0.25 mV and worst under 0.7 mV at each), on the decision time at ss_cold and 0.5 V (design target 2.8 ns) and on the noise at ff_hot.

**Current-source tail.** Ten 3 um / 0.5 um PMOS on VBP (W/L = 60 in all, saturated down to about 0.12 V) set the pair's current, and an 8 um / 0.13 um switch on CLKB between them and VDD turns them on for evaluation. VBP comes from a 3 um / 0.5 um diode fed from VSS through eight 0.5 x 33 um rppd strips (5.8 uA at tt with the keeper) and is held by 480 um2 of thin-oxide PMOS gate (4.8 to 5.4 pF). At a fixed current the pair's gm/I moves only through its slope factor.

| Attempt | Change | ff_hot rms / worst | ss_cold rms / worst | Decision time, ss_cold | Noise, ff_hot |
|---|---|---|---|---|---|
| 1 | current-source tail, bias and reservoir | 0.401 / 0.574 mV (8 samples) | 0.260 / 0.427 mV (8) | 1.901 ns | 0.328 mV |
| 2 | attempt 1 with latch inputs 8 um / 0.3 um | 0.175 / 0.360 mV (30) | 0.136 / 0.281 mV (29 of 30) | 2.163 ns | 0.320 mV |
| 3 | attempt 1 with the switch between the source and TAIL | 0.331 / 0.574 mV (8) | 0.231 / 0.391 mV (8) | 1.994 ns | 0.477 mV |
| 4 | attempt 2 with the keeper XMK and the SP and SN resets (kept) | 0.269 / 0.574 mV (30) | 0.168 / 0.421 mV (30) | 2.321 ns | 0.312 mV |

Wider latch inputs trip at a lower integration-node voltage (0.28 V against 0.37 V at ff_hot and 0.05 V), which leaves the pair more headroom at low common mode, and their larger area cuts their own mismatch. Moving the switch below the source halves VBP's step per edge, but the charge that it then dumps from the source's drain into TAIL at each evaluation depends on common mode. Attempt 2 left one of 60 searches without a figure and its first decision after a long reset moved, which attempt 4 mends at the cost of about a fifth of the change (note on the comparator memory after reset). With attempt 4 the gain at 0.05 V over the gain at 0.5 V is 0.95 at tt, 0.91 at ff_hot and 0.87 at ss_cold, against 0.79, 0.87 and 0.70 for the first comparator. At ss_cold the source leaves saturation near 0.4 V, and its current falls from 30 uA at 0.05 V to 20 uA at 0.5 V, but the gain still moves half as much as before.

**Second integrating stage.** The clock-switched tail stays, and an NMOS stage integrates the preamp's nodes DP and DN into EP and EN, which drive the latch inputs: four 1.2 to 1.4 um / 0.75 um fingers a side under a 1 um / 0.13 um cascode, EP and EN reset to VDD. The idea is that the preamp's common-mode-dependent gain is followed by a second gain that does not depend on the input common mode, so the latch's offset is divided by more. About forty sizings were screened on 8 samples at ff_hot or ss_cold (rms change 0.20 to 0.32 mV, decision time at ss_cold 2.19 to 3.13 ns), and two went on to 30 samples:

| Attempt | ff_hot rms / worst | ss_cold rms / worst | Decision time, ss_cold |
|---|---|---|---|
| stage of four 1.2 um / 0.75 um fingers, latch inputs 2 um / 0.2 um | 0.312 / 0.793 mV | 0.296 / 0.586 mV | 2.617 ns |
| four 1.4 um / 0.75 um fingers, latch inputs 3 um / 0.2 um, clock buffer doubled | 0.230 / 0.561 mV | not finished | 2.732 ns |

Runs with mismatch on one part at a time showed why it gains little: the preamp's own change stays (0.09 to 0.19 mV rms, since its gain still follows the pair's current), and the second stage adds its own (0.13 to 0.23 mV rms), because its input common mode, the level that DP and DN reach when it decides, also moves with the input common mode. The run that held these attempts was stopped before its ss_cold search of the second sizing finished and before it wrote its own summary; the figures above are read from its logs.

## Choice

The current-source tail is drawn. It meets both design targets at ss_cold and the worst-case target at ff_hot, and it decides 0.3 to 0.4 ns sooner at ss_cold than either second-stage sizing that ran 30 samples. The second stage's best sizing met the rms target at ff_hot (0.230 mV) where the tail misses it, but its ss_cold search did not finish, its earlier sizing missed the rms target at ss_cold (0.296 mV), and it keeps the tail whose current moves with common mode. The tail's rms change at ff_hot (0.269 mV) misses the 0.25 mV design target by 8 %, which is listed in `signoff/pending`. Its cost is area (the cell grew from 347 to 1395 um2, most of it the reservoir) and 5.8 uW of static bias power at tt, in both modes.

## Extracted comparator

`comparator_offset` on the extraction at every corner, 8 fixed-seed samples each, gives a figure in all 32 runs:

| Corner | Worst change | Decision time at 1 mV | Noise |
|---|---|---|---|
| tt | 0.440 mV | 1.315 ns | 0.253 mV |
| ss_cold | 0.488 mV | 2.458 ns | 0.188 mV |
| ss_hot | 0.403 mV | 1.980 ns | 0.277 mV |
| ff_hot | 0.549 mV | 0.926 ns | 0.312 mV |

Source: schematic for the attempts, extracted layout for the last table. The attempt figures come from `python3 benches/offset_margin.py` on candidate netlists (`--schematic`, `--samples 8` or 30), the gain ratios from an offset search without mismatch with a 5 mV source in series with the gate of XMLIP, and the last table from `signoff sim signoff/telemetry_sar.toml comparator_offset comparator_delay comparator_noise` at the four corners, design runs outside CI on the circuits of the commit that drew the current-source tail.
