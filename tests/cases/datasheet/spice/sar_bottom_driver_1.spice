* datasheet case: sar_bottom_driver_1
.subckt sar_bottom_driver_1 A B
R1 A B 1k
.ends
