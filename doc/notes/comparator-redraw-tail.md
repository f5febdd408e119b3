# Redrawing the comparator for the current-source tail

The matched core of the comparator keeps its drawing, and the cell grew to 50.0 x 27.9 um. The source, its switch and the keeper sit in one row under the pair, and the bias diode, the rppd chain and the VBP reservoir fill a block left of the core behind a shared substrate-tie column. The wider latch inputs are folded into two 4 um fingers, so the latch rows keep their height. INP and INN now leave at the top edge of the core. Three faults were met on the way.

| Fault | Cause | Fix |
|---|---|---|
| LVS found DP and DN open between the pair and the latch | the integration-node descents moved out by 0.48 um to make room for the folded latch inputs, but each half's own metal2 track still ended at the old place | the own track runs to the descent |
| `layout/net_balance.py` found CLKB coupled 0.4919 fF to DP and 0.4839 fF to DN | CLKB reached the new switch through a metal3 bar with vias at both ends, which faced the mirrored descents unequally within Magic's 8 um coupling reach | CLKB lands on the switch's gate bar on the axis, and the difference is now 0.0002 fF |
| Magic found 31 spacing errors (M1.b, Gat.b) | a 0.07 um notch between the latch input's gate bar and the DP via landing, and 0.085 um between the source's poly and the pair's poly | a 0.3 um gate riser, and the pair moved up by 0.1 um |

Magic writes the rppd strips without the EXTBlock layer (111/0), which the kit's deck and Magic's own GDS reader need to see a resistor. The script draws that layer as a mask-hint property of the top cell over the strips.

The extracted totals of INP/INN, DP/DN and LP/LN agree within 0.059, 0.035 and 0.020 fF. DP and DN see 2.14 and 2.16 fF to TAIL, about as before, and the keeper makes that coupling harmless for memory (note on the comparator memory after reset). The bias block on the left side couples DP a little more than DN to VBP (0.140 against 0.092 fF) and to VDD (0.317 against 0.247 fF), while DN sees more VSS. VBP holds 5 pF and moves by at most 6 mV at a clock edge, so by estimate the difference reaches the input as about 10 uV at most, and the offset runs on the extraction include it.

Source: extracted layout, `signoff extract signoff/sar_comparator.toml sar_comparator` and `python3 layout/net_balance.py` on each version, and `signoff run signoff/sar_comparator.toml` on the final one (SIGNOFF PASS, decision time 2.458 ns at ss_cold).
