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

## Result

Attempt 3 is kept. Its rms change of 0.368 mV misses the 0.35 mV target by 5 %, and no sample of the 30 exceeds 0.79 mV against the specification's 1 mV limit. Attempt 4 gave the same spread for 0.15 ns more decision time. The miss is listed in `signoff/pending`. The remaining lever is the latch-input area, which costs decision time at ss_cold at about the rate that it saves offset change.

Source: schematic. The whole-comparator figures come from `make offset-margin` (`benches/offset_margin.py`), the group figures from its `--terms` runs, and the gain ratios from an offset search at ff_hot without mismatch with a 5 mV source in series with the gate of XMLIP, a design deck that is not committed.
