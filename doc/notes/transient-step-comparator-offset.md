# Transient step of the comparator offset search

The offset search of `comparator_offset` and of the model's block runs decides a few comparator cycles per stage on the extracted comparator, six stages for each common mode. Its deck was written `.tran 25p STOP`, so ngspice held the step at 25 ps through the reset half of every cycle as well. It now runs `.tran 25p STOP 0 250p`. The truncation-error control still takes small steps around each clock edge and decision.

## Criterion

The 25 ps step was chosen against 10 ps because no offset moved by more than one final bracket of the search (12.2 uV). The same search repeats only to about two brackets when nothing but the order of its cycles changes. The runs below show this, because the search at 25 ps with each common mode in its own transient (commit da23ffc) differs by up to 24.5 uV from the CI run of commit 85ea201, which held every common mode in one transient per stage. A larger step was therefore accepted if it kept every offset within that spread of the CI run and the row figure `offset_change_mv` within one bracket. It was also required to leave the SNDR of `model_sndr` within 0.05 dB, because that bench takes its offsets from the same search.

## Runs

All runs are `signoff sim signoff/telemetry_sar.toml comparator_offset` on the extracted comparator, at tt and ff_hot, mismatch samples 1 and 2, with each common mode in its own transient. The 25 ps runs with separate transients are those of commit da23ffc. The 100 ps and 250 ps runs differ from it only in the maximum step. The differences are against the CI run of commit 85ea201 (25 ps, one transient per stage).

| Run | Largest offset difference, 25 ps | 100 ps | 250 ps | `offset_change_mv`, CI run | 25 ps | 100 ps | 250 ps |
|---|---|---|---|---|---|---|---|
| tt, sample 1 | 12.3 uV | 12.2 uV | 12.3 uV | 0.2686 | 0.2808 | 0.2808 | 0.2808 |
| tt, sample 2 | 12.3 uV | 12.2 uV | 12.2 uV | 0.1587 | 0.1587 | 0.1587 | 0.1587 |
| ff_hot, sample 1 | 24.5 uV | 24.5 uV | 24.5 uV | 0.3540 | 0.3540 | 0.3540 | 0.3540 |
| ff_hot, sample 2 | 24.4 uV | 12.3 uV | 24.4 uV | 0.1953 | 0.1953 | 0.1831 | 0.1831 |

Against the 25 ps run with separate transients, 100 ps and 250 ps each moved one offset by 24.4 uV (ff_hot sample 2 at -50 mV, a design common mode) and every other offset by one bracket or none. The same offset at 100 ps and 250 ps equals that of the CI run.

`model_sndr` at 100 ps and 250 ps, with the .noise deck run as one copy for each common mode:

| Run | `sndr_db`, CI run | 100 ps | 250 ps | `offset_change_mv`, CI run | 100 ps | 250 ps |
|---|---|---|---|---|---|---|
| tt, sample 1 | 59.462 | 59.419 | 59.462 | 0.3052 | 0.3052 | 0.3296 |
| tt, sample 2 | 59.845 | 59.845 | 59.845 | 0.1587 | 0.1709 | 0.1587 |
| ff_hot, sample 1 | 59.130 | 59.133 | 59.130 | 0.3784 | 0.3906 | 0.3784 |
| ff_hot, sample 2 | 59.240 | 59.239 | 59.226 | 0.1953 | 0.1831 | 0.1953 |

The SNDR moved by at most 0.043 dB at 100 ps and 0.014 dB at 250 ps. The offset change that `model_sndr` prints over its own five common modes moved by at most two brackets. The comparator noise that the model reads (0.2558 and 0.2544 mV rms at tt) is the same with the .noise deck split by common mode.

## Time

One stage of the 0.45 V search at tt, sample 1, run alone in ngspice with 3 to 4 other single-thread runs on the 8-core machine, took 2.15 s at 25 ps (1059 time points), 1.40 s at 100 ps (412 points) and 1.25 s at 250 ps (310 points). About 0.5 s of each is the loading and parsing of the netlist.

## Choice

The search runs at a 250 ps maximum step, the largest tried, which met the criterion at every run above. A 100 ps step was taken first. With it, the faults check of the CI run of commit 5f75a99 took 339 s of a 1666 s run, just over a fifth, because its 32 `model_sndr` reruns, one at a time, are each set by the longest offset search. At 250 ps each stage is about 0.15 s shorter alone, but in the CI run of commit a3b714a the 32 reruns still took about 10.5 s each. There a stage after the first takes about 1.4 s, most of it the loading of the netlist and the operating point, so the maximum step no longer sets the run time. The faults check took 341 s of that 1789 s run, under a fifth only because the main phase of that run was longer. A step above 250 ps was not tried.
