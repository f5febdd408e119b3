* datasheet case: sar_comparator
.subckt sar_comparator A B
R1 A B 1k
.ends
