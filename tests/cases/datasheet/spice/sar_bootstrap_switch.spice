* datasheet case: sar_bootstrap_switch
.subckt sar_bootstrap_switch A B
R1 A B 1k
.ends
