* datasheet case: whole converter
.include $ROOT/tests/cases/datasheet/spice/top.spice
XA vinp vinn vref vdd 0 track compclk outp outn top
.end
