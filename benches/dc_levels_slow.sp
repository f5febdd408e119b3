dc_levels_slow
.include $ROOT/benches/converter.inc
.model sar_logic_model d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=50p)

* slow mode
VMODE mode_source 0 0
RMODE mode_source mode 1k

* 16 differential levels, one a frame
* Frames last 400 ns and TRACK rises at 54.17 ns plus a whole number of frames.
* Each level changes 0.3 ns after that edge and settles within the 66.7 ns
* track phase. The levels are those of the fast-mode deck.
VLEVEL level 0 PWL(0 -0.83714
+ 454.47n -0.83714 455.47n -0.72552
+ 854.47n -0.72552 855.47n -0.61390
+ 1254.47n -0.61390 1255.47n -0.50228
+ 1654.47n -0.50228 1655.47n -0.39067
+ 2054.47n -0.39067 2055.47n -0.27905
+ 2454.47n -0.27905 2455.47n -0.16743
+ 2854.47n -0.16743 2855.47n -0.05581
+ 3254.47n -0.05581 3255.47n 0.05581
+ 3654.47n 0.05581 3655.47n 0.16743
+ 4054.47n 0.16743 4055.47n 0.27905
+ 4454.47n 0.27905 4455.47n 0.39067
+ 4854.47n 0.39067 4855.47n 0.50228
+ 5254.47n 0.50228 5255.47n 0.61390
+ 5654.47n 0.61390 5655.47n 0.72552
+ 6054.47n 0.72552 6055.47n 0.83714)

* The 1 ns maximum step gives the codes of a 20 ps step at tt and ff_hot
* (Transient step of the converter benches).
.tran 20p 6480n 0 1n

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
