# Comparator offset change over 30 mismatch samples

The first comparator held the locked offset-change row on its eight fixed-seed samples (0.958 mV worst at ff_hot), but 30 samples at ff_hot showed an rms offset change of 0.844 mV and a worst sample of 2.14 mV. The extracted netlist draws its mismatch afresh on other devices, so eight new draws would often have missed the 1 mV limit. The design target for the margin is an rms change of at most 0.35 mV over 30 samples at ff_hot, with the decision time at ss_cold at most 2.6 ns.

## Which term moves with common mode

`make offset-margin` runs `comparator_offset` over 30 samples at ff_hot three times: with the whole comparator's mismatch, with mismatch on the input pair alone, and with mismatch on the latch alone (every other MOS gets `mm_ok=0`). `python3 benches/offset_margin.py --terms --group NAME=PATTERN` splits the latch further.

| Run (first comparator) | Offset sigma at 0.5 V | Rms offset change | Worst change |
|---|---|---|---|
| whole comparator | 5.88 mV | 0.844 mV | 2.136 mV |
| input pair alone | 5.94 mV | 0.304 mV | 0.842 mV |
| latch alone | 2.12 mV | 0.906 mV | 2.362 mV |

The pair set the offset itself, and nearly all of it came from the kit's length mismatch, which is 2 nm per instance whatever the device's size. At 0.13 um that alone moves a weak-inversion threshold by about 1.5 mV. The latch set the change. Its offset reaches the input divided by the preamp gain, and that gain was about 20 % lower at 0.05 V than at 0.5 V, because the pair carries more current at low common mode and leaves weak inversion. The worst sample's offset went from 9.65 mV at 0.5 V to 11.79 mV at 0.05 V.

## Attempts

| Attempt | Change | Rms change | Worst change | Decision time at ss_cold |
|---|---|---|---|---|
| 0 | first comparator | 0.844 mV | 2.136 mV | 2.395 ns |
| 1 | pair as eight 1.625 um fingers a side; latch inputs 3 um / 0.3 um, cross-coupled NMOS 1.5 um / 0.3 um, latch PMOS 1 um / 0.3 um | 0.417 mV | 0.934 mV | 2.319 ns |
| 2 | attempt 1 with the tail 1 um long | 0.340 mV | 0.604 mV | 3.418 ns |
| 3 | attempt 1 with latch inputs 4 um / 0.2 um and cross-coupled NMOS 0.75 um / 0.3 um | 0.368 mV | 0.787 mV | 2.444 ns |
| 4 | attempt 3 with the tail 0.55 um long and cross-coupled NMOS 1 um / 0.4 um | 0.366 mV | 0.830 mV | 2.597 ns |

A longer tail limits the pair's current at low common mode and flattens the gain, but at 0.5 V, 1.08 V and -40 C the tail's drop also starves the pair, so attempt 2 missed the decision time. The latch geometry moves the gain's common-mode dependence as well. At nearly the same area, wide and short latch inputs kept it within 13 % (ratio of the gains at 0.05 and 0.5 V, 0.868 against 0.803 for attempt 1), and a lighter cross-coupled pair helped a little more. Tying the pair's n-well to its source made the gain about three times as dependent on common mode (ratio 0.435), because the body effect is what holds back the pair's current at low common mode.

With mismatch on one group of attempt 3 at a time, the rms change is 0.165 mV for the pair, 0.351 mV for the latch inputs and 0.164 mV for the cross-coupled NMOS.

## The extracted comparator

The extraction of the drawn comparator has its own device list, so the locked row's eight samples are eight new draws. At ff_hot the offset change of those eight samples is 0.07 to 1.20 mV, with an rms of 0.57 mV, and sample 1 misses the 1 mV limit. The offset search at ff_hot without mismatch, with a 5 mV source in series with the gate of one latch input, gives a gain ratio of 0.819 on the extraction against 0.868 on the schematic. The wiring adds about 4.6 fF to each latch node (LP, LN), and added latch-node capacitance makes the gain at low common mode fall further.

Sample 1 was split into its parts by replacing the mismatch of every device outside a group with a dummy device that takes the same random draws, so that the group keeps exactly the draws of the whole sample. The latch inputs alone give 0.72 mV of change, the cross-coupled NMOS alone 0.51 mV and the input pair 0.07 mV. Every other group stays under 0.03 mV.

| Attempt on the extraction | Offset change of sample 1 at ff_hot |
|---|---|
| drawn comparator | 1.202 mV |
| latch PMOS 0.5 um wide | 1.178 mV |
| cross-coupled NMOS 1.5 um / 0.3 um | 1.178 mV |
| cross-coupled NMOS 1.5 um / 0.3 um and latch PMOS 0.5 um | 1.129 mV |
| cross-coupled NMOS 2 um / 0.4 um | 1.215 mV |
| cross-coupled NMOS 1.5 um / 0.3 um and tail 0.55 um long | 1.056 mV |
| tail 0.6 um long | no figure, the decisions at 0.5 V overlapped by 0.2 mV (memory) |

In the whole sign-off run, 4 of the 32 runs of the extracted comparator give no figure. At 0.5 V in tt sample 2 and ss_hot sample 1, two decisions 0.2 mV apart come out in the wrong order, which is more memory than the search's 0.1 mV bound, and at ss_cold in samples 3 and 7 a probe within microvolts of the threshold does not resolve within the evaluation phase. The schematic showed neither, and the memory at 0.5 V also appeared with the 0.6 um tail in the table above.

No change of the latch alone brings the sample under 1 mV, and a longer tail that would costs the decision-time margin at ss_cold (2.90 ns on the extraction with a 0.6 um tail, against the 3 ns limit) and brings back memory at 0.5 V. The drawn comparator is kept as it is, and the row is listed in `signoff/pending` with this figure.

## Result

Attempt 3 is kept. Its rms change of 0.368 mV misses the 0.35 mV target by 5 %, and no sample of the 30 exceeds 0.79 mV against the specification's 1 mV limit on the schematic. Attempt 4 gave the same spread for 0.15 ns more decision time. The miss is listed in `signoff/pending`. The remaining lever is the latch-input area, which costs decision time at ss_cold at about the rate that it saves offset change.

Source: schematic, and extracted layout where the section says so. The whole-comparator figures come from `make offset-margin` (`benches/offset_margin.py`), the group figures from its `--terms` runs, and the gain ratios from an offset search at ff_hot without mismatch with a 5 mV source in series with the gate of XMLIP, a design deck that is not committed. The extracted figures come from `signoff sim signoff/telemetry_sar.toml comparator_offset --corner ff_hot`, and the attempts and the split of sample 1 from the same search on edited copies of the extracted netlist with that sample's seed, design runs that are not committed.
