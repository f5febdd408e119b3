* datasheet case: comparator alone
XDUT inp inn clkc outp outn vdd 0 sar_comparator
XLOAD outp 0 cap_cmim w=1.4u l=1.4u
.end
