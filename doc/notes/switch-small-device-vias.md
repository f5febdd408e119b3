# Kit vias on the 0.5 um devices of the switch

The kit's MOS generators (`sg13g2::sg13_lv_nmos` and `sg13g2::sg13_lv_pmos` in Magic) put Via1 and Metal2 over every source and drain strip unless told otherwise. On a single-finger device 0.5 um wide these strips are 0.44 um long, and a corner of each comes within 0.12 um of the gate contact's Metal2 pad. The first draft of `layout/sar_bootstrap_switch.tcl` placed MPON, MPHOLD, MPOFF and MINVN this way, and Magic's own DRC of the cell reported Metal2 spacing (M2.b), Via1 spacing and Metal2 minimum area (M2.d, 0.088 um² against 0.144 um²) on each of them. A 0.5 um device generated alone shows the same errors, so they come from the generator and not from the wiring.

These four devices are now generated with `viasrc 0 viadrn 0`. Their strips are joined to the neighbouring strip of the same net on Metal1, and where the net leaves the row a Via1 sits on that Metal1 wire between the devices. Note that the gate pad alone is also under the Metal2 minimum area on every device, so each gate pad in the cell is extended by its wire. The cell then has no error in Magic's DRC or in the kit's KLayout deck (`signoff run signoff/sar_bootstrap_switch.toml --only drc,lvs`).
