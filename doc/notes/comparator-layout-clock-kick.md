# Clock kick on the latch nodes of the drawn comparator

The first extraction of the drawn comparator matched the schematic, and its differential nets agreed within 0.04 fF in total capacitance. Yet comparator_delay on the extracted netlist at ss_cold found no decision at any common mode. Every evaluation set LP low, whatever the sign of the 1 mV input, so OUTP never rose after an opposite decision.

A transient of the extracted comparator showed LP and LN apart by 70 mV within 0.3 ns of the clock edge, before the preamp had moved DP or DN. The two halves were exact mirror images, but the wires placed at mirrored positions carried opposite clock edges. The CLKB riser ran up the P half and the CLKI riser up the N half, and in the gap between the latch rows the LP crossing track lay beside the CLKB track and the LN crossing beside the CLKI track. CLKB falls while CLKI rises, so the extraction's 0.92 fF from CLKB to LP (0.36 fF to LN) and 0.77 fF from CLKI to LN (0.21 fF to LP) pushed the latch nodes apart by far more than the preamp could overcome. Total capacitance cannot show this, because a coupling capacitor counts the same on a pair whichever net it leads to.

Both clocks now leave the buffer for the axis at once and climb it, CLKI on Metal2 and CLKB on Metal4, and CLKC enters on the axis. The latch nodes cross between two VDD shield tracks, with the clock tracks outside the shields, and the latch buffers moved to the outer columns, away from the clock buffer. Magic couples edges that face each other up to 8 um apart, so the via landings of the clock inputs still reached LP and LN across the latch rows. The Metal3 tracks to the two inverter gates therefore run to both sides of the axis, and Metal2 over the lower VDD rail screens the latch rows. The extracted coupling of CLKB is now 0.355 fF to LP and 0.354 fF to LN, that of CLKI 0.184 and 0.186 fF, and that of CLKC 0.002 fF and none. The extracted comparator decides at every common mode, in 2.66 ns at ss_cold, and the offset search without mismatch finds -0.08 mV at every locked common mode at typical.

`layout/net_balance.py` also judges the coupling of each clock to the two nets of a pair (at most 0.005 fF apart), so a layout that balances totals but not clock coupling fails before a simulation does.

Source: extracted layout (`signoff extract signoff/sar_comparator.toml sar_comparator`), and `signoff sim signoff/sar_comparator.toml comparator_delay --corner ss_cold` on it. The transient with the latch nodes saved, the offset search (comparator_offset at typical with no mismatch, through a configuration outside the project) and the trial extractions that found the facing via landings were run while the fault was found, and are not committed.
