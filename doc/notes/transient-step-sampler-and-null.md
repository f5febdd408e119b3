# Transient steps of the sampler bench and the null measurement

`sampler_sfdr` simulates 6.7 us of its three bootstrapped switches with a maximum transient step of 0.8 ns. The null measurement (`benches/dac_transitions.py`, which `model_agreement` also runs at every corner) caps its step at 2 ns and still searches its three transition codes in one transient per stage. Before, the sampler bench ran at 50 ps and the null measurement at 20 ps. The search itself, its stages, probes and bounds are unchanged. This note gives the comparison that set both steps, and a search with one process per code that was tried and not taken.

Run time below is the bench's own span, from its first deck to its last output, without the setup of `signoff sim`. The last column counts the ngspice processes on the whole machine, this run's included, as the average and the peak of samples taken every 30 s. The reference runs were part of the main phase of the CI run, beside the other benches, and have no count.

## Sampler SFDR

The post script finds each TRACK falling edge by interpolation across mid-swing and reads the held differential output 3 ns later, again by linear interpolation. TRACK is a PULSE source, so both ends of each ramp are breakpoints and the edge times do not depend on the step. The held outputs barely move at the read instant, so a sparser record does not bias the samples.

| Corner | Maximum step | SFDR (dB) | Fit error (mV) | Track error (uV) | Largest gate voltage (V) | Largest drain voltage (V) | Time points | Run time (s) | ngspice processes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 50 ps, reference | 74.219 | 0.183 | 11.06 | 1.3997 | 1.4916 | 137127 | 571 | CI |
| tt | 50 ps | 74.219 | 0.183 | 11.06 | 1.3997 | 1.4916 | 137127 | 519 | 7.9 (14) |
| tt | 100 ps | 74.080 | 0.190 | 11.05 | 1.3975 | 1.5016 | 70730 | 276 | 6.0 (8) |
| tt | 200 ps | 74.270 | 0.184 | 11.06 | 1.3997 | 1.5027 | 37753 | 181 | 6.3 (8) |
| tt | 400 ps | 74.372 | 0.182 | 11.08 | 1.3997 | 1.5026 | 21601 | 110 | 5.7 (8) |
| tt | 0.8 ns | 74.346 | 0.184 | 11.15 | 1.4000 | 1.5027 | 13652 | 76 | 16 (23) |
| tt | 1.6 ns | 74.297 | 0.182 | 11.35 | 1.3997 | 1.5023 | 9853 | 62 | 9 (16) |
| tt | 3.2 ns | 74.344 | 0.182 | 11.93 | 1.3997 | 1.5027 | 8089 | 53 | 3 (3) |
| ff_hot | 50 ps, reference | 72.827 | 0.210 | 1.294 | 1.4945 | 1.4608 | 137355 | 560 | CI |
| ff_hot | 200 ps | 72.729 | 0.218 | 1.299 | 1.4944 | 1.4609 | 37842 | 166 | 2.6 (4) |
| ff_hot | 400 ps | 72.897 | 0.208 | 1.295 | 1.4946 | 1.4609 | 21627 | 102 | 2.3 (3) |
| ff_hot | 0.8 ns | 72.914 | 0.209 | 1.299 | 1.4943 | 1.4607 | 13723 | 74 | 16 (23) |
| ff_hot | 1.6 ns | 72.901 | 0.209 | 1.314 | 1.4944 | 1.4608 | 9949 | 61 | 9 (16) |
| ff_hot | 3.2 ns | 72.906 | 0.209 | 1.304 | 1.4946 | 1.4608 | 8099 | 54 | 3 (3) |

At 0.8 ns the other corners and the switch's own configuration were run once each:

| Configuration | Corner | Maximum step | SFDR (dB) | Fit error (mV) | Track error (uV) | Largest gate voltage (V) | Largest drain voltage (V) | Run time (s) | ngspice processes |
|---|---|---|---|---|---|---|---|---|---|
| telemetry_sar | ss_cold | 50 ps, reference | 78.792 | 0.119 | 16.98 | 1.2755 | 1.5063 | 561 | CI |
| telemetry_sar | ss_cold | 0.8 ns | 78.876 | 0.115 | 17.02 | 1.2767 | 1.5036 | 71 | 2.5 (3) |
| telemetry_sar | ss_hot | 50 ps, reference | 79.038 | 0.118 | 16.56 | 1.3006 | 1.4610 | 550 | CI |
| telemetry_sar | ss_hot | 0.8 ns | 78.995 | 0.111 | 16.61 | 1.3022 | 1.4537 | 68 | 2.5 (3) |
| sar_bootstrap_switch | tt | 50 ps, reference | 74.201 | 0.183 | 14.41 | 1.3997 | 1.4917 | 449 | CI |
| sar_bootstrap_switch | tt | 0.8 ns | 74.332 | 0.184 | 14.47 | 1.4000 | 1.5027 | 57 | 3 (3) |
| sar_bootstrap_switch | ff_hot | 50 ps, reference | 72.877 | 0.209 | 1.284 | 1.4946 | 1.4578 | 444 | CI |
| sar_bootstrap_switch | ff_hot | 0.8 ns | 72.901 | 0.209 | 1.297 | 1.4945 | 1.4608 | 54 | 1 (1) |

At every step from 100 ps to 3.2 ns, SFDR stays within 0.16 dB of the 50 ps figure at tt and within 0.10 dB at ff_hot, and the amplitude within 0.1 mV. The boosted gate-source voltages at the end of tracking move by 0.3 mV at most. The second harmonic of the balanced pair reads -118 to -140 dBc against -145 to -167 dBc at 50 ps, a numerical floor far below the third harmonic that sets SFDR.

A step of 0.8 ns was chosen. It moved SFDR by at most 0.13 dB at any corner in either configuration, in about a seventh of the run time (68 s at tt with one other bench on the machine, against 519 s at 50 ps). The steps of 1.6 ns and 3.2 ns also hold SFDR, but they raise the track error at tt by 2.6 % and 8 %, because that error is read at one fixed instant and interpolated between sparser points, and they save only 14 and 23 s more.

### Switch terminal voltages

The worst terminal voltages move by up to 11 mV with the step, and not always in the same direction. The largest drain voltage at tt rises from 1.4916 V to 1.5027 V, and at ss_hot it falls from 1.4610 V to 1.4537 V. A copy of the tt deck that prints the worst drain-source voltage of XMCASCODE and its time gave 1.4824 V at 20 ps and 1.5027 V at 200 ps, both about 25 ps after the end of a TRACK falling edge, against 1.4916 V at 50 ps in the bench itself. After each breakpoint ngspice starts again with a tenth of the shorter of the step before it and the gap to the next breakpoint, so the first step on the 100 ps TRACK ramp is 2 ps, 5 ps and 10 ps in those runs, and 10 ps for any maximum step of 100 ps or more. That first step sets the peak, which is therefore not converged at 50 ps either. The largest drain voltage over the four corners falls from 1.5063 V to 1.5036 V (ss_cold), and every terminal voltage stays at least 0.14 V below the 1.65 V gate voltage bound of the thin-oxide MOS.

## Null measurement

Each code is searched in five stages of one transient each. The first stage places 9 probes over +-40 mV about the ideal transition, and every further stage places 3 inside the bracket, down to a bracket of 39 uV whose middle is taken. A transition is resolved to that bracket, and one that lies near a bracket edge can move by a whole bracket for a tiny change of the circuit. A move of 0.05 mV in offset or of 0.1 mV in full scale (about one bracket at each outer transition) was accepted.

The steps were compared on the search as it was, all codes in one transient per stage, so that only the step changed:

| Corner | Maximum step | Code 30 (mV) | Code 510 (mV) | Code 992 (mV) | Full scale (Vpp) | Offset (mV) | Time points | Run time (s) | ngspice processes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20 ps, reference | -822.8320 | -2.1289 | 822.5586 | 1.751435 | -0.4185 | 121208 | 559 | CI |
| tt | 20 ps | -822.8320 | -2.1289 | 822.5586 | 1.751435 | -0.4185 | 121208 | 410 | 7.3 (14) |
| tt | 100 ps | -822.8320 | -2.1289 | 822.5586 | 1.751435 | -0.4185 | 32197 | 164 | 10.8 (13) |
| tt | 200 ps | -822.8320 | -2.1289 | 822.5586 | 1.751435 | -0.4185 | 21827 | 130 | 6.8 (7) |
| tt | 400 ps | -822.8320 | -2.1289 | 822.5586 | 1.751435 | -0.4185 | 16787 | 103 | 5.0 (6) |
| tt | 1 ns | -822.8320 | -2.1289 | 822.5586 | 1.751435 | -0.4185 | 14321 | 92 | 4.7 (6) |
| tt | 2 ns | -822.8320 | -2.1289 | 822.5586 | 1.751435 | -0.4185 | 13476 | 86 | 3.0 (3) |
| ff_hot | 20 ps, reference | -820.5273 | -3.1836 | 820.2148 | 1.746486 | -1.4780 | 121660 | 545 | CI |
| ff_hot | 20 ps | -820.5273 | -3.1836 | 820.2148 | 1.746486 | -1.4780 | 121660 | 347 | 2.6 (4) |
| ff_hot | 100 ps | -820.5273 | -3.2227 | 820.2148 | 1.746486 | -1.5171 | 32700 | 132 | 2.8 (3) |
| ff_hot | 200 ps | -820.5273 | -3.2227 | 820.2148 | 1.746486 | -1.5171 | 21983 | 106 | 3.0 (3) |
| ff_hot | 400 ps | -820.5273 | -3.2227 | 820.2148 | 1.746486 | -1.5171 | 16811 | 91 | 4.7 (6) |
| ff_hot | 1 ns | -820.5273 | -3.1836 | 820.2148 | 1.746486 | -1.4780 | 14102 | 83 | 3.0 (3) |
| ff_hot | 2 ns | -820.5273 | -3.1836 | 820.2148 | 1.746486 | -1.4780 | 13437 | 80 | 4.0 (4) |

A run at 20 ps outside CI reproduces the reference at both corners. At tt every step up to 2 ns gives the same decisions at every probe. At ff_hot the mid-code transition lies on a bracket edge (-3.2031 mV), and the steps from 100 ps to 400 ps move it down by one bracket (0.039 mV). A step of 2 ns, the largest tried, was chosen because it reproduces the reference exactly at both corners. The time points fall by a factor of nine, and at 1 ns and above the run time hardly changes any more, because the comparator's edges, not the maximum step, then set the step.

### One process per code, not taken

A search with each code's stage chain in its own ngspice process, all three at once, was also tried. With the chosen step it gave:

| Corner | Maximum step | Code 30 (mV) | Code 510 (mV) | Code 992 (mV) | Full scale (Vpp) | Offset (mV) | Offset against reference (mV) | Run time (s) | CPU time (s) | ngspice processes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 ps | -822.8320 | -2.2852 | 822.5586 | 1.751435 | -0.5748 | -0.156 | 181 | 523 | 5.8 (9) |
| tt | 2 ns | -822.8320 | -2.2852 | 822.5586 | 1.751435 | -0.5748 | -0.156 | 51 | 149 | 3 (3) |
| ff_hot | 20 ps | -820.5273 | -3.1836 | 820.1758 | 1.746445 | -1.4781 | -0.0001 | 152 | 447 | 2.6 (3) |
| ff_hot | 2 ns | -820.5273 | -3.1836 | 820.1758 | 1.746445 | -1.4781 | -0.0001 | 41 | 108 | 3 (3) |
| ss_cold | 2 ns | -824.2773 | -1.9336 | 824.1211 | 1.754636 | -0.2201 | +0.0001 | 42 | 121 | 3 (3) |
| ss_hot | 2 ns | -824.6680 | -2.2070 | 824.3945 | 1.755343 | -0.4928 | -0.078 | 42 | 121 | 3 (3) |

The step makes no difference here either. The change against the reference comes from the order of the probes. In the search of one transient per stage, the first probe of code 510 in every stage follows the last probe of code 30, near -822 mV and with the opposite bottom-plate pattern, and the first probe of code 992 follows a probe of code 510. In the per-code search the first probe of every stage follows the operating point, and every other probe follows one of its own code. At tt, the probe of code 510 at -2.1875 mV decided low in the old search, where it followed a probe of code 30, and high in the per-code search, where it was the first probe of its deck. The old search also decided low at -2.1484 mV after a probe of code 30, while the per-code search decided high at -2.2656 mV after a probe of code 510. A preceding probe of code 30, 820 mV away, therefore raises the transition by at least 0.12 mV, and the old offset at tt read about 0.16 mV high. At ss_hot the middle code moves by 0.078 mV and code 992 by one bracket, and at ff_hot and ss_cold one outer transition moves by one or two brackets, which changes the full scale by 41 uV and 83 uV.

The per-code search was not taken, because it moves the null offset at tt by 0.156 mV through the order of the probes alone, and `model_agreement` would gain no wall time from it, since its 16-level converter run lasts longer than the null measurement at 2 ns. The search with one process per code took 39 s at tt on a machine with no other bench (the three chains end within 2 s of each other), against 347 s to 410 s for the old search at 20 ps. The split alone does not reach a third of the wall time. At 2 ns it takes 51 s against 86 s for the old search, because each of the five decks of a chain costs about 2 s to start and find its operating point, against about 1.3 s for each probe. Its CPU time grows for the same reason, from 86 s to between 108 s and 149 s at 2 ns, which is still about a third of the 347 s to 410 s of the old search at 20 ps.

## Misses and runs not made

- The per-code search, not taken, moved the offset at tt by 0.156 mV and at ss_hot by 0.078 mV, more than the 0.05 mV accepted for the step, through the change of probe order described above.
- `model_agreement` with the 2 ns null measurement was not run for this comparison. Its figures come from the next CI run.
- The old search was compared at different steps at tt and ff_hot only. The per-code search at 2 ns was compared with the reference at all four corners.
- `sampler_sfdr` was run at 0.8 ns at all four corners of `signoff/telemetry_sar.toml` and at tt and ff_hot of `signoff/sar_bootstrap_switch.toml`. The ss corners of that configuration were not run at 0.8 ns.
- No planted fault was run.

## Source

Every run but one used `signoff sim` with a fixed seed and one thread per ngspice process. The rows of `signoff/telemetry_sar.toml` use the extracted switches and the extracted comparator with the schematic array and bottom-plate drivers. The rows of `signoff/sar_bootstrap_switch.toml` use the extracted switches with the schematic array and comparator. The references are the CI run of commit 85ea201. The step comparisons ran on 85ea201 with only the step changed in a copy of the tree, the per-code rows on a tree with that search and only the step changed, and closing runs of `sampler_sfdr` at tt and ff_hot at 0.8 ns repeated the figures above exactly. The exception, the terminal-voltage probe at 20 ps and 200 ps, was a copy of the tt deck of `sampler_sfdr` run by hand, which is not committed.
