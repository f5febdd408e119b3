# Converter operating point found by the transient fallback

Every converter deck (dc_levels_fast, dc_levels_slow, dac_capacitance, power) starts with RST_N low, so TRACK is low and both sampling switches and the LSB-node resets are open. The top plates and the LSB nodes then connect only to capacitors and gates, and the comparator latch and the SR latch are bistable. ngspice finds no DC solution by gmin or source stepping and falls back to its transient operating point, and `signoff` prints a note saying so.

Adding `.ic` values for the four floating array nodes was tried in dac_capacitance and did not remove the fallback. The bistable latches were first taken for the remaining cause; the section below shows that a DC path at the floating nodes removes the fallback in that bench. No deck reads a figure from this start. The first tracking phase after reset drives every array node, the comparator resets before its first evaluation, and the post scripts read words only after the first DVALID, so the start state cannot reach a checked code. The note stays in the sign-off output as a reminder of this.

## Failure at tt with the current-source tail

With the comparator's current-source tail and its resistor-fed bias, `dac_capacitance` gave no figure at tt in a CI run on a clean clone: the operating point of its AC step failed altogether (gmin stepping, source stepping and the transient fallback, every node NaN), so the switched capacitance was never measured. The three other corners still converged through the fallback.

Fix: `.options rshunt=1e12` in that bench puts 1 TOhm from every node to ground, which gives the floating array nodes a DC path. It draws under 1 pA, which moves a plate's 700 fC by about 1e-7 of its charge in the 50 ns of the measurement. The operating point now converges directly, without stepping or the fallback, although the latches are still bistable, so the floating array nodes rather than the latches were the obstacle in this bench. The bench gives 812.52 fF at tt (`signoff sim signoff/telemetry_sar.toml dac_capacitance --corner tt`, extracted comparator and switches, schematic array), against 813 fF with the first comparator. The circuit is unchanged, and the other converter decks keep the fallback.
