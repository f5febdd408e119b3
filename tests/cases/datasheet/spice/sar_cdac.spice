* datasheet case: array with its own driver
.subckt sar_cdac TOP LSBNODE B16 B8 B4 B2 B1 L8 L4 L2 L1 TRACK VREF VDD VSS
XM16 TOP B16 cap_cmim w=4u l=4u
XDRV IN B16 VDD VREF VSS sar_bottom_driver_1
.ends
