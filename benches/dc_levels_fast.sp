dc_levels_fast
.include $ROOT/benches/converter.inc
.model sar_logic_model d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=50p)

* fast mode
VMODE mode_source 0 {vdd}
RMODE mode_source mode 1k

* 16 differential levels, one a frame
* Each level changes 0.3 ns after TRACK rises, so it settles within the track
* phase. The levels lie 65.5 LSB apart inside 1.674 Vpp, on code centres at
* typical.
VLEVEL level 0 PWL(0 -0.83714
+ 154.47n -0.83714 155.47n -0.72552 254.47n -0.72552 255.47n -0.61390
+ 354.47n -0.61390 355.47n -0.50228 454.47n -0.50228 455.47n -0.39067
+ 554.47n -0.39067 555.47n -0.27905 654.47n -0.27905 655.47n -0.16743
+ 754.47n -0.16743 755.47n -0.05581 854.47n -0.05581 855.47n 0.05581
+ 954.47n 0.05581 955.47n 0.16743 1054.47n 0.16743 1055.47n 0.27905
+ 1154.47n 0.27905 1155.47n 0.39067 1254.47n 0.39067 1255.47n 0.50228
+ 1354.47n 0.50228 1355.47n 0.61390 1454.47n 0.61390 1455.47n 0.72552
+ 1554.47n 0.72552 1555.47n 0.83714)

* The 1 ns maximum step gives the codes of a 20 ps step at tt and ff_hot
* (Transient step of the converter benches).
.tran 20p 1680n 0 1n

.control
set num_threads=1
save track dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 level
run

* record for the post script
let vdiff = v(level)
set wr_singlescale
set wr_vecnames
wrdata dc_levels.txt track dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdiff
.endc
.end
