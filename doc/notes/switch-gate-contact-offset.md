# Channel offset of a MOS with one gate contact

With both gate contacts the kit's MOS generators put the centre of the channel on the cell's origin. With one of them (`topc 0` or `botc 0`) the generator centres the bounding box instead, so the channel sits 0.095 um from the origin, away from the contact. The first draft of `layout/sar_bootstrap_switch.tcl` placed every device by its origin, which moved each device 0.095 um toward its gate contact. Magic's DRC then reported Metal1 spacing (M1.b) between the gate pads of the upper row and the Metal1 wires that join the strips, and an n-well notch (NW.b) where the wells of MPOFF and MINVP no longer lined up with the drawn VDD well.

The `mos` procedure of the script now takes the channel centre and the side of the gate contact, and adds the offset before it places the cell. Every device then sits where the wiring expects it, and both DRC runs are clean.
