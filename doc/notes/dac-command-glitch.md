# Runt on the other side's switch command

The logic testbench passed on the RTL. Run on the Yosys netlist of `sar_logic` mapped to sg13g2_stdcell, with the kit's cell models at zero delay, it reported 450 cases of `dac_p[k]` and `dac_n[k]` both low. Every case lasted zero time and fell on the clock edge where bit k is decided.

## Cause

Each bit had one decision flop and one flop that marked the bit as switched, and both changed at the deciding edge. Each command was a NAND of the two, and the complement of the decision passed one more inverter. When the new decision differed from the one held since the previous frame, the command of the side that must stay at VREF dipped for about one inverter delay.

## Effect on the array

`benches/dac_command_runt.sp` (`make dac-command-runt`) samples 0.875 V on P and 0.025 V on N through the extracted switches, switches every P capacitor at its deciding edge and dips the matching N command for 150 ps at half VDD, 80 ps edges, through 1 kOhm. It compares both top plates 50 ps before each following evaluation with a second run without the dips.

| Corner | P plate error | N plate error | N bottom plate (M16) at its lowest | N top plate at its lowest |
|---|---|---|---|---|
| ss_cold | 0.0035 LSB | 0.0040 LSB | 0.656 V | -0.176 V |
| ff_hot | 0.136 LSB | 23.4 LSB | 0.153 V | -0.541 V |

A narrower dip, a triangle down to half VDD over 90 ps (about what one inverter delay gives), left both plates within 0.0001 LSB at ff_hot. That run used a one-off edit of the deck's N sources and is not a target. At ff_hot the fast M16 driver follows the 150 ps runt almost to ground. The N top plate, already near ground, is pulled to -0.54 V, the drain junction of the sampling switch conducts, and the plate loses charge that the runt's end cannot return. Both rows come from `signoff sim` of that deck, with the extracted comparator and switches and the schematic array and drivers, at each corner without mismatch.

## Fix

Each bit now has one flop per side, `switched_p` and `switched_n`, both cleared at the end of a frame. At the deciding edge one of them loads `comp` and the other its complement, so exactly one of them rises and each command is its flop's output inverted. The two commands of a bit can therefore never be low together, and the flop count is unchanged (two per bit, as before). The word takes D9 to D1 from `switched_p`. With the fix, the logic testbench on the mapped netlist at zero delay reports no failure, and the RTL testbench and the reset test pass as before.

The plan's review asked for each decision to be held in one flop, so that a late decision can never switch both sides or neither. The decision of a bit is now held in two flops. Both sample `comp` at the same edge, so they disagree only if `comp` moves inside their aperture. The NAND SR latch of the comparator holds `comp` from the end of the evaluation phase to the next one, so that needs a decision later than the comparator's setup, which the decision-time row bounds. That risk is taken in place of a runt that one flop and a switched marker make on every conversion whose bit differs from the last frame's.
