* datasheet case: switches, array and comparator
XSWP inp outp track vdd 0
+ sar_bootstrap_switch
XCDACP outp lsbp vref vref vref vref vref vref vref vref vref track vref vdd 0 sar_cdac
XCOMP outp outn clkc compp compn vdd 0 sar_comparator
.end
