* datasheet case: top level
.subckt top VINP VINN VREF VDD VSS TRACK COMPCLK OUTP OUTN
XSWITCHP VINP TOPP TRACK VDD VSS sar_bootstrap_switch
XCDACP TOPP LSBP B16 B8 B4 B2 B1 L8 L4 L2 L1 TRACK VREF VDD VSS sar_cdac
XCOMP TOPP TOPN COMPCLK OUTP OUTN VDD VSS sar_comparator
.ends
