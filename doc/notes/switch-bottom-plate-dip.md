# Boost capacitor bottom plate below ground at the start of tracking

The first terminal-voltage report of the bootstrapped switch at ff_hot (1.32 V, 85 C) put 1.70 V between gate and source of MPON and 1.67 V between drain and gate of MPOFF. Both exceed the 1.65 V gate voltage bound of the thin-oxide MOS in the SG13G2 process specification (sections 2.1 and 2.2). Every other device stayed at or below 1.53 V.

When TRACK rises, MRESET releases the bottom plate of the boost capacitor (BOTTOM) and MTOP starts to lift the switch gate. MINPUT, whose gate is that same node, connects BOTTOM to VIN only once the gate is up, so for a few hundred picoseconds the capacitor and the gate node float together. The charge that lifts the gate comes out of the parasitic capacitance of BOTTOM, which fell to -0.39 V. PGATE follows BOTTOM through MPON, so it fell to -0.36 V while TRACK and VDD stood at 1.32 V.

XMINSTART, a 1 um NMOS gated by TRACK, now connects BOTTOM to VIN as soon as TRACK rises, before the gate is lifted. The lowest BOTTOM level became -0.18 V for a full-scale step and about 0 V for a mid-scale input, and the largest terminal voltage of any switch device fell to 1.52 V (gate to source of MSAMPLE). The boosted gate-source voltage at the end of tracking fell from 1.21 V to 1.18 V, and SFDR stayed at 72.1 dB.

Source: schematic, ff_hot. The figures before the fix come from `signoff sim signoff/telemetry_sar.toml sampler_sfdr --corner ff_hot`, which prints every device's worst gate-source, gate-drain and drain-source voltage in its post log, and the figures after it from the same command on the mended switch. The sizes of XMINSTART were chosen in a standalone deck of one switch with an 820 fF load that is not committed.
