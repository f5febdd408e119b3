# telemetry_sar

telemetry_sar is a 10-bit differential SAR ADC hard macro for IHP SG13G2. It converts at 10 MS/s in fast mode (MODE high) and at 2.5 MS/s in slow mode (MODE low) from one 120 MHz clock, and serves the power-monitor path of an optical-link transceiver. Each input is sampled by a bootstrapped switch onto the top plates of a split cap_cmim array whose bottom plates rest at VREF. The comparator decides the MSB on the sampled charge alone, and each later decision switches exactly one bottom plate from VREF to ground on the higher side (monotonic switching), so both top plates fall from the 0.45 V input common mode toward ground during a conversion.

```
 VINP --[bootstrap switch]--+-- MSB node P --[16 8 4 2 1]-- bottom drivers P (VREF / VSS)
                            |        | bridge
                            |     LSB node P --[8 4 2 1 + dummy]-- bottom drivers P
                            +--> comparator (PMOS preamp, latch, SR latch) --> sar_logic --> DOUT[9:0], DVALID
                            +--> (the same for VINN)                              ^  CLK, RST_N, MODE
```

The analog blocks are hand-written SPICE subcircuits on the kit's sg13_lv MOS, cap_cmim and rppd devices (`spice/`). The comparator and the bootstrapped switch are also drawn, each by a short Magic Tcl script (`layout/`), and every converter simulation uses their C-only extractions. The array and the bottom-plate drivers stay schematics with estimated wire loads. The conversion logic is synthesisable SystemVerilog (`rtl/`), and it runs in the converter simulations through ngspice `d_cosim` with a Verilator model that `make` builds from the RTL.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.45 V common mode |
| VREF | supply | 0.9 V reference for the bottom-plate drivers |
| VDD, VSS | supply | 1.08 to 1.32 V core supply and ground |
| CLK | in | 120 MHz conversion clock |
| RST_N | in | asynchronous reset, released through a two-stage synchroniser |
| MODE | in | 1 for 10 MS/s, 0 for 2.5 MS/s, taken at the frame boundary |
| DOUT[9:0] | out | output code, offset binary |
| DVALID | out | high for exactly one CLK cycle with each new word |

## Results

The table gives each row of the specification at the typical corner and its worst over the four corners (tt; ss at 1.08 V and -40 C; ss at 1.08 V and 85 C; ff at 1.32 V and 85 C). Every figure comes from the one whole `signoff run signoff/telemetry_sar.toml` of the CI run on a clean clone of commit 541f01c. The comparator and both bootstrapped switches are their C-only extractions in every converter bench, and the array, its drivers and the top-level wiring are schematics with junction areas and the estimated wire loads of `sar_analog`. signoff labels a row "met on the schematic" while any block of its bench is undrawn, and the source column says which blocks were extracted.

| Row | Typical | Worst over the corners | Limit | Source | Status |
|---|---|---|---|---|---|
| Fast mode, 16 DC levels, code error after endpoint fit | 0.736 LSB | 0.736 LSB (tt) | at most 3 LSB | extracted comparator and switches, schematic array | met |
| Slow mode, 16 DC levels, code error after endpoint fit | 0.798 LSB | typical only | at most 3 LSB | extracted comparator and switches, schematic array | met |
| Sampled capacitance, one side | 813 fF | 737 fF (ff_hot) | at least 250 fF | extracted comparator and switches, schematic array | met |
| MSB-transition DNL, sigma of 30 mismatch samples | 0.157 LSB | typical only | at most 0.3 LSB | schematic array, extracted loads | met |
| Comparator offset change over 0.05 to 0.5 V, worst of 8 samples | 0.873 mV (sample 2 gave no value) | 1.202 mV (ff_hot sample 1) | at most 1 mV | extracted layout | missed, 4 of 32 runs gave no value, pending |
| Comparator decision time at 1 mV | 1.127 ns | 2.658 ns (ss_cold) | at most 3 ns | extracted layout | met |
| Sampler SFDR, 1.8 Vpp near 5 MHz | 74.2 dB | 72.9 dB (ff_hot) | at least 66 dB | extracted switches and comparator, schematic array | met |
| Power, fast mode (analog 0.025 mW, logic 0.385 mW) | 0.410 mW | typical only | at most 0.6 mW | extracted comparator and switches, schematic array, OpenSTA | met |
| Power, slow mode (analog 0.006 mW, logic 0.147 mW) | 0.153 mW | typical only | at most 0.2 mW | extracted comparator and switches, schematic array, OpenSTA | met |
| Logic testbench failures | 0 | logic only | 0 | RTL in Icarus | met |
| Unknown outputs after reset | 0 | logic only | 0 | RTL in Icarus | met |
| Comparator input noise, .noise estimate (stretch) | 0.299 mV rms | 0.366 mV rms (ff_hot) | at most 0.3 mV rms | extracted layout | missed |
| Model SNDR near Nyquist, -0.5 dBFS (stretch 58.5 dB) | not built | | at least 56 dB | model | pending |
| Model against transistors, mean code difference | not built | | at most 1 LSB | model | pending |
| Routed logic: violations, slack at slow and fast corners | not built | | 0, at least 0 ns | flow | pending |

Of the 32 offset runs (8 samples at 4 corners), 4 gave no figure. At 0.5 V in tt sample 2 and ss_hot sample 1, two decisions 0.2 mV apart came out in the wrong order, more than the 0.1 mV of memory that the search accepts. At ss_cold in samples 3 and 7, a probe within a few microvolts of the threshold did not resolve within the evaluation phase. The comparator's own configuration, `signoff run signoff/sar_comparator.toml`, ends SIGNOFF PASS on its decision-time row, and that of the switch, `signoff run signoff/sar_bootstrap_switch.toml`, ends SIGNOFF PASS with an SFDR of 72.9 to 79.1 dB on the extracted switch.

The logic power is OpenSTA's figure on a Yosys netlist of `sar_logic` mapped to sg13g2_stdcell, at the activity of the same converter run. It counts each flop's clock energy about twice, because OpenSTA adds the Liberty's unconditioned clock-pin table to its state-dependent tables, so both power figures are pessimistic.

The sampler bench also prints the largest terminal voltage of any switch device. On the extracted switch it is at most 1.49 V between gate and source (MSAMPLE, ff_hot) and 1.51 V between drain and source, against the 1.65 V gate voltage bound of the thin-oxide MOS in the SG13G2 process specification (sections 2.1 and 2.2). `dac_transitions` gives no row, so a whole `signoff run` does not run it. Its full scale, run at every corner with `signoff sim`, agrees with the 16-level fit within 0.09 % (the table is in `doc/design_review.rst`). The rows that are not met yet, and the parts that are not built yet, are listed in `signoff/pending`.

## Drawn cells

| Cell | Size | Area | Matching | Sign-off |
|---|---|---|---|---|
| `sar_comparator` | 14.40 x 24.10 um | 347.0 um2 | input pair as sixteen 1.63 um fingers in one row of two-finger units (P N N P N P P N), each unit with its own inner drain strip, so DP and DN have equal diffusion and edge; latch, resets and buffers mirrored about the same axis; clocks on the axis or mirrored about it | `signoff/sar_comparator.toml` |
| `sar_bootstrap_switch` | 26.46 x 17.00 um | 449.8 um2 | sampling device beside the VOUT pin; boost capacitor as one 14 x 14 um cap_cmim; the BOOST well of MCHARGE and MTOP apart from the VDD well | `signoff/sar_bootstrap_switch.toml` |

`make layout` runs each script in Magic and writes `build/layout/CELL.gds`. No GDS is committed. Each cell's configuration (kind analog) includes the locked limits of its name and holds DRC in the kit's KLayout deck, LVS against the schematic and one row on the extracted cell. The switch's bench loads it with the schematic array and comparator, which are judged in `signoff/telemetry_sar.toml`. `layout/net_balance.py` prints the extracted capacitance of INP/INN, DP/DN and LP/LN, which must agree within 0.3 fF, and fails on a clock that couples unequally to a pair. `layout/kit_rules.py` measures two of the kit's rules on both cells with KLayout's Python module: the distance from every point of an N+ area outside an n-well to the nearest substrate tie (LU.b, at most 20 um) and the space beside wide Metal1 to Metal5 and TopMetal2 lines. `make test` runs both. `make layout-plots` redraws the pictures below from the GDS with `layout/plot_cells.py`.

| `sar_comparator` | `sar_bootstrap_switch` |
|---|---|
| ![sar_comparator](doc/figures/sar_comparator.png) | ![sar_bootstrap_switch](doc/figures/sar_bootstrap_switch.png) |

## Running it

You need the machine's EDA tools on PATH (ngspice 45 with `vlnggen`, Verilator, Icarus Verilog, Yosys, OpenSTA, Magic), KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off tool `signoff` is also needed. It judges every figure against the specification, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To convert the 16 fast-mode DC levels at typical and print their codes, run:

```
make converter
```

To run the tests (the layouts, the pytest tests of the measurement scripts, the kit rules and net balance of the drawn cells, the pending list, then `signoff run` on each configuration in `signoff/`), run:

```
make test
```

These runs stay outside CI, and their last results are recorded:

| Command | Runs | Record |
|---|---|---|
| `make converter-cases` | the converter at zero differential input, at input common modes of 0.42 and 0.48 V, the first word after reset at the hot corners, and the 16 levels with 3 fixed mismatch seeds at tt, ss_cold and ff_hot | `doc/converter_cases.md` |
| `make crossings` | the shortest bench of each block at the corner crossings that the specification's ranges allow | `doc/crossings.md` |
| `make offset-margin` | the comparator's offset change over 30 mismatch samples at ff_hot, with the pair and the latch alone, and its decision time at ss_cold | `doc/notes/comparator-offset-margin.md` |

CI (`.ci/run`) installs its system and Python packages and runs `make test`. A whole CI run on a clean clone with an empty HOME took 14 minutes 57 seconds of wall time on 8 cores (85 minutes of CPU time). Both drawn cells ended SIGNOFF PASS and the converter SIGNOFF OPEN.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | the plan's review findings, their fixes and the run that covers each |
| `doc/converter_cases.md` | the converter cases outside CI |
| `doc/crossings.md` | the blocks at the corner crossings |
| `doc/notes/` | a short note on each design failure met, with its cause and fix |
