# Comparator input noise above the stretch limit

The comparator_noise estimate at typical is 0.305 mV rms, worst over the locked common modes, against the 0.3 mV stretch limit and the 0.25 mV design target. It rises to 0.309 mV at -0.05 V.

The estimate holds the preamp in its evaluation state with both integration nodes at 0.2 V and weights the input-referred density by the sinc squared response of the measured integration time (0.52 to 0.71 ns). The input pair gives almost all of it, a white density near 14 nV/rtHz. With the pair near weak inversion, both the density and the integration time scale inversely with the current, so the variance depends mainly on the integration node capacitance and the latch trip voltage, as kT/C noise does. Widening the tail from 0.3 to 1 um therefore moved the figure only from 0.310 to 0.305 mV.

Meeting the 0.25 mV target needs about 1.5 times the integration node capacitance, for example a cap_cmim on each of DP and DN, which lengthens the integration by the same factor. The slow-and-cold decision time of 2.39 ns leaves little room for that against the 3 ns limit, so the capacitance was not added. The row is a stretch row and gates nothing.

Source: schematic, `.noise` estimate, from `signoff sim signoff/telemetry_sar.toml comparator_noise --corner tt`. The same bench over all four corners in `signoff run signoff/telemetry_sar.toml` gives 0.23 to 0.37 mV rms, the highest at ff_hot.

## With the current-source tail

The row was tried again on the comparator with the current-source tail. On its extraction the estimate is 0.253 mV rms at tt, 0.188 at ss_cold, 0.277 at ss_hot and 0.312 at ff_hot (`comparator_noise` in the CI run of commit 9fd1be2, extracted layout), so the stretch limit is missed at ff_hot only, against 0.366 mV there with the first comparator. A bias 12.5 % lower (nine rppd strips instead of eight) gave 0.313 mV at ff_hot and 2.41 ns at ss_cold on the extraction, which confirms that the figure hardly follows the pair's current. The remedy stays the integration-node capacitance, whose cost in decision time at ss_cold (2.46 ns now against 3 ns) was not taken. The row stays in `signoff/pending`.
