# Comparator memory after a long reset

In the whole sign-off run of the first drawn comparator, 2 of the 32 offset searches gave no figure. At a 0.5 V common mode in tt sample 2 and ss_hot sample 1, a decision at a higher input came out low while one 0.2 mV below it came out high, which is more than the 0.1 mV of memory that the search accepts. In both runs the high decision was the first cycle of a search stage, the one that follows the operating point.

## Measuring memory

`benches/comparator_memory.py` finds three thresholds at each of the seven common modes of the offset search, with the deck, clock and search steps of `comparator_offset`. It finds the threshold of a decision that follows one forced high and of one that follows one forced low, each to 12.5 uV, and the threshold of the first decision after the operating point, the limit of an arbitrarily long reset. It prints `memory_cm_*_mv` (after high less after low) and `memory_after_reset_cm_*_mv` (first decision after reset less the mean of the other two) with the worst of each kind. The forcing input lies only 1 mV beyond the threshold, because the bench's source (rppd into a 23 x 23 um cap_cmim) still holds 212 uV of a 27.7 mV step at the next clock rise. A 25 mV forcing read as 0.21 to 0.24 mV of memory that an ideal source does not show.

On the first drawn comparator the memory of the decision before was at most 0.037 mV, but the first decision after reset moved by -0.31 to -0.64 mV at every common mode (extraction, tt and ss_hot, samples 1 and 2). It moved with the length of the reset: 0.11 mV after the 38 idle cycles of slow mode, 0.23 mV after 1 us and 0.36 mV after the operating point at tt sample 2 and 0.5 V.

## Cause

Two nodes were driven by no device in reset. TAIL, with the tail switch off, kept draining into DP and DN through the pair and crept down in weak inversion for as long as the reset lasted (0.75 V after 4.17 ns, 0.64 V after 300 ns, 0.45 V at the operating point). SP and SN, the sources of the cross-coupled NMOS, were recharged only through those devices in weak inversion. A later start meant less preamp gain in the first evaluation, so the latch offset reached the input larger, by 13 % on the extraction and 10 % on the schematic. The extraction adds 2.2 fF from each of DP and DN to TAIL, between the pair's drain and source strips, which lifts DP and DN together at each clock rise by an amount that depends on where TAIL started. That part does not exist on the schematic.

The candidates that were ruled out are the bench's source (a ten times stiffer source left the shift as it was), the DP and DN resets (four times wider devices changed little), the SR latch load (at most 0.037 mV between decisions after high and low) and the latch-node reset (LP and LN within 0.1 mV of VDD at every rise).

## Fix

Every node must start each evaluation from a level that does not depend on the reset's length.

| Device | Connection | Effect |
|---|---|---|
| XMK, PMOS 0.5 um / 1 um | VDD to HEAD, gate VBP, always on | a few tenths of a uA through the source and the pair pin HEAD and TAIL to the common mode |
| XMSSP, XMSSN, PMOS 0.5 um / 0.13 um | SP or SN to VDD, gate CLKI | SP and SN reset to VDD in every reset phase |

A reset of TAIL and HEAD to VSS, which cured the first comparator, failed with the current-source tail. TAIL then has to climb about 1 V on the source's current before the pair conducts, and at ss_cold and 0.5 V the first decision did not resolve within its evaluation phase. The keeper gives a level close to the operating one instead. The resets of SP and SN cost about a fifth of the offset change over common mode on the schematic (paired runs on the same draws at ff_hot, samples 1 to 8: 0.40 against 0.32 mV on sample 1, 0.28 against 0.21 mV on sample 3), because the latch now trips a little later in the integration. They were kept, because the extracted comparator still meets the offset change with margin and its first decision after reset then holds the bound.

## Result

`make comparator-memory` on the extracted comparator, 8 mismatch samples at each corner:

| Corner | Worst memory of the decision before | Worst memory after reset | Resolution |
|---|---|---|---|
| tt | 0.013 mV | 0.019 mV | 0.019 mV |
| ss_cold | 0.025 mV | 0.038 mV | 0.019 mV |
| ss_hot | 0.025 mV | 0.056 mV | 0.031 mV |
| ff_hot | 0.013 mV | 0.019 mV | 0.019 mV |

Every one of the 32 offset searches of the extracted comparator now gives a figure. In the first run of `make comparator-memory`, ss_hot sample 3 stopped because its first decisions after reset at the steady threshold stayed unresolved and the search probed the same level again. The search now steps to either side of an unresolved probe, and the ss_hot row above comes from the rerun with that change.

The search's own source can still show a false memory. After a 150 mV step of common mode, the two mismatched rppd of the bench leave up to 0.5 mV of differential error at the next evaluation (the current-source candidate before the resets, ss_cold sample 14 at 0.35 V, where resistors of the same value at a tenth of the mismatch removed it). No run of the final comparator stopped on it.

Source: extracted layout for the table and the first comparator's shifts, schematic where a run says so. The figures come from `make comparator-memory` (the ss_hot row from `signoff sim signoff/telemetry_sar.toml comparator_memory --corner ss_hot --samples 8`), and the node voltages, reset-length runs, device experiments and paired offset runs from design decks on copies of the netlists, which are not committed.
